v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_latch: tap/slice decoder, then the select latch (open while the line is quiet) and the select drivers of the DTC} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CI[7:0]}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=FREF_P}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=LAST}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=SE[4:0]}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=SO[4:0]}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=SA[3:0]}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=SAB[3:0]}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=EN[3:1]}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=VSS}
T {The code is decoded before the latch (design review V38): CI[*] settles 2 ns after FREF_P rises, long before the line} -400 -160 0 0 0.2 0.2 {}
T {is quiet, so only the latches and the drivers stand between LAST falling and the selects. Code = 4j + k: odd tree SO =} -400 -140 0 0 0.2 0.2 {}
T {j>>1 = CI[7:3], even tree SE = (j>>1) + j[0]; slice i takes the later tap if i < k; j = 63 (carry C5) puts every slice} -400 -120 0 0 0.2 0.2 {}
T {on tap 63 (codes 252..255 = 252). LE rises when LAST falls and falls when FREF_P rises: the 17 latches pass only then.} -400 -100 0 0 0.2 0.2 {}
T {---- latch enable: LE set by LAST falling, reset while FREF_P is high (works for any FREF_P width) ----} -400 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xirst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=FREF_P}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=RSTB}
T {kit inv_1: FREF_P rise resets LE (the latches close ~0.3 ns later; the code changes 2 ns after)} 120 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 120 0 0 {name=xick VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 120 0 0 {name=l3 lab=LAST}
C {devices/lab_pin.sym} 40 120 0 0 {name=l4 lab=LCK}
T {kit inv_1: LAST falling (the last enabled segment end) clocks LE high} 120 110 0 0 0.2 0.2 {}
C {sky130_stdcells/conb_1.sym} 0 240 0 0 {name=xtie VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 60 220 0 0 {name=l5 lab=ONE}
C {devices/lab_pin.sym} 60 260 0 0 {name=l6 lab=ZERO}
T {kit tie cell: D = 1} 120 230 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_4.sym} 0 360 0 0 {name=xle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 340 0 0 {name=l7 lab=LCK}
C {devices/lab_pin.sym} -90 360 0 0 {name=l8 lab=ONE}
C {devices/lab_pin.sym} -90 380 0 0 {name=l9 lab=RSTB}
C {devices/lab_pin.sym} 90 340 0 0 {name=l10 lab=LE}
T {kit dfrtp_4: LE drives the 17 latch gates and ~30 fF of wire: the x4 output keeps its edge sharp} 120 350 0 0 0.2 0.2 {}
T {---- decoder, before the latch: settles while the latch is closed, so its speed is irrelevant (kit _1 cells) ----} -400 460 0 0 0.2 0.2 {}
C {sky130_stdcells/ha_1.sym} 0 580 0 0 {name=xinc[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 540 0 0 {name=l11 lab=CI[7:3]}
C {devices/lab_pin.sym} -60 620 0 0 {name=l12 lab=C[4:1],CI[2]}
C {devices/lab_pin.sym} 60 540 0 0 {name=l13 lab=C5,C[4:1]}
C {devices/lab_pin.sym} 60 620 0 0 {name=l14 lab=SED[4:0]}
T {kit ha_1 ripple: SE = SO + j[0] = CI[7:3] + CI[2], carry C5 when j = 63} 120 570 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 700 0 0 {name=xnc5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 700 0 0 {name=l15 lab=C5}
C {devices/lab_pin.sym} 40 700 0 0 {name=l16 lab=NC5}
T {kit inv_1} 120 690 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 0 820 0 0 {name=xk1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 800 0 0 {name=l17 lab=CI[1]}
C {devices/lab_pin.sym} -60 840 0 0 {name=l18 lab=CI[0]}
C {devices/lab_pin.sym} 60 820 0 0 {name=l19 lab=K1}
T {k >= 1} 120 810 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 940 0 0 {name=xl0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 920 0 0 {name=l20 lab=K1}
C {devices/lab_pin.sym} -60 960 0 0 {name=l21 lab=NC5}
C {devices/lab_pin.sym} 60 940 0 0 {name=l22 lab=LAT[0]}
T {slice 0 on the later tap: k >= 1 and not j = 63} 120 930 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 1060 0 0 {name=xl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l23 lab=CI[1]}
C {devices/lab_pin.sym} -60 1080 0 0 {name=l24 lab=NC5}
C {devices/lab_pin.sym} 60 1060 0 0 {name=l25 lab=LAT[1]}
T {slice 1: k >= 2} 120 1050 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 0 1180 0 0 {name=xl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1140 0 0 {name=l26 lab=CI[1]}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l27 lab=CI[0]}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l28 lab=NC5}
C {devices/lab_pin.sym} 60 1180 0 0 {name=l29 lab=LAT[2]}
T {slice 2: k = 3} 120 1170 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 0 1300 0 0 {name=xsa[2:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1280 0 0 {name=l30 lab=LAT[2:0]}
C {devices/lab_pin.sym} -60 1320 0 0 {name=l31 lab=CI[2]}
C {devices/lab_pin.sym} 60 1300 0 0 {name=l32 lab=SAD[2:0]}
T {SA = 1: slice uses the even tree (the odd tree is the later when j is even); SAB from the latch} 120 1290 0 0 0.2 0.2 {}
T {---- segment enables: segment s (taps 16s..16s+15) runs when j >= 16s - 4; q = j >> 2 = CI[7:4] ----} -400 1400 0 0 0.2 0.2 {}
C {sky130_stdcells/a211o_1.sym} 0 1540 0 0 {name=xen1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1480 0 0 {name=l33 lab=CI[5]}
C {devices/lab_pin.sym} -80 1520 0 0 {name=l34 lab=CI[4]}
C {devices/lab_pin.sym} -80 1560 0 0 {name=l35 lab=CI[6]}
C {devices/lab_pin.sym} -80 1600 0 0 {name=l36 lab=CI[7]}
C {devices/lab_pin.sym} 80 1540 0 0 {name=l37 lab=END[1]}
T {EN1 = q >= 3 (j >= 12): kit a211o_1} 120 1530 0 0 0.2 0.2 {}
C {sky130_stdcells/a31o_1.sym} 0 1700 0 0 {name=xen2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1640 0 0 {name=l38 lab=CI[6]}
C {devices/lab_pin.sym} -80 1680 0 0 {name=l39 lab=CI[5]}
C {devices/lab_pin.sym} -80 1720 0 0 {name=l40 lab=CI[4]}
C {devices/lab_pin.sym} -80 1760 0 0 {name=l41 lab=CI[7]}
C {devices/lab_pin.sym} 80 1700 0 0 {name=l42 lab=END[2]}
T {EN2 = q >= 7 (j >= 28): kit a31o_1} 120 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 0 1860 0 0 {name=xen3a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1820 0 0 {name=l43 lab=CI[5]}
C {devices/lab_pin.sym} -80 1860 0 0 {name=l44 lab=CI[4]}
C {devices/lab_pin.sym} -80 1900 0 0 {name=l45 lab=CI[6]}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l46 lab=Q3U}
T {q >= 3 within q[2:0] or above: kit a21o_1} 120 1850 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 2000 0 0 {name=xen3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1980 0 0 {name=l47 lab=CI[7]}
C {devices/lab_pin.sym} -60 2020 0 0 {name=l48 lab=Q3U}
C {devices/lab_pin.sym} 60 2000 0 0 {name=l49 lab=END[3]}
T {EN3 = q >= 11 (j >= 44): kit and2_1} 120 1990 0 0 0.2 0.2 {}
T {---- the select latch, transparent while LE is high, and the drivers of the long select wires ----} -400 2100 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 0 2220 0 0 {name=xlso[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2210 0 0 {name=l50 lab=CI[7:3]}
C {devices/lab_pin.sym} -90 2230 0 0 {name=l51 lab=LE}
C {devices/lab_pin.sym} 90 2210 0 0 {name=l52 lab=SOL[4:0]}
T {kit dlxtp_1: odd-tree select, its own buf_4 drives the wire} 120 2210 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 0 2340 0 0 {name=xdso[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2340 0 0 {name=l53 lab=SOL[4:0]}
C {devices/lab_pin.sym} 40 2340 0 0 {name=l54 lab=SO[4:0]}
T {kit buf_4: SO into two 233 um met1 tracks and 32 TG gates (~120 fF of wire, 55 of it to SE): within 5 % 2.1 to 2.9 ns after LAST at slow, latch included} 120 2330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 0 2460 0 0 {name=xlse[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2450 0 0 {name=l55 lab=SED[4:0]}
C {devices/lab_pin.sym} -90 2470 0 0 {name=l56 lab=LE}
C {devices/lab_pin.sym} 90 2450 0 0 {name=l57 lab=SEL[4:0]}
T {kit dlxtp_1: even-tree select, its own buf_4 drives the wire} 120 2450 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 0 2580 0 0 {name=xdse[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2580 0 0 {name=l58 lab=SEL[4:0]}
C {devices/lab_pin.sym} 40 2580 0 0 {name=l59 lab=SE[4:0]}
T {kit buf_4: SE, as SO (an ha_1 sum drove it before)} 120 2570 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbp_1.sym} 0 2700 0 0 {name=xlsa[2:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2690 0 0 {name=l60 lab=SAD[2:0]}
C {devices/lab_pin.sym} -90 2710 0 0 {name=l61 lab=LE}
C {devices/lab_pin.sym} 90 2690 0 0 {name=l62 lab=SA[2:0]}
C {devices/lab_pin.sym} 90 2710 0 0 {name=l63 lab=SAB[2:0]}
T {kit dlxbp_1: a slice select and its complement from one latch; ~15 fF of wire and two gates each, so x1 suffices} 120 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxbp_1.sym} 0 2820 0 0 {name=xlsa3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2810 0 0 {name=l64 lab=CI[2]}
C {devices/lab_pin.sym} -90 2830 0 0 {name=l65 lab=LE}
C {devices/lab_pin.sym} 90 2810 0 0 {name=l66 lab=SAB[3]}
C {devices/lab_pin.sym} 90 2830 0 0 {name=l67 lab=SA[3]}
T {kit dlxbp_1: slice 3 is always on the earlier tap: SA3 = not j[0]} 120 2810 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtp_1.sym} 0 2940 0 0 {name=xlen[3:1] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 2930 0 0 {name=l68 lab=END[3:1]}
C {devices/lab_pin.sym} -90 2950 0 0 {name=l69 lab=LE}
C {devices/lab_pin.sym} 90 2930 0 0 {name=l70 lab=EN[3:1]}
T {kit dlxtp_1: segment enable, 15 to 34 fF of wire and a gate in the line; static while the line runs} 120 2930 0 0 0.2 0.2 {}
