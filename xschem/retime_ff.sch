v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=STBN}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=STBP}
C {devices/ipin.sym} 0 140 0 0 {name=p3 lab=D}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} 0 180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
T {retime_ff: one capture flip-flop of retime, which spice/retime.spice instances seven times on the strobe
phases STBN and STBP: a static transmission-gate master-slave flip-flop, master open while STB is low,
slave open while it is high, each with a weak clocked keeper. It takes a count bit D of cnt_tspc at
the STB rise and holds Q to the next STB for the logic. Q's wire load is drawn here.} -300 620 0 0 0.25 0.25 {}
T {Capture flip-flop: master open while STB is low, slave open while STB is high; Q = D at the STB rise} 380 130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=M1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=STBN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=VSS}
T {W=0.42: min TG; D is settled ~200 ps before STB} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 lab=STBP}
C {devices/lab_pin.sym} 680 230 0 0 {name=l7 lab=M1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l8 lab=VDD}
T {p half} 620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 0 {name=l10 lab=M1}
C {devices/lab_pin.sym} 940 230 0 0 {name=l11 lab=M2}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12 lab=VDD}
T {W=0.84/0.42: master inverter, one TG load} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 lab=M2}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l14 lab=M1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l16 lab=VSS}
T {n half of the master inverter} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPF1a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 lab=M2}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l19 lab=F1_p}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l20 lab=VDD}
T {W=0.42, 2-stack: weak keeper, TG1 overrides it} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPF1b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 lab=F1_p}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=STBN}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 lab=M1}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 lab=VDD}
T {the keeper's clocked p device: off while the master is open} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MNF1b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l25 lab=M1}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l26 lab=STBP}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l27 lab=F1_n}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l28 lab=VSS}
T {the keeper's clocked n device} 1920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MNF1a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l29 lab=F1_n}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l30 lab=M2}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l32 lab=VSS}
T {the keeper's n inverter device, as MPF1a} 2180 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 lab=S1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l34 lab=STBP}
C {devices/lab_pin.sym} 420 390 0 0 {name=l35 lab=M2}
C {devices/lab_pin.sym} 420 360 0 0 {name=l36 lab=VSS}
T {W=0.42: min TG into the slave} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 360 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l37 lab=M2}
C {devices/lab_pin.sym} 640 360 0 0 {name=l38 lab=STBN}
C {devices/lab_pin.sym} 680 390 0 0 {name=l39 lab=S1}
C {devices/lab_pin.sym} 680 360 0 0 {name=l40 lab=VDD}
T {p half} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 360 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 900 360 0 0 {name=l42 lab=S1}
C {devices/lab_pin.sym} 940 390 0 0 {name=l43 lab=Q}
C {devices/lab_pin.sym} 940 360 0 0 {name=l44 lab=VDD}
T {W=0.84/0.42: Q drives a kit std-cell input + keeper + wire} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l46 lab=S1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l48 lab=VSS}
T {n half of the output inverter} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 360 0 0 {name=MPF2a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l51 lab=F2_p}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l52 lab=VDD}
T {W=0.42, 2-stack: weak keeper, holds Q for 20 ns} 1400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 360 0 0 {name=MPF2b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l53 lab=F2_p}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l54 lab=STBP}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l55 lab=S1}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l56 lab=VDD}
T {the keeper's clocked p device: off while the slave is open} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 360 0 0 {name=MNF2b L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l57 lab=S1}
C {devices/lab_pin.sym} 1940 360 0 0 {name=l58 lab=STBN}
C {devices/lab_pin.sym} 1980 390 0 0 {name=l59 lab=F2_n}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l60 lab=VSS}
T {the keeper's clocked n device} 1920 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 360 0 0 {name=MNF2a L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 0 0 {name=l61 lab=F2_n}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 2240 390 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2240 360 0 0 {name=l64 lab=VSS}
T {the keeper's n inverter device, as MPF2a} 2180 400 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 520 0 0 {name=CQ gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 400 510 0 0 {name=l65 lab=Q}
T {Q wire to the logic input: about 3 fF} 360 550 0 0 0.2 0.2 {}
