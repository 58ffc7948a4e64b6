v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=CKV}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=Q0}
C {devices/ipin.sym} 0 140 0 0 {name=p3 lab=Q1}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=Q2}
C {devices/ipin.sym} 0 180 0 0 {name=p5 lab=Q3}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=Q4}
C {devices/ipin.sym} 0 220 0 0 {name=p7 lab=Q5}
C {devices/ipin.sym} 0 240 0 0 {name=p8 lab=Q6}
C {devices/ipin.sym} 0 260 0 0 {name=p9 lab=QB0}
C {devices/ipin.sym} 0 280 0 0 {name=p10 lab=QB1}
C {devices/ipin.sym} 0 300 0 0 {name=p11 lab=QB2}
C {devices/ipin.sym} 0 320 0 0 {name=p12 lab=QB3}
C {devices/ipin.sym} 0 340 0 0 {name=p13 lab=QB4}
C {devices/ipin.sym} 0 360 0 0 {name=p14 lab=QB5}
C {devices/ipin.sym} 0 380 0 0 {name=p15 lab=QB6}
C {devices/opin.sym} 0 400 0 0 {name=p16 lab=CK}
C {devices/opin.sym} 0 420 0 0 {name=p17 lab=D0}
C {devices/opin.sym} 0 440 0 0 {name=p18 lab=D1}
C {devices/opin.sym} 0 460 0 0 {name=p19 lab=D2}
C {devices/opin.sym} 0 480 0 0 {name=p20 lab=D3}
C {devices/opin.sym} 0 500 0 0 {name=p21 lab=D4}
C {devices/opin.sym} 0 520 0 0 {name=p22 lab=D5}
C {devices/opin.sym} 0 540 0 0 {name=p23 lab=D6}
C {devices/iopin.sym} 0 560 0 0 {name=p24 lab=VDD}
C {devices/iopin.sym} 0 580 0 0 {name=p25 lab=VSS}
T {cnt_next: the shared part of the counter cnt_tspc (spice/cnt_tspc.spice) around its seven cnt_bit flops:
the clock driver CKV -> CKB -> CK (one small inverter of load on the DCO), the two-level carry
T_i = Q0..Q(i-1) all high (NAND, then NOR), and a transmission-gate mux a bit, D_i = T_i ? QB_i : Q_i,
so that every bit changes one clock-to-Q after the CKV rise (no ripple). Bit 0 toggles: D0 = QB0
through an always-on pass gate. 7-bit binary count of CKV rises, wrapping mod 128; all 128 states legal.} -300 860 0 0 0.25 0.25 {}
T {Clock buffer: CKV -> CKB -> CK (keeps the TSPC edges sharp and the DCO load to one small inverter)} 380 130 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPC1 L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=CKV}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=VDD}
T {W=3: first stage, about 7 fF on CKV, fan-out 4 into the CK driver} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNC1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 lab=CKV}
C {devices/lab_pin.sym} 680 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l8 lab=VSS}
T {W=1.5: P/N 2 for a mid-rail trip point} 620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPC2 L=0.15 W=12.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 940 230 0 0 {name=l11 lab=CK}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12 lab=VDD}
T {W=12: drives 28 clock gates (~50 fF) + 12 fF wire, edge ~30 ps tt} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNC2 L=0.15 W=6.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l16 lab=VSS}
T {W=6: P/N 2, equal rise and fall on CK} 1140 240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1440 200 0 0 {name=CP1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l17 lab=CKB}
T {CKB wire: 10 um, about 2 fF} 1400 230 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 200 0 0 {name=CP2 gnd=VSS value=12f m=1}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l18 lab=CK}
T {CK wire: spine over 7 flops, ~70 um, about 12 fF} 1660 230 0 0 0.2 0.2 {}
T {Carry: T1 = Q0; TB2 = nand(Q0,Q1); TB3 = nand(Q0,Q1,Q2); T4 = nor(TB2, nand(Q2,Q3)); T5 = nor(TB3, nand(Q3,Q4)); T6 = nor(TB3, nand(Q3,Q4,Q5))} 380 290 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNTB2_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=TB2_n0}
C {devices/lab_pin.sym} 380 360 0 0 {name=l20 lab=Q0}
C {devices/lab_pin.sym} 420 390 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 0 {name=l22 lab=VSS}
T {W=0.84: 2-stack sized 2x min for speed} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 360 0 0 {name=MPTB2_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 640 360 0 0 {name=l24 lab=Q0}
C {devices/lab_pin.sym} 680 390 0 0 {name=l25 lab=TB2}
C {devices/lab_pin.sym} 680 360 0 0 {name=l26 lab=VDD}
T {W=0.84: parallel pull-up} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 360 0 0 {name=MNTB2_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 0 {name=l27 lab=TB2}
C {devices/lab_pin.sym} 900 360 0 0 {name=l28 lab=Q1}
C {devices/lab_pin.sym} 940 390 0 0 {name=l29 lab=TB2_n0}
C {devices/lab_pin.sym} 940 360 0 0 {name=l30 lab=VSS}
T {W=0.84: the stack's upper half, as MNTB2_0} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 360 0 0 {name=MPTB2_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l32 lab=Q1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l33 lab=TB2}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l34 lab=VDD}
T {W=0.84: parallel pull-up, as MPTB2_0} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 360 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l36 lab=TB2}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l37 lab=T2}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l38 lab=VDD}
T {W=0.84/0.42: drives one mux select} 1400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l39 lab=T2}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l40 lab=TB2}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l42 lab=VSS}
T {W=0.42: the inverter's n half (P/N 2)} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 360 0 0 {name=MNTB3_0 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l43 lab=TB3_n0}
C {devices/lab_pin.sym} 1940 360 0 0 {name=l44 lab=Q0}
C {devices/lab_pin.sym} 1980 390 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l46 lab=VSS}
T {W=1.26: 3-stack sized 3x min} 1920 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 360 0 0 {name=MPTB3_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l48 lab=Q0}
C {devices/lab_pin.sym} 2240 390 0 0 {name=l49 lab=TB3}
C {devices/lab_pin.sym} 2240 360 0 0 {name=l50 lab=VDD}
T {W=0.84: parallel pull-up} 2180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNTB3_1 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l51 lab=TB3_n1}
C {devices/lab_pin.sym} 380 520 0 0 {name=l52 lab=Q1}
C {devices/lab_pin.sym} 420 550 0 0 {name=l53 lab=TB3_n0}
C {devices/lab_pin.sym} 420 520 0 0 {name=l54 lab=VSS}
T {W=1.26: the 3-stack's middle, as MNTB3_0} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 520 0 0 {name=MPTB3_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 640 520 0 0 {name=l56 lab=Q1}
C {devices/lab_pin.sym} 680 550 0 0 {name=l57 lab=TB3}
C {devices/lab_pin.sym} 680 520 0 0 {name=l58 lab=VDD}
T {W=0.84: parallel pull-up, as MPTB3_0} 620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 520 0 0 {name=MNTB3_2 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 490 0 0 {name=l59 lab=TB3}
C {devices/lab_pin.sym} 900 520 0 0 {name=l60 lab=Q2}
C {devices/lab_pin.sym} 940 550 0 0 {name=l61 lab=TB3_n1}
C {devices/lab_pin.sym} 940 520 0 0 {name=l62 lab=VSS}
T {W=1.26: the 3-stack's top, as MNTB3_0} 880 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 520 0 0 {name=MPTB3_2 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l64 lab=Q2}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l65 lab=TB3}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l66 lab=VDD}
T {W=0.84: parallel pull-up, as MPTB3_0} 1140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 520 0 0 {name=MPT3 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l68 lab=TB3}
C {devices/lab_pin.sym} 1460 550 0 0 {name=l69 lab=T3}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l70 lab=VDD}
T {W=0.84/0.42: drives one mux select} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l71 lab=T3}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l72 lab=TB3}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l74 lab=VSS}
T {W=0.42: the inverter's n half (P/N 2)} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 520 0 0 {name=MNN23_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 490 0 0 {name=l75 lab=N23_n0}
C {devices/lab_pin.sym} 1940 520 0 0 {name=l76 lab=Q2}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l78 lab=VSS}
T {W=0.84: 2-stack} 1920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 520 0 0 {name=MPN23_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 490 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l80 lab=Q2}
C {devices/lab_pin.sym} 2240 550 0 0 {name=l81 lab=N23}
C {devices/lab_pin.sym} 2240 520 0 0 {name=l82 lab=VDD}
T {W=0.84: parallel pull-up} 2180 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 680 0 0 {name=MNN23_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 650 0 0 {name=l83 lab=N23}
C {devices/lab_pin.sym} 380 680 0 0 {name=l84 lab=Q3}
C {devices/lab_pin.sym} 420 710 0 0 {name=l85 lab=N23_n0}
C {devices/lab_pin.sym} 420 680 0 0 {name=l86 lab=VSS}
T {W=0.84: the stack's upper half, as MNN23_0} 360 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 680 0 0 {name=MPN23_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 650 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 640 680 0 0 {name=l88 lab=Q3}
C {devices/lab_pin.sym} 680 710 0 0 {name=l89 lab=N23}
C {devices/lab_pin.sym} 680 680 0 0 {name=l90 lab=VDD}
T {W=0.84: parallel pull-up, as MPN23_0} 620 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 680 0 0 {name=MPT4_0 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 650 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 900 680 0 0 {name=l92 lab=TB2}
C {devices/lab_pin.sym} 940 710 0 0 {name=l93 lab=T4_p0}
C {devices/lab_pin.sym} 940 680 0 0 {name=l94 lab=VDD}
T {W=1.68: 2-stack pull-up, 4x min pfet} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 680 0 0 {name=MNT4_0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l95 lab=T4}
C {devices/lab_pin.sym} 1160 680 0 0 {name=l96 lab=TB2}
C {devices/lab_pin.sym} 1200 710 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l98 lab=VSS}
T {W=0.42: parallel pull-down} 1140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 680 0 0 {name=MPT4_1 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 650 0 0 {name=l99 lab=T4_p0}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l100 lab=N23}
C {devices/lab_pin.sym} 1460 710 0 0 {name=l101 lab=T4}
C {devices/lab_pin.sym} 1460 680 0 0 {name=l102 lab=VDD}
T {W=1.68: the pull-up stack's lower half, as MPT4_0} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 680 0 0 {name=MNT4_1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 650 0 0 {name=l103 lab=T4}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l104 lab=N23}
C {devices/lab_pin.sym} 1720 710 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1720 680 0 0 {name=l106 lab=VSS}
T {W=0.42: parallel pull-down, as MNT4_0} 1660 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 680 0 0 {name=MPTB4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1940 680 0 0 {name=l108 lab=T4}
C {devices/lab_pin.sym} 1980 710 0 0 {name=l109 lab=TB4}
C {devices/lab_pin.sym} 1980 680 0 0 {name=l110 lab=VDD}
T {W=0.84/0.42: one mux select} 1920 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 680 0 0 {name=MNTB4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 650 0 0 {name=l111 lab=TB4}
C {devices/lab_pin.sym} 2200 680 0 0 {name=l112 lab=T4}
C {devices/lab_pin.sym} 2240 710 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2240 680 0 0 {name=l114 lab=VSS}
T {W=0.42: the inverter's n half (P/N 2)} 2180 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=MNN34_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 0 {name=l115 lab=N34_n0}
C {devices/lab_pin.sym} 380 840 0 0 {name=l116 lab=Q3}
C {devices/lab_pin.sym} 420 870 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 420 840 0 0 {name=l118 lab=VSS}
T {W=0.84: 2-stack} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 840 0 0 {name=MPN34_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 810 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 640 840 0 0 {name=l120 lab=Q3}
C {devices/lab_pin.sym} 680 870 0 0 {name=l121 lab=N34}
C {devices/lab_pin.sym} 680 840 0 0 {name=l122 lab=VDD}
T {W=0.84: parallel pull-up} 620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 840 0 0 {name=MNN34_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 810 0 0 {name=l123 lab=N34}
C {devices/lab_pin.sym} 900 840 0 0 {name=l124 lab=Q4}
C {devices/lab_pin.sym} 940 870 0 0 {name=l125 lab=N34_n0}
C {devices/lab_pin.sym} 940 840 0 0 {name=l126 lab=VSS}
T {W=0.84: the stack's upper half, as MNN34_0} 880 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 840 0 0 {name=MPN34_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1160 840 0 0 {name=l128 lab=Q4}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l129 lab=N34}
C {devices/lab_pin.sym} 1200 840 0 0 {name=l130 lab=VDD}
T {W=0.84: parallel pull-up, as MPN34_0} 1140 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 840 0 0 {name=MPT5_0 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 810 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l132 lab=TB3}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l133 lab=T5_p0}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l134 lab=VDD}
T {W=1.68: 2-stack pull-up} 1400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 0 0 {name=MNT5_0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l135 lab=T5}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l136 lab=TB3}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l138 lab=VSS}
T {W=0.42: parallel pull-down} 1660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 840 0 0 {name=MPT5_1 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 810 0 0 {name=l139 lab=T5_p0}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l140 lab=N34}
C {devices/lab_pin.sym} 1980 870 0 0 {name=l141 lab=T5}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l142 lab=VDD}
T {W=1.68: the pull-up stack's lower half, as MPT5_0} 1920 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 840 0 0 {name=MNT5_1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 810 0 0 {name=l143 lab=T5}
C {devices/lab_pin.sym} 2200 840 0 0 {name=l144 lab=N34}
C {devices/lab_pin.sym} 2240 870 0 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 2240 840 0 0 {name=l146 lab=VSS}
T {W=0.42: parallel pull-down, as MNT5_0} 2180 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPTB5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l148 lab=T5}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l149 lab=TB5}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l150 lab=VDD}
T {W=0.84/0.42: one mux select} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1000 0 0 {name=MNTB5 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 0 {name=l151 lab=TB5}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l152 lab=T5}
C {devices/lab_pin.sym} 680 1030 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l154 lab=VSS}
T {W=0.42: the inverter's n half (P/N 2)} 620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNN345_0 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 970 0 0 {name=l155 lab=N345_n0}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l156 lab=Q3}
C {devices/lab_pin.sym} 940 1030 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l158 lab=VSS}
T {W=1.26: 3-stack} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1000 0 0 {name=MPN345_0 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l160 lab=Q3}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l161 lab=N345}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l162 lab=VDD}
T {W=0.84: parallel pull-up} 1140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MNN345_1 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l163 lab=N345_n1}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l164 lab=Q4}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l165 lab=N345_n0}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l166 lab=VSS}
T {W=1.26: the 3-stack's middle, as MNN345_0} 1400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=MPN345_1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l168 lab=Q4}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l169 lab=N345}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l170 lab=VDD}
T {W=0.84: parallel pull-up, as MPN345_0} 1660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1000 0 0 {name=MNN345_2 L=0.15 W=1.26 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l171 lab=N345}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l172 lab=Q5}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l173 lab=N345_n1}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l174 lab=VSS}
T {W=1.26: the 3-stack's top, as MNN345_0} 1920 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1000 0 0 {name=MPN345_2 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 970 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l176 lab=Q5}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l177 lab=N345}
C {devices/lab_pin.sym} 2240 1000 0 0 {name=l178 lab=VDD}
T {W=0.84: parallel pull-up, as MPN345_0} 2180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1160 0 0 {name=MPT6_0 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l180 lab=TB3}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l181 lab=T6_p0}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l182 lab=VDD}
T {W=1.68: 2-stack pull-up} 360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1160 0 0 {name=MNT6_0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1130 0 0 {name=l183 lab=T6}
C {devices/lab_pin.sym} 640 1160 0 0 {name=l184 lab=TB3}
C {devices/lab_pin.sym} 680 1190 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l186 lab=VSS}
T {W=0.42: parallel pull-down} 620 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1160 0 0 {name=MPT6_1 L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l187 lab=T6_p0}
C {devices/lab_pin.sym} 900 1160 0 0 {name=l188 lab=N345}
C {devices/lab_pin.sym} 940 1190 0 0 {name=l189 lab=T6}
C {devices/lab_pin.sym} 940 1160 0 0 {name=l190 lab=VDD}
T {W=1.68: the pull-up stack's lower half, as MPT6_0} 880 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1160 0 0 {name=MNT6_1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l191 lab=T6}
C {devices/lab_pin.sym} 1160 1160 0 0 {name=l192 lab=N345}
C {devices/lab_pin.sym} 1200 1190 0 0 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l194 lab=VSS}
T {W=0.42: parallel pull-down, as MNT6_0} 1140 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1160 0 0 {name=MPTB6 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 1420 1160 0 0 {name=l196 lab=T6}
C {devices/lab_pin.sym} 1460 1190 0 0 {name=l197 lab=TB6}
C {devices/lab_pin.sym} 1460 1160 0 0 {name=l198 lab=VDD}
T {W=0.84/0.42: one mux select} 1400 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1160 0 0 {name=MNTB6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l199 lab=TB6}
C {devices/lab_pin.sym} 1680 1160 0 0 {name=l200 lab=T6}
C {devices/lab_pin.sym} 1720 1190 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1720 1160 0 0 {name=l202 lab=VSS}
T {W=0.42: the inverter's n half (P/N 2)} 1660 1200 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1960 1160 0 0 {name=CTB3 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1960 1150 0 0 {name=l203 lab=TB3}
T {TB3 wire to T3, T5, T6: about 2 fF} 1920 1190 0 0 0.2 0.2 {}
T {Next-state muxes: D_i = T_i ? QB_i : Q_i (transmission gates, min size: each drives one stage-1 input)} 380 1250 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MNM1a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l204 lab=D1}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l205 lab=Q0}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l206 lab=QB1}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l207 lab=VSS}
T {W=0.42: passes QB1 when T1} 360 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1320 0 0 {name=MPM1a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1290 0 0 {name=l208 lab=QB1}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l209 lab=QB0}
C {devices/lab_pin.sym} 680 1350 0 0 {name=l210 lab=D1}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l211 lab=VDD}
T {W=0.42: the p half of the same gate} 620 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=MNM1b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1290 0 0 {name=l212 lab=D1}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l213 lab=QB0}
C {devices/lab_pin.sym} 940 1350 0 0 {name=l214 lab=Q1}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l215 lab=VSS}
T {W=0.42: passes Q1 when not T1} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1320 0 0 {name=MPM1b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l216 lab=Q1}
C {devices/lab_pin.sym} 1160 1320 0 0 {name=l217 lab=Q0}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l218 lab=D1}
C {devices/lab_pin.sym} 1200 1320 0 0 {name=l219 lab=VDD}
T {W=0.42: the p half} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1320 0 0 {name=MNM2a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1290 0 0 {name=l220 lab=D2}
C {devices/lab_pin.sym} 1680 1320 0 0 {name=l221 lab=T2}
C {devices/lab_pin.sym} 1720 1350 0 0 {name=l222 lab=QB2}
C {devices/lab_pin.sym} 1720 1320 0 0 {name=l223 lab=VSS}
T {W=0.42: passes QB2 when T2} 1660 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1320 0 0 {name=MPM2a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1290 0 0 {name=l224 lab=QB2}
C {devices/lab_pin.sym} 1940 1320 0 0 {name=l225 lab=TB2}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l226 lab=D2}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l227 lab=VDD}
T {W=0.42: the p half of the same gate} 1920 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1320 0 0 {name=MNM2b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1290 0 0 {name=l228 lab=D2}
C {devices/lab_pin.sym} 2200 1320 0 0 {name=l229 lab=TB2}
C {devices/lab_pin.sym} 2240 1350 0 0 {name=l230 lab=Q2}
C {devices/lab_pin.sym} 2240 1320 0 0 {name=l231 lab=VSS}
T {W=0.42: passes Q2 when not T2} 2180 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1480 0 0 {name=MPM2b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l232 lab=Q2}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l233 lab=T2}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l234 lab=D2}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l235 lab=VDD}
T {W=0.42: the p half} 360 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1480 0 0 {name=MNM3a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1450 0 0 {name=l236 lab=D3}
C {devices/lab_pin.sym} 900 1480 0 0 {name=l237 lab=T3}
C {devices/lab_pin.sym} 940 1510 0 0 {name=l238 lab=QB3}
C {devices/lab_pin.sym} 940 1480 0 0 {name=l239 lab=VSS}
T {W=0.42: passes QB3 when T3} 880 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1480 0 0 {name=MPM3a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1450 0 0 {name=l240 lab=QB3}
C {devices/lab_pin.sym} 1160 1480 0 0 {name=l241 lab=TB3}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l242 lab=D3}
C {devices/lab_pin.sym} 1200 1480 0 0 {name=l243 lab=VDD}
T {W=0.42: the p half of the same gate} 1140 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1480 0 0 {name=MNM3b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1450 0 0 {name=l244 lab=D3}
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l245 lab=TB3}
C {devices/lab_pin.sym} 1460 1510 0 0 {name=l246 lab=Q3}
C {devices/lab_pin.sym} 1460 1480 0 0 {name=l247 lab=VSS}
T {W=0.42: passes Q3 when not T3} 1400 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1480 0 0 {name=MPM3b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l248 lab=Q3}
C {devices/lab_pin.sym} 1680 1480 0 0 {name=l249 lab=T3}
C {devices/lab_pin.sym} 1720 1510 0 0 {name=l250 lab=D3}
C {devices/lab_pin.sym} 1720 1480 0 0 {name=l251 lab=VDD}
T {W=0.42: the p half} 1660 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1480 0 0 {name=MNM4a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1450 0 0 {name=l252 lab=D4}
C {devices/lab_pin.sym} 2200 1480 0 0 {name=l253 lab=T4}
C {devices/lab_pin.sym} 2240 1510 0 0 {name=l254 lab=QB4}
C {devices/lab_pin.sym} 2240 1480 0 0 {name=l255 lab=VSS}
T {W=0.42: passes QB4 when T4} 2180 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1640 0 0 {name=MPM4a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1610 0 0 {name=l256 lab=QB4}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l257 lab=TB4}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l258 lab=D4}
C {devices/lab_pin.sym} 420 1640 0 0 {name=l259 lab=VDD}
T {W=0.42: the p half of the same gate} 360 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1640 0 0 {name=MNM4b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1610 0 0 {name=l260 lab=D4}
C {devices/lab_pin.sym} 640 1640 0 0 {name=l261 lab=TB4}
C {devices/lab_pin.sym} 680 1670 0 0 {name=l262 lab=Q4}
C {devices/lab_pin.sym} 680 1640 0 0 {name=l263 lab=VSS}
T {W=0.42: passes Q4 when not T4} 620 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1640 0 0 {name=MPM4b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1610 0 0 {name=l264 lab=Q4}
C {devices/lab_pin.sym} 900 1640 0 0 {name=l265 lab=T4}
C {devices/lab_pin.sym} 940 1670 0 0 {name=l266 lab=D4}
C {devices/lab_pin.sym} 940 1640 0 0 {name=l267 lab=VDD}
T {W=0.42: the p half} 880 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1640 0 0 {name=MNM5a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1610 0 0 {name=l268 lab=D5}
C {devices/lab_pin.sym} 1420 1640 0 0 {name=l269 lab=T5}
C {devices/lab_pin.sym} 1460 1670 0 0 {name=l270 lab=QB5}
C {devices/lab_pin.sym} 1460 1640 0 0 {name=l271 lab=VSS}
T {W=0.42: passes QB5 when T5} 1400 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1640 0 0 {name=MPM5a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l272 lab=QB5}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l273 lab=TB5}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l274 lab=D5}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l275 lab=VDD}
T {W=0.42: the p half of the same gate} 1660 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1640 0 0 {name=MNM5b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1610 0 0 {name=l276 lab=D5}
C {devices/lab_pin.sym} 1940 1640 0 0 {name=l277 lab=TB5}
C {devices/lab_pin.sym} 1980 1670 0 0 {name=l278 lab=Q5}
C {devices/lab_pin.sym} 1980 1640 0 0 {name=l279 lab=VSS}
T {W=0.42: passes Q5 when not T5} 1920 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1640 0 0 {name=MPM5b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1610 0 0 {name=l280 lab=Q5}
C {devices/lab_pin.sym} 2200 1640 0 0 {name=l281 lab=T5}
C {devices/lab_pin.sym} 2240 1670 0 0 {name=l282 lab=D5}
C {devices/lab_pin.sym} 2240 1640 0 0 {name=l283 lab=VDD}
T {W=0.42: the p half} 2180 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1800 0 0 {name=MNM6a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1770 0 0 {name=l284 lab=D6}
C {devices/lab_pin.sym} 640 1800 0 0 {name=l285 lab=T6}
C {devices/lab_pin.sym} 680 1830 0 0 {name=l286 lab=QB6}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l287 lab=VSS}
T {W=0.42: passes QB6 when T6} 620 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1800 0 0 {name=MPM6a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1770 0 0 {name=l288 lab=QB6}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l289 lab=TB6}
C {devices/lab_pin.sym} 940 1830 0 0 {name=l290 lab=D6}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l291 lab=VDD}
T {W=0.42: the p half of the same gate} 880 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1800 0 0 {name=MNM6b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l292 lab=D6}
C {devices/lab_pin.sym} 1160 1800 0 0 {name=l293 lab=TB6}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l294 lab=Q6}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l295 lab=VSS}
T {W=0.42: passes Q6 when not T6} 1140 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=MPM6b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1770 0 0 {name=l296 lab=Q6}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l297 lab=T6}
C {devices/lab_pin.sym} 1460 1830 0 0 {name=l298 lab=D6}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l299 lab=VDD}
T {W=0.42: the p half} 1400 1840 0 0 0.2 0.2 {}
T {Bit 0 toggles: D0 is QB0} 380 1890 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1960 0 0 {name=MNT0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l300 lab=D0}
C {devices/lab_pin.sym} 380 1960 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 420 1990 0 0 {name=l302 lab=QB0}
C {devices/lab_pin.sym} 420 1960 0 0 {name=l303 lab=VSS}
T {W=0.42: always-on pass device joining QB0 to D0 (keeps the nets named)} 360 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1960 0 0 {name=MPT0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1930 0 0 {name=l304 lab=QB0}
C {devices/lab_pin.sym} 640 1960 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 680 1990 0 0 {name=l306 lab=D0}
C {devices/lab_pin.sym} 680 1960 0 0 {name=l307 lab=VDD}
T {W=0.42: p half, matches the muxes of bits 1..6 in delay} 620 2000 0 0 0.2 0.2 {}
