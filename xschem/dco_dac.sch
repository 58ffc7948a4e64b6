v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_dac: 8-bit binary current DAC on VSN. Copies of the starving unit (MR1, gate VBN, 8 units) set 8 I_u, mirrored (MP1, MP2) into MD0,} -400 -500 0 0 0.2 0.2 {}
T {80 DAC units as a diode (VBD): a unit carries I_u/10; 255 units = 23 % of the ring's 110 I_u, tracking VBN (fine range 9 to 14 % in f). An off bit steers its units to VDD (MQ), so they stay saturated} -400 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MR1 L=1 W=2.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 0 {name=l1 lab=vm}
C {devices/lab_pin.sym} -280 330 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -320 300 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} -280 300 0 0 {name=l4 lab=VSS}
T {8 starving units (2/1): 8 I_u, the DAC's reference: 8x the first cut's, so VBD (7 pF of unit gates) settles in ~25 ns, not ~200 ns} -250 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MP1 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l6 lab=vm}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l7 lab=vm}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l8 lab=VDD}
T {PMOS mirror diode 4/2, 8 in parallel} -250 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP2 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l10 lab=VBD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l11 lab=vm}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l12 lab=VDD}
T {mirror 1:1 into MD0, 8 in parallel} 150 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MD0 L=8 W=0.42 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l13 lab=VBD}
C {devices/lab_pin.sym} 120 330 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 80 300 0 0 {name=l15 lab=VBD}
C {devices/lab_pin.sym} 120 300 0 0 {name=l16 lab=VSS}
T {80 DAC units as the VBD diode (gm 8x the first cut's 10): 255 units carry 255/10 I_u = 23 % of the ring's 110 I_u} 150 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l17 lab=VSN}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l18 lab=d0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l19 lab=F0}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l20 lab=VSS}
T {switch 0.42/0.15 a unit: 0.6 uA drops < 2 mV} 650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MU0 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=d0}
C {devices/lab_pin.sym} 620 130 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 lab=VBD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=VSS}
T {unit 0.42/8: about 0.6 uA, strong inversion (3.4 um^2), so binary weights hold} 650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -130 0 0 {name=l25 lab=VSN}
C {devices/lab_pin.sym} 870 -70 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l27 lab=F1}
C {devices/lab_pin.sym} 870 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MU1 L=8 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 70 0 0 {name=l29 lab=d1}
C {devices/lab_pin.sym} 870 130 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 830 100 0 0 {name=l31 lab=VBD}
C {devices/lab_pin.sym} 870 100 0 0 {name=l32 lab=VSS}
T {2^1 units} 900 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l33 lab=VSN}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l35 lab=F2}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MU2 L=8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l37 lab=d2}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l39 lab=VBD}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l40 lab=VSS}
T {2^2 units} 1150 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -130 0 0 {name=l41 lab=VSN}
C {devices/lab_pin.sym} 1370 -70 0 0 {name=l42 lab=d3}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l43 lab=F3}
C {devices/lab_pin.sym} 1370 -100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=MU3 L=8 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 70 0 0 {name=l45 lab=d3}
C {devices/lab_pin.sym} 1370 130 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l47 lab=VBD}
C {devices/lab_pin.sym} 1370 100 0 0 {name=l48 lab=VSS}
T {2^3 units} 1400 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l49 lab=VSN}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l50 lab=d4}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l51 lab=F4}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MU4 L=8 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l53 lab=d4}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l55 lab=VBD}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l56 lab=VSS}
T {2^4 units} 1650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -100 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -130 0 0 {name=l57 lab=VSN}
C {devices/lab_pin.sym} 1870 -70 0 0 {name=l58 lab=d5}
C {devices/lab_pin.sym} 1830 -100 0 0 {name=l59 lab=F5}
C {devices/lab_pin.sym} 1870 -100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 100 0 0 {name=MU5 L=8 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 70 0 0 {name=l61 lab=d5}
C {devices/lab_pin.sym} 1870 130 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1830 100 0 0 {name=l63 lab=VBD}
C {devices/lab_pin.sym} 1870 100 0 0 {name=l64 lab=VSS}
T {2^5 units} 1900 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l65 lab=VSN}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l66 lab=d6}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l67 lab=F6}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MU6 L=8 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l69 lab=d6}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l71 lab=VBD}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l72 lab=VSS}
T {2^6 units} 2150 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -100 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -130 0 0 {name=l73 lab=VSN}
C {devices/lab_pin.sym} 2370 -70 0 0 {name=l74 lab=d7}
C {devices/lab_pin.sym} 2330 -100 0 0 {name=l75 lab=F7}
C {devices/lab_pin.sym} 2370 -100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 100 0 0 {name=MU7 L=8 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 70 0 0 {name=l77 lab=d7}
C {devices/lab_pin.sym} 2370 130 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2330 100 0 0 {name=l79 lab=VBD}
C {devices/lab_pin.sym} 2370 100 0 0 {name=l80 lab=VSS}
T {2^7 units} 2400 90 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 100 500 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 100 490 0 0 {name=l81 lab=VBD}
T {VBD route across the array, 50 um: 5 fF} 130 490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=VSN}
C {devices/ipin.sym} -900 -280 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -900 -260 0 0 {name=p3 lab=F0}
C {devices/ipin.sym} -900 -240 0 0 {name=p4 lab=F1}
C {devices/ipin.sym} -900 -220 0 0 {name=p5 lab=F2}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=F3}
C {devices/ipin.sym} -900 -180 0 0 {name=p7 lab=F4}
C {devices/ipin.sym} -900 -160 0 0 {name=p8 lab=F5}
C {devices/ipin.sym} -900 -140 0 0 {name=p9 lab=F6}
C {devices/ipin.sym} -900 -120 0 0 {name=p10 lab=F7}
C {devices/iopin.sym} -900 -100 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -900 -80 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MQ0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=lq0a lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 0 {name=lq0b lab=d0}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lq0c lab=F0}
C {devices/lab_pin.sym} 620 -300 0 0 {name=lq0d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=MQ1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -330 0 0 {name=lq1a lab=VDD}
C {devices/lab_pin.sym} 870 -270 0 0 {name=lq1b lab=d1}
C {devices/lab_pin.sym} 830 -300 0 0 {name=lq1c lab=F1}
C {devices/lab_pin.sym} 870 -300 0 0 {name=lq1d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MQ2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=lq2a lab=VDD}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=lq2b lab=d2}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lq2c lab=F2}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=lq2d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -300 0 0 {name=MQ3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -330 0 0 {name=lq3a lab=VDD}
C {devices/lab_pin.sym} 1370 -270 0 0 {name=lq3b lab=d3}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=lq3c lab=F3}
C {devices/lab_pin.sym} 1370 -300 0 0 {name=lq3d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MQ4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=lq4a lab=VDD}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=lq4b lab=d4}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lq4c lab=F4}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=lq4d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=MQ5 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -330 0 0 {name=lq5a lab=VDD}
C {devices/lab_pin.sym} 1870 -270 0 0 {name=lq5b lab=d5}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=lq5c lab=F5}
C {devices/lab_pin.sym} 1870 -300 0 0 {name=lq5d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MQ6 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=lq6a lab=VDD}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=lq6b lab=d6}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=lq6c lab=F6}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=lq6d lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -300 0 0 {name=MQ7 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -330 0 0 {name=lq7a lab=VDD}
C {devices/lab_pin.sym} 2370 -270 0 0 {name=lq7b lab=d7}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=lq7c lab=F7}
C {devices/lab_pin.sym} 2370 -300 0 0 {name=lq7d lab=VDD}
T {steering pull-up 0.42/1 (gate F: on while the bit is off), 2^k/16 in parallel (at least 1): it carries the idle bit's current with a few hundred mV, so the units stay saturated and their channel charge, on VBD, barely moves when the bit switches; weak, so the overlap at each edge is a few fC} 650 -360 0 0 0.2 0.2 {}
