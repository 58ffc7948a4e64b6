v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=D}
C {devices/opin.sym} 0 140 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 0 180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
T {cnt_bit: one bit of the counter cnt_tspc, which spice/cnt_tspc.spice instances seven times on one clock CK.
A true-single-phase-clock flip-flop (positive edge): X and Y follow D while CK is low, and S takes
not D at the CK rise; Q = not S drives the carry, the mux and retime, and QB = not Q is the static
complement for the next-state mux (S is dynamic). No reset: every dynamic node is rewritten each
cycle. The estimated wire loads of D and Q are drawn here, so every bit carries the same.} -300 360 0 0 0.25 0.25 {}
T {TSPC flip-flop (positive edge): S = not D after the CK rise; Q = not S; QB = not Q} 380 130 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=VDD}
T {W=1.0: stacked pull-up of stage 1 (D)} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 680 230 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l8 lab=VDD}
T {W=1.0: stage 1 open only while CK is low} 620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 900 200 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 940 230 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12 lab=VSS}
T {W=0.42: min; X may only fall while CK is high} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 200 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l16 lab=VDD}
T {W=0.84: precharges Y while CK is low} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l19 lab=B}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l20 lab=VSS}
T {W=1.0: fast Y discharge at the CK rise (hold race)} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 lab=B}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 lab=VSS}
T {W=1.0: clocked foot of stage 2} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 200 0 0 {name=MP4 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l27 lab=S}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l28 lab=VDD}
T {W=2: pulls S up fast when Y falls (S drives the 3 um Q inverter)} 1920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l29 lab=S}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l31 lab=C}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l32 lab=VSS}
T {W=0.84: clocked; small so the Y-high glitch on S is short} 2180 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l33 lab=C}
C {devices/lab_pin.sym} 380 360 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 420 390 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 0 {name=l36 lab=VSS}
T {W=0.84: stage 3 pull-down} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 360 0 0 {name=MPQ L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 640 360 0 0 {name=l38 lab=S}
C {devices/lab_pin.sym} 680 390 0 0 {name=l39 lab=Q}
C {devices/lab_pin.sym} 680 360 0 0 {name=l40 lab=VDD}
T {W=2: Q drives carry gates, mux, retime and wire (~15 fF)} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 360 0 0 {name=MNQ L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 0 {name=l41 lab=Q}
C {devices/lab_pin.sym} 900 360 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 940 390 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 940 360 0 0 {name=l44 lab=VSS}
T {W=1: P/N 2, equal edges} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 360 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l47 lab=QB}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l48 lab=VDD}
T {W=0.84: static QB for the mux (S is dynamic)} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 360 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l49 lab=QB}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l52 lab=VSS}
T {W=0.42: min} 1400 400 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 360 0 0 {name=CQ gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l53 lab=Q}
T {Q wire to carry logic and retime, about 3 fF} 1660 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1960 360 0 0 {name=CD gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1960 350 0 0 {name=l54 lab=D}
T {D wire from the next-state mux: short, about 0.5 fF} 1920 390 0 0 0.2 0.2 {}
