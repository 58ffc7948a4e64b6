v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_stage: one differential stage. Y = not AB, YB = not A, so the pair keeps its polarity and every stage has the same rise/fall pattern (no even-odd error). No cross pair here: its nfet fought the pull-up (58 ps step with 1.3/0.65 um drivers, 32 ps at 4/2); the aligner's cross pair makes the edges complementary at the head of the line} -600 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=AB}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=Y}
C {devices/opin.sym} -500 -240 0 0 {name=p4 lab=YB}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M1: W=3.0: pulls Y up; sized so the fixed loads (SAFF input, wire) are small beside the next stage: step 29 ps tt; W=4 gives 28 ps for 14 % more line power, W=5 27 ps (0.1 mW budget with snap)} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M2: W=1.5: pulls Y down (on the START fall); half of M1 puts the switching point near VDD/2} 540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {M3: W=3.0: twin of M1 on the complement} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M4: W=1.5: twin of M2; falls YB while M1 raises Y} 1540 40 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2000 0 0 0 {name=C1 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l17 sig_type=std_logic lab=Y}
T {C1: wire estimate 0.5 fF, about 5 um of met1 to the next stage and the SAFF} 2020 30 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2500 0 0 0 {name=C2 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 2500 -10 0 0 {name=l18 sig_type=std_logic lab=YB}
T {C2: wire estimate 0.5 fF, the same on the complement} 2520 30 0 0 0.15 0.15 {}
