v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_fine: the DTC's fine tri-state interpolator and output buffer (FREF_DLY)} -400 -200 0 0 0.3 0.3 {}
T {Wire loads: none here. Their estimates are in spice/dtc_wires.spice, which the benches include beside the DTC (LVS reads only this cell).} -400 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=SA[3:0]}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=SAB[3:0]}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
T {Four tri-state slices on one self-loaded node X: slice i drives X from A (even tree) when SA[i] = 1,} -400 -140 0 0 0.2 0.2 {}
T {else from B (odd tree); k slices on the later tap interpolate k/4 of a tap. X -> two inverters -> Y.} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=PA[3:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.84: slice pull-up from A; 4 slices on ~12 fF give a ~150 ps rise at X, 2x the tap spacing, so the interpolation is smooth} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPAE[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=SAB[3:0]}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=PA[3:0]}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
T {W=0.84: enable, same as the input device} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNAE[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=SA[3:0]}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=NA[3:0]}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=VSS}
T {W=0.42: n side only sets the falling edge (FREF_P fall)} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNA[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=NA[3:0]}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPB[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l17 lab=PB[3:0]}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 20 450 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 lab=VDD}
T {B slices: the A slices' mirror image} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPBE[3:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l21 lab=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=SA[3:0]}
C {devices/lab_pin.sym} 20 570 0 0 {name=l23 lab=PB[3:0]}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MNBE[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l25 lab=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=SAB[3:0]}
C {devices/lab_pin.sym} 20 750 0 0 {name=l27 lab=NB[3:0]}
C {devices/lab_pin.sym} 20 720 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNB[3:0] L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l29 lab=NB[3:0]}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 20 870 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l33 lab=XB}
C {devices/lab_pin.sym} -20 960 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 0 {name=l36 lab=VSS}
T {W=0.64: first output inverter, small so it loads X little} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP1 L=0.15 W=1.28 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l37 lab=XB}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l40 lab=VDD}
T {W=1.28: 2x n} 120 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l41 lab=Y}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l42 lab=XB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l44 lab=VSS}
T {W=1.0: drives snap (one inv_2 input, ~5 fF) + 10 fF wire} 120 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l45 lab=Y}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l46 lab=XB}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l48 lab=VDD}
T {W=2.0: 2x n; FREF_DLY rise in ~60 ps} 120 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CSA model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l52 lab=A}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l53 lab=VSS}
T {MIM 2.6 x 2.6 um, ~15 fF at tt: slows A's edge so the slices interpolate linearly (the re-buffered trees give sharp edges: a 3.7 ps in-tap sawtooth at slow without it, 1.9 ps with it)} 120 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1920 0 0 {name=CSB model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l54 lab=B}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l55 lab=VSS}
T {MIM as CSA, on B} 120 1910 0 0 0.2 0.2 {}
