v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_saff: StrongARM sense amplifier clocked by CLK (precharged high while CLK is low), inverters, and a NOR SR latch that holds Q until the next CLK} -600 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -500 -260 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -500 -240 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -500 -220 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1: W=1: tail, sets the regeneration current; its gate is most of the clock load} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M2: W=0.42 (minimum): input pair, the least load on the line (about 0.5 fF)} 540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M3: W=0.42: input pair, twin of M2} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M4: W=0.84: latch n side, regenerates SB low when D leads} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M5: W=0.84: latch n side, twin of M4} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {M6: W=0.84: latch p side, holds the winner high} 2540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M7: W=0.84: latch p side, twin of M6} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {M8: W=0.42: precharge SB while CLK is low (1 ns is ample)} 540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l33 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 980 300 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {M9: W=0.42: precharge RB} 1040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l37 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {M10: W=0.42: precharge X1, so no charge of the last cycle is kept (no memory between samples)} 1540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l41 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M11: W=0.42: precharge X2} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l45 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l46 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {M12: W=0.84: inverter SB to S, a small load on the latch node} 2540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {M13: W=0.42: n side} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l53 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 520 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {M14: W=0.84: inverter RB to R, twin of M12 (equal loads on SB and RB)} 540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l57 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {M15: W=0.42: n side} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l61 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {M16: W=1: NOR p stack (two in series), drives Q and a std-cell input} 1540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l65 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l67 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {M17: W=1: NOR p stack, second device} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l69 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l70 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {M18: W=0.42: NOR n, R resets Q} 2540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {M19: W=0.42: NOR n, feedback} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l77 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 480 900 0 0 {name=l78 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 520 930 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 900 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {M20: W=1: NOR p stack of QB} 540 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l81 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 980 900 0 0 {name=l82 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l83 sig_type=std_logic lab=NQB}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {M21: W=1: NOR p stack, second device} 1040 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l85 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l86 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {M22: W=0.42: NOR n, S sets Q (clears QB)} 1540 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l89 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {M23: W=0.42: NOR n, feedback} 2040 940 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2500 900 0 0 {name=C1 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 2500 890 0 0 {name=l93 sig_type=std_logic lab=SB}
T {C1: wire estimate 0.5 fF, inside the cell} 2520 930 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 1200 0 0 {name=C2 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l94 sig_type=std_logic lab=RB}
T {C2: wire estimate 0.5 fF, inside the cell} 20 1230 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 500 1200 0 0 {name=C3 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l95 sig_type=std_logic lab=Q}
T {C3: wire estimate 2 fF, to the logic input at the block edge} 520 1230 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1000 1200 0 0 {name=C4 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l96 sig_type=std_logic lab=QB}
T {C4: wire estimate 0.5 fF, inside the cell} 1020 1230 0 0 0.15 0.15 {}
