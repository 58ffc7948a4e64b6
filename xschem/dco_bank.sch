v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_bank: 5-bit binary MIM bank on each ring node; bit k adds 2^k plates of 6.05 x 6.05 um MIM (77 fF; one plate a unit, so the plate edge moves it less over the corners) through an NMOS switch; B = 1 adds capacitance (higher band = lower f)} -400 -650 0 0 0.2 0.2 {}
T {each off plate is held near the ring node mean level (about 1.0 V) by a small switch and a high_po tie from the divider node vmid, so no plate floats (design review V16); tie RC about 2.4 ns a unit} -400 -620 0 0 0.2 0.2 {}
T {the tie resistor sits on the plate side, so the switch and vmid caps hide behind about 31 k (13 x the plate reactance at 900 MHz)} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -400 0 0 {name=RD1 W=0.35 L=86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l2 lab=vmid}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=VSS}
T {divider top: high_po 0.35 x 86 um (about 80 k, a linear body)} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -250 0 0 {name=RD2 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l4 lab=vmid}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l6 lab=VSS}
T {divider bottom: 0.35 x 107.5 um (about 100 k): vmid = 1.0 V at 1.8 V, 10 uA; stiff, since the ring's swing through the off plates pulls vmid (at 1 uA it moved 31 mV over 3 us after the ring started, -4.4 ppm of f a reference cycle at slow)} -250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=CM0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l7 lab=vmid}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l8 lab=VSS}
T {vmid decoupling, 5 pF MIM over the MOS cap below} -250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=MC0 L=10 W=10 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 20 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -280 80 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -320 50 0 0 {name=l11 lab=vmid}
C {devices/lab_pin.sym} -280 50 0 0 {name=l12 lab=VSS}
T {MOS cap under CM0: 25 x 10/10, about 20 pF, holds vmid while tie charge flows after a band change} -250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -280 230 0 0 {name=l14 lab=bb0}
C {devices/lab_pin.sym} -320 200 0 0 {name=l15 lab=B0}
C {devices/lab_pin.sym} -280 200 0 0 {name=l16 lab=VDD}
T {bit 0 inverter: bb0 drives the ties} -250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 350 0 0 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 320 0 0 {name=l17 lab=bb0}
C {devices/lab_pin.sym} -280 380 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -320 350 0 0 {name=l19 lab=B0}
C {devices/lab_pin.sym} -280 350 0 0 {name=l20 lab=VSS}
T {inverter} -250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -280 530 0 0 {name=l22 lab=bb1}
C {devices/lab_pin.sym} -320 500 0 0 {name=l23 lab=B1}
C {devices/lab_pin.sym} -280 500 0 0 {name=l24 lab=VDD}
T {bit 1 inverter: bb1 drives the ties} -250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 650 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 620 0 0 {name=l25 lab=bb1}
C {devices/lab_pin.sym} -280 680 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -320 650 0 0 {name=l27 lab=B1}
C {devices/lab_pin.sym} -280 650 0 0 {name=l28 lab=VSS}
T {inverter} -250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -280 830 0 0 {name=l30 lab=bb2}
C {devices/lab_pin.sym} -320 800 0 0 {name=l31 lab=B2}
C {devices/lab_pin.sym} -280 800 0 0 {name=l32 lab=VDD}
T {bit 2 inverter: bb2 drives the ties} -250 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 950 0 0 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 920 0 0 {name=l33 lab=bb2}
C {devices/lab_pin.sym} -280 980 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -320 950 0 0 {name=l35 lab=B2}
C {devices/lab_pin.sym} -280 950 0 0 {name=l36 lab=VSS}
T {inverter} -250 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1070 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -280 1130 0 0 {name=l38 lab=bb3}
C {devices/lab_pin.sym} -320 1100 0 0 {name=l39 lab=B3}
C {devices/lab_pin.sym} -280 1100 0 0 {name=l40 lab=VDD}
T {bit 3 inverter: bb3 drives the ties} -250 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1250 0 0 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1220 0 0 {name=l41 lab=bb3}
C {devices/lab_pin.sym} -280 1280 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -320 1250 0 0 {name=l43 lab=B3}
C {devices/lab_pin.sym} -280 1250 0 0 {name=l44 lab=VSS}
T {inverter} -250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1400 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1370 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -280 1430 0 0 {name=l46 lab=bb4}
C {devices/lab_pin.sym} -320 1400 0 0 {name=l47 lab=B4}
C {devices/lab_pin.sym} -280 1400 0 0 {name=l48 lab=VDD}
T {bit 4 inverter: bb4 drives the ties} -250 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1550 0 0 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1520 0 0 {name=l49 lab=bb4}
C {devices/lab_pin.sym} -280 1580 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -320 1550 0 0 {name=l51 lab=B4}
C {devices/lab_pin.sym} -280 1550 0 0 {name=l52 lab=VSS}
T {inverter} -250 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C00 model=cap_mim_m3_1 W=6.05 L=6.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l53 lab=N1}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l54 lab=s00}
T {1 plate of 6.05 x 6.05 um (one a bank LSB), bit 0} 1150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M00 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l55 lab=s00}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l57 lab=B0}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l58 lab=VSS}
T {switch 4/0.15 a LSB, not scaled with the plate (its off-state drain cap slows band 0): about 300 ohm with 77 fF, 23 ps on} 1150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RT00 W=0.56 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l59 lab=s00}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l60 lab=t00}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l61 lab=VSS}
T {tie 0.56 x 55 um high_po (about 31 k; linear body: the xhigh_po body law gives false operating points here) a LSB, W = 0.56 x 1: 2.4 ns with its plate} 1150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MT00 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l62 lab=t00}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l63 lab=vmid}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l64 lab=bb0}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l65 lab=VSS}
T {tie switch 0.42/0.15: on while the bit is off, < 1 k against the tie} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C01 model=cap_mim_m3_1 W=6.05 L=6.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l66 lab=N1}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l67 lab=s01}
T {2 plates of 6.05 x 6.05 um (one a bank LSB), bit 1} 1150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=M01 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l68 lab=s01}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l70 lab=B1}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l71 lab=VSS}
T {switch, 2 in parallel} 1150 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RT01 W=1.12 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l72 lab=s01}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l73 lab=t01}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l74 lab=VSS}
T {tie, W = 0.56 x 2} 1150 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=MT01 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l75 lab=t01}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l76 lab=vmid}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l77 lab=bb1}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l78 lab=VSS}
T {tie switch} 1150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C02 model=cap_mim_m3_1 W=6.05 L=6.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l79 lab=N1}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l80 lab=s02}
T {4 plates of 6.05 x 6.05 um (one a bank LSB), bit 2} 1150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 950 0 0 {name=M02 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l81 lab=s02}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l83 lab=B2}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l84 lab=VSS}
T {switch, 4 in parallel} 1150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1100 0 0 {name=RT02 W=2.24 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l85 lab=s02}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l86 lab=t02}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l87 lab=VSS}
T {tie, W = 0.56 x 4} 1150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=MT02 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l88 lab=t02}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l89 lab=vmid}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l90 lab=bb2}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l91 lab=VSS}
T {tie switch} 1150 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=C03 model=cap_mim_m3_1 W=6.05 L=6.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l92 lab=N1}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l93 lab=s03}
T {8 plates of 6.05 x 6.05 um (one a bank LSB), bit 3} 1150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1550 0 0 {name=M03 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l94 lab=s03}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l96 lab=B3}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l97 lab=VSS}
T {switch, 8 in parallel} 1150 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1700 0 0 {name=RT03 W=4.48 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1670 0 0 {name=l98 lab=s03}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l99 lab=t03}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l100 lab=VSS}
T {tie, W = 0.56 x 8} 1150 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1850 0 0 {name=MT03 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l101 lab=t03}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l102 lab=vmid}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=l103 lab=bb3}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l104 lab=VSS}
T {tie switch} 1150 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2000 0 0 {name=C04 model=cap_mim_m3_1 W=6.05 L=6.05 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l105 lab=N1}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l106 lab=s04}
T {16 plates of 6.05 x 6.05 um (one a bank LSB), bit 4} 1150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2150 0 0 {name=M04 L=0.15 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2120 0 0 {name=l107 lab=s04}
C {devices/lab_pin.sym} 1120 2180 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l109 lab=B4}
C {devices/lab_pin.sym} 1120 2150 0 0 {name=l110 lab=VSS}
T {switch, 16 in parallel} 1150 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 2300 0 0 {name=RT04 W=8.96 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 2270 0 0 {name=l111 lab=s04}
C {devices/lab_pin.sym} 1100 2330 0 0 {name=l112 lab=t04}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l113 lab=VSS}
T {tie, W = 0.56 x 16} 1150 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2450 0 0 {name=MT04 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2420 0 0 {name=l114 lab=t04}
C {devices/lab_pin.sym} 1120 2480 0 0 {name=l115 lab=vmid}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l116 lab=bb4}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=l117 lab=VSS}
T {tie switch} 1150 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=C10 model=cap_mim_m3_1 W=6.05 L=6.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l118 lab=N2}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l119 lab=s10}
T {1 plate of 6.05 x 6.05 um (one a bank LSB), bit 0} 1650 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l120 lab=s10}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l122 lab=B0}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l123 lab=VSS}
T {switch 4/0.15 a LSB, not scaled with the plate (its off-state drain cap slows band 0): about 300 ohm with 77 fF, 23 ps on} 1650 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RT10 W=0.56 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l124 lab=s10}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l125 lab=t10}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l126 lab=VSS}
T {tie 0.56 x 55 um high_po (about 31 k; linear body: the xhigh_po body law gives false operating points here) a LSB, W = 0.56 x 1: 2.4 ns with its plate} 1650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MT10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l127 lab=t10}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l128 lab=vmid}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l129 lab=bb0}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l130 lab=VSS}
T {tie switch 0.42/0.15: on while the bit is off, < 1 k against the tie} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C11 model=cap_mim_m3_1 W=6.05 L=6.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l131 lab=N2}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l132 lab=s11}
T {2 plates of 6.05 x 6.05 um (one a bank LSB), bit 1} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=M11 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l133 lab=s11}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l135 lab=B1}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l136 lab=VSS}
T {switch, 2 in parallel} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RT11 W=1.12 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l137 lab=s11}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l138 lab=t11}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l139 lab=VSS}
T {tie, W = 0.56 x 2} 1650 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=MT11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l140 lab=t11}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l141 lab=vmid}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l142 lab=bb1}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l143 lab=VSS}
T {tie switch} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C12 model=cap_mim_m3_1 W=6.05 L=6.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l144 lab=N2}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l145 lab=s12}
T {4 plates of 6.05 x 6.05 um (one a bank LSB), bit 2} 1650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=M12 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l146 lab=s12}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l148 lab=B2}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l149 lab=VSS}
T {switch, 4 in parallel} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=RT12 W=2.24 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l150 lab=s12}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l151 lab=t12}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l152 lab=VSS}
T {tie, W = 0.56 x 4} 1650 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=MT12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l153 lab=t12}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l154 lab=vmid}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l155 lab=bb2}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l156 lab=VSS}
T {tie switch} 1650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=C13 model=cap_mim_m3_1 W=6.05 L=6.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l157 lab=N2}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l158 lab=s13}
T {8 plates of 6.05 x 6.05 um (one a bank LSB), bit 3} 1650 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1550 0 0 {name=M13 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1520 0 0 {name=l159 lab=s13}
C {devices/lab_pin.sym} 1620 1580 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l161 lab=B3}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l162 lab=VSS}
T {switch, 8 in parallel} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1700 0 0 {name=RT13 W=4.48 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1670 0 0 {name=l163 lab=s13}
C {devices/lab_pin.sym} 1600 1730 0 0 {name=l164 lab=t13}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l165 lab=VSS}
T {tie, W = 0.56 x 8} 1650 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1850 0 0 {name=MT13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1820 0 0 {name=l166 lab=t13}
C {devices/lab_pin.sym} 1620 1880 0 0 {name=l167 lab=vmid}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l168 lab=bb3}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l169 lab=VSS}
T {tie switch} 1650 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2000 0 0 {name=C14 model=cap_mim_m3_1 W=6.05 L=6.05 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l170 lab=N2}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l171 lab=s14}
T {16 plates of 6.05 x 6.05 um (one a bank LSB), bit 4} 1650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2150 0 0 {name=M14 L=0.15 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l172 lab=s14}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l174 lab=B4}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l175 lab=VSS}
T {switch, 16 in parallel} 1650 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2300 0 0 {name=RT14 W=8.96 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l176 lab=s14}
C {devices/lab_pin.sym} 1600 2330 0 0 {name=l177 lab=t14}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l178 lab=VSS}
T {tie, W = 0.56 x 16} 1650 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2450 0 0 {name=MT14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2420 0 0 {name=l179 lab=t14}
C {devices/lab_pin.sym} 1620 2480 0 0 {name=l180 lab=vmid}
C {devices/lab_pin.sym} 1580 2450 0 0 {name=l181 lab=bb4}
C {devices/lab_pin.sym} 1620 2450 0 0 {name=l182 lab=VSS}
T {tie switch} 1650 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -400 0 0 {name=C20 model=cap_mim_m3_1 W=6.05 L=6.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l183 lab=N3}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l184 lab=s20}
T {1 plate of 6.05 x 6.05 um (one a bank LSB), bit 0} 2150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l185 lab=s20}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l187 lab=B0}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l188 lab=VSS}
T {switch 4/0.15 a LSB, not scaled with the plate (its off-state drain cap slows band 0): about 300 ohm with 77 fF, 23 ps on} 2150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -100 0 0 {name=RT20 W=0.56 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l189 lab=s20}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l190 lab=t20}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l191 lab=VSS}
T {tie 0.56 x 55 um high_po (about 31 k; linear body: the xhigh_po body law gives false operating points here) a LSB, W = 0.56 x 1: 2.4 ns with its plate} 2150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 50 0 0 {name=MT20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l192 lab=t20}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l193 lab=vmid}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l194 lab=bb0}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l195 lab=VSS}
T {tie switch 0.42/0.15: on while the bit is off, < 1 k against the tie} 2150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=C21 model=cap_mim_m3_1 W=6.05 L=6.05 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l196 lab=N3}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l197 lab=s21}
T {2 plates of 6.05 x 6.05 um (one a bank LSB), bit 1} 2150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 350 0 0 {name=M21 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l198 lab=s21}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l200 lab=B1}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l201 lab=VSS}
T {switch, 2 in parallel} 2150 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 500 0 0 {name=RT21 W=1.12 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l202 lab=s21}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l203 lab=t21}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l204 lab=VSS}
T {tie, W = 0.56 x 2} 2150 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 650 0 0 {name=MT21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 620 0 0 {name=l205 lab=t21}
C {devices/lab_pin.sym} 2120 680 0 0 {name=l206 lab=vmid}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l207 lab=bb1}
C {devices/lab_pin.sym} 2120 650 0 0 {name=l208 lab=VSS}
T {tie switch} 2150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=C22 model=cap_mim_m3_1 W=6.05 L=6.05 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l209 lab=N3}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l210 lab=s22}
T {4 plates of 6.05 x 6.05 um (one a bank LSB), bit 2} 2150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 950 0 0 {name=M22 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 920 0 0 {name=l211 lab=s22}
C {devices/lab_pin.sym} 2120 980 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 2080 950 0 0 {name=l213 lab=B2}
C {devices/lab_pin.sym} 2120 950 0 0 {name=l214 lab=VSS}
T {switch, 4 in parallel} 2150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1100 0 0 {name=RT22 W=2.24 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l215 lab=s22}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l216 lab=t22}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l217 lab=VSS}
T {tie, W = 0.56 x 4} 2150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MT22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l218 lab=t22}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l219 lab=vmid}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l220 lab=bb2}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l221 lab=VSS}
T {tie switch} 2150 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1400 0 0 {name=C23 model=cap_mim_m3_1 W=6.05 L=6.05 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l222 lab=N3}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l223 lab=s23}
T {8 plates of 6.05 x 6.05 um (one a bank LSB), bit 3} 2150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1550 0 0 {name=M23 L=0.15 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1520 0 0 {name=l224 lab=s23}
C {devices/lab_pin.sym} 2120 1580 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 2080 1550 0 0 {name=l226 lab=B3}
C {devices/lab_pin.sym} 2120 1550 0 0 {name=l227 lab=VSS}
T {switch, 8 in parallel} 2150 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1700 0 0 {name=RT23 W=4.48 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1670 0 0 {name=l228 lab=s23}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l229 lab=t23}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l230 lab=VSS}
T {tie, W = 0.56 x 8} 2150 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1850 0 0 {name=MT23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1820 0 0 {name=l231 lab=t23}
C {devices/lab_pin.sym} 2120 1880 0 0 {name=l232 lab=vmid}
C {devices/lab_pin.sym} 2080 1850 0 0 {name=l233 lab=bb3}
C {devices/lab_pin.sym} 2120 1850 0 0 {name=l234 lab=VSS}
T {tie switch} 2150 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=C24 model=cap_mim_m3_1 W=6.05 L=6.05 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l235 lab=N3}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l236 lab=s24}
T {16 plates of 6.05 x 6.05 um (one a bank LSB), bit 4} 2150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2150 0 0 {name=M24 L=0.15 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2120 0 0 {name=l237 lab=s24}
C {devices/lab_pin.sym} 2120 2180 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 2080 2150 0 0 {name=l239 lab=B4}
C {devices/lab_pin.sym} 2120 2150 0 0 {name=l240 lab=VSS}
T {switch, 16 in parallel} 2150 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2300 0 0 {name=RT24 W=8.96 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l241 lab=s24}
C {devices/lab_pin.sym} 2100 2330 0 0 {name=l242 lab=t24}
C {devices/lab_pin.sym} 2080 2300 0 0 {name=l243 lab=VSS}
T {tie, W = 0.56 x 16} 2150 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2450 0 0 {name=MT24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2420 0 0 {name=l244 lab=t24}
C {devices/lab_pin.sym} 2120 2480 0 0 {name=l245 lab=vmid}
C {devices/lab_pin.sym} 2080 2450 0 0 {name=l246 lab=bb4}
C {devices/lab_pin.sym} 2120 2450 0 0 {name=l247 lab=VSS}
T {tie switch} 2150 2440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=N1}
C {devices/iopin.sym} -900 -380 0 0 {name=p2 lab=N2}
C {devices/iopin.sym} -900 -360 0 0 {name=p3 lab=N3}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=B0}
C {devices/ipin.sym} -900 -320 0 0 {name=p5 lab=B1}
C {devices/ipin.sym} -900 -300 0 0 {name=p6 lab=B2}
C {devices/ipin.sym} -900 -280 0 0 {name=p7 lab=B3}
C {devices/ipin.sym} -900 -260 0 0 {name=p8 lab=B4}
C {devices/iopin.sym} -900 -240 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -900 -220 0 0 {name=p10 lab=VSS}
