v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_latch: code latch (open while the line is quiet), tap/slice decoder and line-segment enables of the DTC} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CI[7:0]}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=FREF_P}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=LAST}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=SE[4:0]}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=SO[4:0]}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=SA[3:0]}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=SAB[3:0]}
C {devices/opin.sym} -400 140 0 0 {name=p10 lab=EN[3:1]}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=VSS}
T {Code latch and decoder. LE rises when the line-quiet sense (LAST) falls and falls when FREF_P rises, so the} -400 -160 0 0 0.2 0.2 {}
T {8 latches pass the new code only while the line is quiet. Code = 4j + k: odd tree SO = j>>1, even tree} -400 -140 0 0 0.2 0.2 {}
T {SE = (j>>1) + j[0]; slice i takes the later tap if i < k (the odd tree is the later when j is even).} -400 -120 0 0 0.2 0.2 {}
T {j = 63 has no tap j+1: the carry C5 then puts every slice on tap 63 (codes 252..255 = 252).} -400 -100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xirst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=FREF_P}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=RSTB}
T {kit inv_1: FREF_P rise resets LE (latch closes ~0.3 ns later; code stable then)} 120 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 120 0 0 {name=xick VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 120 0 0 {name=l3 lab=LAST}
C {devices/lab_pin.sym} 40 120 0 0 {name=l4 lab=LCK}
T {kit inv_1: LAST's fall (the last enabled segment end falling) clocks LE high} 120 110 0 0 0.2 0.2 {}
C {sky130_stdcells/conb_1.sym} 0 240 0 0 {name=xtie VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 220 0 0 {name=l5 lab=ONE}
C {devices/lab_pin.sym} 60 260 0 0 {name=l6 lab=ZERO}
T {kit tie cell: D = 1} 120 230 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 360 0 0 {name=xle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 340 0 0 {name=l7 lab=LCK}
C {devices/lab_pin.sym} -90 360 0 0 {name=l8 lab=ONE}
C {devices/lab_pin.sym} -90 380 0 0 {name=l9 lab=RSTB}
C {devices/lab_pin.sym} 90 340 0 0 {name=l10 lab=LE}
T {kit dfrtp_1: LE set by LAST falling, reset while FREF_P is high; works for any FREF_P width} 120 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 0 480 0 0 {name=xlat[7:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 470 0 0 {name=l11 lab=CI[7:0]}
C {devices/lab_pin.sym} -90 490 0 0 {name=l12 lab=LE}
C {devices/lab_pin.sym} 90 470 0 0 {name=l13 lab=SO[4:0],Q[2:0]}
T {kit dlxtp_1: transparent while LE is high} 120 470 0 0 0.2 0.2 {}
C {sky130_stdcells/ha_1.sym} 0 600 0 0 {name=xinc[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 560 0 0 {name=l14 lab=SO[4:0]}
C {devices/lab_pin.sym} -60 640 0 0 {name=l15 lab=C[4:1],Q[2]}
C {devices/lab_pin.sym} 60 560 0 0 {name=l16 lab=C5,C[4:1]}
C {devices/lab_pin.sym} 60 640 0 0 {name=l17 lab=SE[4:0]}
T {kit ha_1 ripple: SE = SO + Q[2], carry C5 when j = 63} 120 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 720 0 0 {name=xnc5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 720 0 0 {name=l18 lab=C5}
C {devices/lab_pin.sym} 40 720 0 0 {name=l19 lab=NC5}
C {sky130_stdcells/or2_1.sym} 0 840 0 0 {name=xk1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 820 0 0 {name=l20 lab=Q[1]}
C {devices/lab_pin.sym} -60 860 0 0 {name=l21 lab=Q[0]}
C {devices/lab_pin.sym} 60 840 0 0 {name=l22 lab=K1}
T {k >= 1} 120 830 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 960 0 0 {name=xl0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 940 0 0 {name=l23 lab=K1}
C {devices/lab_pin.sym} -60 980 0 0 {name=l24 lab=NC5}
C {devices/lab_pin.sym} 60 960 0 0 {name=l25 lab=LAT[0]}
T {slice 0 on the later tap: k >= 1 and not j = 63} 120 950 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 1080 0 0 {name=xl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1060 0 0 {name=l26 lab=Q[1]}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l27 lab=NC5}
C {devices/lab_pin.sym} 60 1080 0 0 {name=l28 lab=LAT[1]}
T {slice 1: k >= 2} 120 1070 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 0 1200 0 0 {name=xl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1160 0 0 {name=l29 lab=Q[1]}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l30 lab=Q[0]}
C {devices/lab_pin.sym} -60 1240 0 0 {name=l31 lab=NC5}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l32 lab=LAT[2]}
T {slice 2: k = 3} 120 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 0 1320 0 0 {name=xsa[2:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l33 lab=LAT[2:0]}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l34 lab=Q[2]}
C {devices/lab_pin.sym} 60 1320 0 0 {name=l35 lab=SA[2:0]}
T {SA = 1: slice uses the even tree} 120 1310 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 0 1440 0 0 {name=xsab[2:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1420 0 0 {name=l36 lab=LAT[2:0]}
C {devices/lab_pin.sym} -60 1460 0 0 {name=l37 lab=Q[2]}
C {devices/lab_pin.sym} 60 1440 0 0 {name=l38 lab=SAB[2:0]}
T {its complement, from its own gate} 120 1430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1560 0 0 {name=xsa3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1560 0 0 {name=l39 lab=Q[2]}
C {devices/lab_pin.sym} 40 1560 0 0 {name=l40 lab=SA[3]}
T {slice 3 is always on the earlier tap: even when j is even} 120 1550 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 1680 0 0 {name=xsab3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1680 0 0 {name=l41 lab=Q[2]}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l42 lab=SAB[3]}
T {---- line-segment enables: segment s (taps 16s..16s+15) runs when j >= 16s - 4; q = j >> 2 = SO[4:1] ----} -400 1780 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_1.sym} 0 1860 0 0 {name=xen1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1800 0 0 {name=l43 lab=SO[2]}
C {devices/lab_pin.sym} -80 1840 0 0 {name=l44 lab=SO[1]}
C {devices/lab_pin.sym} -80 1880 0 0 {name=l45 lab=SO[3]}
C {devices/lab_pin.sym} -80 1920 0 0 {name=l46 lab=SO[4]}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l47 lab=EN[1]}
T {EN1 = q >= 3 (j >= 12): kit a211o_1; static while the line runs, so speed is irrelevant} 120 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/a31o_1.sym} 0 2020 0 0 {name=xen2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1960 0 0 {name=l48 lab=SO[3]}
C {devices/lab_pin.sym} -80 2000 0 0 {name=l49 lab=SO[2]}
C {devices/lab_pin.sym} -80 2040 0 0 {name=l50 lab=SO[1]}
C {devices/lab_pin.sym} -80 2080 0 0 {name=l51 lab=SO[4]}
C {devices/lab_pin.sym} 80 2020 0 0 {name=l52 lab=EN[2]}
T {EN2 = q >= 7 (j >= 28): kit a31o_1} 120 2010 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 0 2180 0 0 {name=xen3a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 2140 0 0 {name=l53 lab=SO[2]}
C {devices/lab_pin.sym} -80 2180 0 0 {name=l54 lab=SO[1]}
C {devices/lab_pin.sym} -80 2220 0 0 {name=l55 lab=SO[3]}
C {devices/lab_pin.sym} 80 2180 0 0 {name=l56 lab=Q3U}
T {q >= 3 within q[2:0] or above: kit a21o_1} 120 2170 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 2320 0 0 {name=xen3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2300 0 0 {name=l57 lab=SO[4]}
C {devices/lab_pin.sym} -60 2340 0 0 {name=l58 lab=Q3U}
C {devices/lab_pin.sym} 60 2320 0 0 {name=l59 lab=EN[3]}
T {EN3 = q >= 11 (j >= 44): kit and2_1} 120 2310 0 0 0.2 0.2 {}
