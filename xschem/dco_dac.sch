v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_dac: 8-bit binary current-steering DAC on VSN; unit nfet 16/2 in moderate inversion (VDsat <= 0.1 V at slow), 4.1 uA at tt; full scale 255 units = 1.05 mA, 34 % of the array} -400 -650 0 0 0.2 0.2 {}
T {its reference is 4 groups of the starving unit on VBN, so the DAC current is a fixed fraction of the array current at every corner and temperature (design review V15)} -400 -620 0 0 0.2 0.2 {}
T {each bit steers its units between VSN (F = 1) and the dump node vdmp (F = 0), a follower held near the VSN level, so a unit drain barely moves and VBD is not kicked} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=MR1 L=4 W=1 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l1 lab=vm}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l2 lab=vra}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l4 lab=VSS}
T {reference: 4 groups of the starving unit (320 um^2), 49 uA at tt} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} -300 -250 0 0 {name=RR1 W=4 L=99 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l5 lab=vra}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l7 lab=VSS}
T {its degeneration, as the array (one 1 x 99 um n+ diffusion strip a group, W = 4), so the DAC stays a fixed share of the array} -250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MP1 L=4 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l9 lab=vm}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l10 lab=vm}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l11 lab=VDD}
T {PMOS mirror diode 8 x 8/4 (256 um^2, flicker), 1:1} -250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 50 0 0 {name=MP2 L=4 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 20 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -280 80 0 0 {name=l13 lab=VBD}
C {devices/lab_pin.sym} -320 50 0 0 {name=l14 lab=vm}
C {devices/lab_pin.sym} -280 50 0 0 {name=l15 lab=VDD}
T {PMOS mirror output into the VBD diode} -250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MD0 L=2 W=16 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l16 lab=VBD}
C {devices/lab_pin.sym} -280 230 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -320 200 0 0 {name=l18 lab=VBD}
C {devices/lab_pin.sym} -280 200 0 0 {name=l19 lab=VSS}
T {VBD diode: 12 DAC units} -250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -300 350 0 0 {name=RG1 W=0.35 L=72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 320 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -300 380 0 0 {name=l21 lab=vdg}
C {devices/lab_pin.sym} -320 350 0 0 {name=l22 lab=VSS}
T {dump follower gate divider top, L = 72 (about 0.4 M)} -250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -300 500 0 0 {name=RG2 W=0.35 L=108 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l23 lab=vdg}
C {devices/lab_pin.sym} -300 530 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -320 500 0 0 {name=l25 lab=VSS}
T {divider bottom, L = 108 (about 0.6 M): vdg = 0.6 VDD} -250 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 650 0 0 {name=MCG L=10 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 620 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -280 680 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -320 650 0 0 {name=l28 lab=vdg}
C {devices/lab_pin.sym} -280 650 0 0 {name=l29 lab=VSS}
T {vdg decoupling, 4 x 10/10 (about 3 pF)} -250 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=MF0 L=0.15 W=20 nf=4 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -280 830 0 0 {name=l31 lab=vdmp}
C {devices/lab_pin.sym} -320 800 0 0 {name=l32 lab=vdg}
C {devices/lab_pin.sym} -280 800 0 0 {name=l33 lab=VSS}
T {dump follower 160/0.15: vdmp about 0.6 VDD - 0.7 V, near VSN, for up to the full scale} -250 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=MU0 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l34 lab=d0}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l36 lab=VBD}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l37 lab=VSS}
T {unit 16/2: moderate inversion, VDsat about 0.09 V at slow; 32 um^2 for matching (monotonic)} 1150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l38 lab=VSN}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l39 lab=d0}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l40 lab=F0}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l41 lab=VSS}
T {on switch 0.42/0.15 a unit: < 5 mV} 1150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MQ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l42 lab=vdmp}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l43 lab=d0}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l44 lab=fb0}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l45 lab=VSS}
T {dump switch 0.42/0.15 a unit, on while F is low} 1150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 50 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l47 lab=fb0}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l48 lab=F0}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l49 lab=VDD}
T {bit inverter} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l50 lab=fb0}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l52 lab=F0}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l53 lab=VSS}
T {bit inverter} 1150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MU1 L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l54 lab=d1}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l56 lab=VBD}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l57 lab=VSS}
T {2^1 units} 1150 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l58 lab=VSN}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l59 lab=d1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l60 lab=F1}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l61 lab=VSS}
T {on switch} 1150 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l62 lab=vdmp}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l63 lab=d1}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l64 lab=fb1}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l65 lab=VSS}
T {dump switch} 1150 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l67 lab=fb1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l68 lab=F1}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l69 lab=VDD}
T {bit inverter} 1150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 950 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l70 lab=fb1}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l72 lab=F1}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l73 lab=VSS}
T {bit inverter} 1150 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MU2 L=2 W=16 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l74 lab=d2}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l76 lab=VBD}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l77 lab=VSS}
T {2^2 units} 1150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l78 lab=VSN}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l79 lab=d2}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l80 lab=F2}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l81 lab=VSS}
T {on switch} 1150 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1400 0 0 {name=MQ2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l82 lab=vdmp}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l83 lab=d2}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l84 lab=fb2}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l85 lab=VSS}
T {dump switch} 1150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1550 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l87 lab=fb2}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l88 lab=F2}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l89 lab=VDD}
T {bit inverter} 1150 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l90 lab=fb2}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l92 lab=F2}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l93 lab=VSS}
T {bit inverter} 1150 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1850 0 0 {name=MU3 L=2 W=16 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l94 lab=d3}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1080 1850 0 0 {name=l96 lab=VBD}
C {devices/lab_pin.sym} 1120 1850 0 0 {name=l97 lab=VSS}
T {2^3 units} 1150 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l98 lab=VSN}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l99 lab=d3}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l100 lab=F3}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l101 lab=VSS}
T {on switch} 1150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2150 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2120 0 0 {name=l102 lab=vdmp}
C {devices/lab_pin.sym} 1120 2180 0 0 {name=l103 lab=d3}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l104 lab=fb3}
C {devices/lab_pin.sym} 1120 2150 0 0 {name=l105 lab=VSS}
T {dump switch} 1150 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2300 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l107 lab=fb3}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l108 lab=F3}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l109 lab=VDD}
T {bit inverter} 1150 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2450 0 0 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2420 0 0 {name=l110 lab=fb3}
C {devices/lab_pin.sym} 1120 2480 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l112 lab=F3}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=l113 lab=VSS}
T {bit inverter} 1150 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MU4 L=2 W=16 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l114 lab=d4}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l116 lab=VBD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l117 lab=VSS}
T {2^4 units} 1650 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l118 lab=VSN}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l119 lab=d4}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l120 lab=F4}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l121 lab=VSS}
T {on switch} 1650 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l122 lab=vdmp}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l123 lab=d4}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l124 lab=fb4}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l125 lab=VSS}
T {dump switch} 1650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l127 lab=fb4}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l128 lab=F4}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l129 lab=VDD}
T {bit inverter} 1650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l130 lab=fb4}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l132 lab=F4}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l133 lab=VSS}
T {bit inverter} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MU5 L=2 W=16 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l134 lab=d5}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l136 lab=VBD}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l137 lab=VSS}
T {2^5 units} 1650 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l138 lab=VSN}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l139 lab=d5}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l140 lab=F5}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l141 lab=VSS}
T {on switch} 1650 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=MQ5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l142 lab=vdmp}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l143 lab=d5}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l144 lab=fb5}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l145 lab=VSS}
T {dump switch} 1650 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l147 lab=fb5}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l148 lab=F5}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l149 lab=VDD}
T {bit inverter} 1650 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=MJ5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l150 lab=fb5}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l152 lab=F5}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l153 lab=VSS}
T {bit inverter} 1650 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MU6 L=2 W=16 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l154 lab=d6}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l156 lab=VBD}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l157 lab=VSS}
T {2^6 units} 1650 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l158 lab=VSN}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l159 lab=d6}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l160 lab=F6}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l161 lab=VSS}
T {on switch} 1650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MQ6 L=0.15 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l162 lab=vdmp}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l163 lab=d6}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l164 lab=fb6}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l165 lab=VSS}
T {dump switch} 1650 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1550 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1520 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1620 1580 0 0 {name=l167 lab=fb6}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l168 lab=F6}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l169 lab=VDD}
T {bit inverter} 1650 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MJ6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l170 lab=fb6}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l172 lab=F6}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l173 lab=VSS}
T {bit inverter} 1650 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1850 0 0 {name=MU7 L=2 W=16 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1820 0 0 {name=l174 lab=d7}
C {devices/lab_pin.sym} 1620 1880 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1580 1850 0 0 {name=l176 lab=VBD}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l177 lab=VSS}
T {2^7 units} 1650 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MS7 L=0.15 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l178 lab=VSN}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l179 lab=d7}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l180 lab=F7}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l181 lab=VSS}
T {on switch} 1650 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2150 0 0 {name=MQ7 L=0.15 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l182 lab=vdmp}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l183 lab=d7}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l184 lab=fb7}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l185 lab=VSS}
T {dump switch} 1650 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1620 2330 0 0 {name=l187 lab=fb7}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l188 lab=F7}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l189 lab=VDD}
T {bit inverter} 1650 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2450 0 0 {name=MJ7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2420 0 0 {name=l190 lab=fb7}
C {devices/lab_pin.sym} 1620 2480 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1580 2450 0 0 {name=l192 lab=F7}
C {devices/lab_pin.sym} 1620 2450 0 0 {name=l193 lab=VSS}
T {bit inverter} 1650 2440 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 -400 0 0 {name=C1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 -410 0 0 {name=l194 lab=VBD}
T {VBD route across the array, 200 um: 20 fF} 2630 -410 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 -250 0 0 {name=C2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 -260 0 0 {name=l195 lab=vdmp}
T {vdmp route, 200 um: 20 fF} 2630 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VSN}
C {devices/ipin.sym} -900 -380 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -900 -360 0 0 {name=p3 lab=F0}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=F1}
C {devices/ipin.sym} -900 -320 0 0 {name=p5 lab=F2}
C {devices/ipin.sym} -900 -300 0 0 {name=p6 lab=F3}
C {devices/ipin.sym} -900 -280 0 0 {name=p7 lab=F4}
C {devices/ipin.sym} -900 -260 0 0 {name=p8 lab=F5}
C {devices/ipin.sym} -900 -240 0 0 {name=p9 lab=F6}
C {devices/ipin.sym} -900 -220 0 0 {name=p10 lab=F7}
C {devices/iopin.sym} -900 -200 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -900 -180 0 0 {name=p12 lab=VSS}
