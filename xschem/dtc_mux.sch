v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_mux: even and odd 32:1 TG trees of the DTC (taps j and j+1), re-buffered every two levels} -400 -200 0 0 0.3 0.3 {}
T {Wire loads: none here. Their estimates are in spice/dtc_wires.spice, which the benches include beside the DTC (LVS reads only this cell).} -400 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=T[63:0]}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=SE[4:0]}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=SO[4:0]}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=A}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=B}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {Tap isolation inverters TB = not T, then two balanced 32:1 TG trees. Even: TB[2i] by SE (i = SE), out A. Odd: TB[2i+1]} -400 -140 0 0 0.2 0.2 {}
T {by SO, out B. Level 1 switches on S[0] (LSB) ... level 5 on S[4]. Every path: 5 TGs, same nodes, same loads.}
T {A tap's own path (its inverter, levels 1 and 2) is short and ends in an inverter shared by 4 taps (R2); levels 3 and 4} -400 -100 0 0 0.2 0.2 {}
T {end in one shared by 16 (R4), which drives level 5 into A. Mismatch bench at slow: tap to R2 2.0 ps rms, tap to A 3.0 ps rms.} -400 -80 0 0 0.2 0.2 {} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3[63:0] L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TB[63:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=T[63:0]}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=2.0: the tap's own inverter, ~5x the first cut's area (its mismatch was tens of ps): the tap sees one fixed gate whatever the tree selects; it drives levels 1 and 2 into R2 (tap to R2 ~240 ps at slow)} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP3[63:0] L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=TB[63:0]}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=T[63:0]}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
T {W=4.0: 2x n} 120 110 0 0 0.2 0.2 {}
T {---- even tree ----} -400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNE1a[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l10 lab=E1[15:0]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=SEB[0]}
C {devices/lab_pin.sym} 20 430 0 0 {name=l12 lab=TB[60:0:4]}
C {devices/lab_pin.sym} 20 400 0 0 {name=l13 lab=VSS}
T {nfet W=1.5: passes the falling TB edge (FREF_P rise); pfet W=1.5 for the other edge; 2.3x the first cut, so levels 1 and 2 are a short RC behind a strong inverter} 120 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPE1a[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l14 lab=E1[15:0]}
C {devices/lab_pin.sym} -20 520 0 0 {name=l15 lab=SE[0]}
C {devices/lab_pin.sym} 20 490 0 0 {name=l16 lab=TB[60:0:4]}
C {devices/lab_pin.sym} 20 520 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNE1b[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l18 lab=E1[15:0]}
C {devices/lab_pin.sym} -20 640 0 0 {name=l19 lab=SE[0]}
C {devices/lab_pin.sym} 20 670 0 0 {name=l20 lab=TB[62:2:4]}
C {devices/lab_pin.sym} 20 640 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MPE1b[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l22 lab=E1[15:0]}
C {devices/lab_pin.sym} -20 760 0 0 {name=l23 lab=SEB[0]}
C {devices/lab_pin.sym} 20 730 0 0 {name=l24 lab=TB[62:2:4]}
C {devices/lab_pin.sym} 20 760 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNE2a[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l26 lab=E2[7:0]}
C {devices/lab_pin.sym} -20 880 0 0 {name=l27 lab=SEB[1]}
C {devices/lab_pin.sym} 20 910 0 0 {name=l28 lab=E1[14:0:2]}
C {devices/lab_pin.sym} 20 880 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPE2a[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l30 lab=E2[7:0]}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l31 lab=SE[1]}
C {devices/lab_pin.sym} 20 970 0 0 {name=l32 lab=E1[14:0:2]}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNE2b[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l34 lab=E2[7:0]}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l35 lab=SE[1]}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l36 lab=E1[15:1:2]}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MPE2b[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l38 lab=E2[7:0]}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l39 lab=SEB[1]}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l40 lab=E1[15:1:2]}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l41 lab=VDD}
T {levels 3 to 5: W=3.0 n and p, 2x levels 1 and 2: shared by 8 to 32 taps, so their area costs little power and their mismatch (an even/odd offset) halves} 120 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNE3a[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l42 lab=E3[3:0]}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l43 lab=SEB[2]}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l44 lab=RE2[6:0:2]}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MPE3a[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l46 lab=E3[3:0]}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l47 lab=SE[2]}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l48 lab=RE2[6:0:2]}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNE3b[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l50 lab=E3[3:0]}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l51 lab=SE[2]}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l52 lab=RE2[7:1:2]}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=MPE3b[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l54 lab=E3[3:0]}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l55 lab=SEB[2]}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l56 lab=RE2[7:1:2]}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MNE4a[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l58 lab=E4[1:0]}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l59 lab=SEB[3]}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l60 lab=E3[2:0:2]}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MPE4a[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l62 lab=E4[1:0]}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l63 lab=SE[3]}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l64 lab=E3[2:0:2]}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNE4b[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l66 lab=E4[1:0]}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l67 lab=SE[3]}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l68 lab=E3[3:1:2]}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPE4b[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l70 lab=E4[1:0]}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l71 lab=SEB[3]}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l72 lab=E3[3:1:2]}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MNE5a L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l74 lab=A}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l75 lab=SEB[4]}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l76 lab=RE4[0]}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2440 0 0 {name=MPE5a L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l78 lab=A}
C {devices/lab_pin.sym} -20 2440 0 0 {name=l79 lab=SE[4]}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l80 lab=RE4[0]}
C {devices/lab_pin.sym} 20 2440 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNE5b L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l82 lab=A}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l83 lab=SE[4]}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l84 lab=RE4[1]}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2680 0 0 {name=MPE5b L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2710 0 0 {name=l86 lab=A}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l87 lab=SEB[4]}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l88 lab=RE4[1]}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l89 lab=VDD}
C {sky130_stdcells/inv_4.sym} 0 2800 0 0 {name=xEinv[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2800 0 0 {name=l90 lab=SE[4:0]}
C {devices/lab_pin.sym} 40 2800 0 0 {name=l91 lab=SEB[4:0]}
T {kit inv_4: SEB, each into two 233 um met1 tracks (101 to 117 fF) and 32 TG gates; settles 2.0 to 2.6 ns after LAST at slow, inv_1 4.5 to 5.7 (extracted, V38)} 120 2790 0 0 0.2 0.2 {}
T {---- odd tree ----} -400 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3560 0 0 {name=MNO1a[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l97 lab=O1[15:0]}
C {devices/lab_pin.sym} -20 3560 0 0 {name=l98 lab=SOB[0]}
C {devices/lab_pin.sym} 20 3590 0 0 {name=l99 lab=TB[61:1:4]}
C {devices/lab_pin.sym} 20 3560 0 0 {name=l100 lab=VSS}
T {nfet W=1.5: passes the falling TB edge (FREF_P rise); pfet W=1.5 for the other edge; 2.3x the first cut, so levels 1 and 2 are a short RC behind a strong inverter} 120 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=MPO1a[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3710 0 0 {name=l101 lab=O1[15:0]}
C {devices/lab_pin.sym} -20 3680 0 0 {name=l102 lab=SO[0]}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l103 lab=TB[61:1:4]}
C {devices/lab_pin.sym} 20 3680 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MNO1b[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l105 lab=O1[15:0]}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l106 lab=SO[0]}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l107 lab=TB[63:3:4]}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=MPO1b[15:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3950 0 0 {name=l109 lab=O1[15:0]}
C {devices/lab_pin.sym} -20 3920 0 0 {name=l110 lab=SOB[0]}
C {devices/lab_pin.sym} 20 3890 0 0 {name=l111 lab=TB[63:3:4]}
C {devices/lab_pin.sym} 20 3920 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 4040 0 0 {name=MNO2a[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4010 0 0 {name=l113 lab=O2[7:0]}
C {devices/lab_pin.sym} -20 4040 0 0 {name=l114 lab=SOB[1]}
C {devices/lab_pin.sym} 20 4070 0 0 {name=l115 lab=O1[14:0:2]}
C {devices/lab_pin.sym} 20 4040 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4160 0 0 {name=MPO2a[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4190 0 0 {name=l117 lab=O2[7:0]}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l118 lab=SO[1]}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l119 lab=O1[14:0:2]}
C {devices/lab_pin.sym} 20 4160 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 4280 0 0 {name=MNO2b[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4250 0 0 {name=l121 lab=O2[7:0]}
C {devices/lab_pin.sym} -20 4280 0 0 {name=l122 lab=SO[1]}
C {devices/lab_pin.sym} 20 4310 0 0 {name=l123 lab=O1[15:1:2]}
C {devices/lab_pin.sym} 20 4280 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MPO2b[7:0] L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l125 lab=O2[7:0]}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l126 lab=SOB[1]}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l127 lab=O1[15:1:2]}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 4520 0 0 {name=MNO3a[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4490 0 0 {name=l129 lab=O3[3:0]}
C {devices/lab_pin.sym} -20 4520 0 0 {name=l130 lab=SOB[2]}
C {devices/lab_pin.sym} 20 4550 0 0 {name=l131 lab=RO2[6:0:2]}
C {devices/lab_pin.sym} 20 4520 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4640 0 0 {name=MPO3a[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4670 0 0 {name=l133 lab=O3[3:0]}
C {devices/lab_pin.sym} -20 4640 0 0 {name=l134 lab=SO[2]}
C {devices/lab_pin.sym} 20 4610 0 0 {name=l135 lab=RO2[6:0:2]}
C {devices/lab_pin.sym} 20 4640 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 4760 0 0 {name=MNO3b[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4730 0 0 {name=l137 lab=O3[3:0]}
C {devices/lab_pin.sym} -20 4760 0 0 {name=l138 lab=SO[2]}
C {devices/lab_pin.sym} 20 4790 0 0 {name=l139 lab=RO2[7:1:2]}
C {devices/lab_pin.sym} 20 4760 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4880 0 0 {name=MPO3b[3:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4910 0 0 {name=l141 lab=O3[3:0]}
C {devices/lab_pin.sym} -20 4880 0 0 {name=l142 lab=SOB[2]}
C {devices/lab_pin.sym} 20 4850 0 0 {name=l143 lab=RO2[7:1:2]}
C {devices/lab_pin.sym} 20 4880 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 5000 0 0 {name=MNO4a[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4970 0 0 {name=l145 lab=O4[1:0]}
C {devices/lab_pin.sym} -20 5000 0 0 {name=l146 lab=SOB[3]}
C {devices/lab_pin.sym} 20 5030 0 0 {name=l147 lab=O3[2:0:2]}
C {devices/lab_pin.sym} 20 5000 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5120 0 0 {name=MPO4a[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5150 0 0 {name=l149 lab=O4[1:0]}
C {devices/lab_pin.sym} -20 5120 0 0 {name=l150 lab=SO[3]}
C {devices/lab_pin.sym} 20 5090 0 0 {name=l151 lab=O3[2:0:2]}
C {devices/lab_pin.sym} 20 5120 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 5240 0 0 {name=MNO4b[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5210 0 0 {name=l153 lab=O4[1:0]}
C {devices/lab_pin.sym} -20 5240 0 0 {name=l154 lab=SO[3]}
C {devices/lab_pin.sym} 20 5270 0 0 {name=l155 lab=O3[3:1:2]}
C {devices/lab_pin.sym} 20 5240 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5360 0 0 {name=MPO4b[1:0] L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5390 0 0 {name=l157 lab=O4[1:0]}
C {devices/lab_pin.sym} -20 5360 0 0 {name=l158 lab=SOB[3]}
C {devices/lab_pin.sym} 20 5330 0 0 {name=l159 lab=O3[3:1:2]}
C {devices/lab_pin.sym} 20 5360 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 5480 0 0 {name=MNO5a L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5450 0 0 {name=l161 lab=B}
C {devices/lab_pin.sym} -20 5480 0 0 {name=l162 lab=SOB[4]}
C {devices/lab_pin.sym} 20 5510 0 0 {name=l163 lab=RO4[0]}
C {devices/lab_pin.sym} 20 5480 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5600 0 0 {name=MPO5a L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5630 0 0 {name=l165 lab=B}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l166 lab=SO[4]}
C {devices/lab_pin.sym} 20 5570 0 0 {name=l167 lab=RO4[0]}
C {devices/lab_pin.sym} 20 5600 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 5720 0 0 {name=MNO5b L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5690 0 0 {name=l169 lab=B}
C {devices/lab_pin.sym} -20 5720 0 0 {name=l170 lab=SO[4]}
C {devices/lab_pin.sym} 20 5750 0 0 {name=l171 lab=RO4[1]}
C {devices/lab_pin.sym} 20 5720 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 5840 0 0 {name=MPO5b L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5870 0 0 {name=l173 lab=B}
C {devices/lab_pin.sym} -20 5840 0 0 {name=l174 lab=SOB[4]}
C {devices/lab_pin.sym} 20 5810 0 0 {name=l175 lab=RO4[1]}
C {devices/lab_pin.sym} 20 5840 0 0 {name=l176 lab=VDD}
C {sky130_stdcells/inv_4.sym} 0 5960 0 0 {name=xOinv[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 5960 0 0 {name=l177 lab=SO[4:0]}
C {devices/lab_pin.sym} 40 5960 0 0 {name=l178 lab=SOB[4:0]}
T {kit inv_4: SOB, each into two 233 um met1 tracks (91 to 109 fF) and 32 TG gates; settles 2.6 to 3.2 ns after LAST at slow, inv_1 3.6 to over 6.4 (extracted, V38)} 120 5950 0 0 0.2 0.2 {}
T {---- re-buffers: after level 2 (shared by 4 taps) and level 4 (shared by 16) ----} -400 6680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6720 0 0 {name=MNRE2[7:0] L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6690 0 0 {name=l200 lab=RE2[7:0]}
C {devices/lab_pin.sym} -20 6720 0 0 {name=l201 lab=E2[7:0]}
C {devices/lab_pin.sym} 20 6750 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 20 6720 0 0 {name=l203 lab=VSS}
T {W=2.0: re-buffer of a level-2 node, as the tap's own inverter: level 3 and 4 then see a sharp edge, not a long RC} 120 6710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6840 0 0 {name=MPRE2[7:0] L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6870 0 0 {name=l204 lab=RE2[7:0]}
C {devices/lab_pin.sym} -20 6840 0 0 {name=l205 lab=E2[7:0]}
C {devices/lab_pin.sym} 20 6810 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 20 6840 0 0 {name=l207 lab=VDD}
T {W=4.0: 2x n} 120 6830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6960 0 0 {name=MNRE4[1:0] L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6930 0 0 {name=l208 lab=RE4[1:0]}
C {devices/lab_pin.sym} -20 6960 0 0 {name=l209 lab=E4[1:0]}
C {devices/lab_pin.sym} 20 6990 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 20 6960 0 0 {name=l211 lab=VSS}
T {W=4.0: re-buffer of a level-4 node, shared by 16 taps; drives level 5 into A and the four fine slices; 2x the level-2 one, as this part of the path is common to half the taps} 120 6950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7080 0 0 {name=MPRE4[1:0] L=0.15 W=8.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7110 0 0 {name=l212 lab=RE4[1:0]}
C {devices/lab_pin.sym} -20 7080 0 0 {name=l213 lab=E4[1:0]}
C {devices/lab_pin.sym} 20 7050 0 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 20 7080 0 0 {name=l215 lab=VDD}
T {W=8.0: 2x n} 120 7070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 7200 0 0 {name=MNRO2[7:0] L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7170 0 0 {name=l216 lab=RO2[7:0]}
C {devices/lab_pin.sym} -20 7200 0 0 {name=l217 lab=O2[7:0]}
C {devices/lab_pin.sym} 20 7230 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 20 7200 0 0 {name=l219 lab=VSS}
T {odd tree: as the even tree} 120 7190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 7320 0 0 {name=MPRO2[7:0] L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7350 0 0 {name=l220 lab=RO2[7:0]}
C {devices/lab_pin.sym} -20 7320 0 0 {name=l221 lab=O2[7:0]}
C {devices/lab_pin.sym} 20 7290 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 20 7320 0 0 {name=l223 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 7440 0 0 {name=MNRO4[1:0] L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7410 0 0 {name=l224 lab=RO4[1:0]}
C {devices/lab_pin.sym} -20 7440 0 0 {name=l225 lab=O4[1:0]}
C {devices/lab_pin.sym} 20 7470 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 20 7440 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 7560 0 0 {name=MPRO4[1:0] L=0.15 W=8.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 7590 0 0 {name=l228 lab=RO4[1:0]}
C {devices/lab_pin.sym} -20 7560 0 0 {name=l229 lab=O4[1:0]}
C {devices/lab_pin.sym} 20 7530 0 0 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 20 7560 0 0 {name=l231 lab=VDD}
