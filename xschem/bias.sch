v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier on a kit poly resistor (constant gm), start-up, 47 kHz (tt) RC filters on VBN and VBP, EN high = on} -400 -560 0 0 0.2 0.2 {}
T {core: I = 2/(beta1 R^2) (1 - 1/sqrt(K))^2 with K = 4, about 6 uA a branch; four branches and the start-up pull-up: 26 uA, 0.05 mW at tt (bias_tb)} -400 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 lab=vn}
C {devices/lab_pin.sym} -280 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -320 0 0 0 {name=l3 lab=vn}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
T {W/L=20/20: 400 um^2 reference device (flicker, R8); diode of the multiplier} -250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M2 L=20 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} -280 230 0 0 {name=l6 lab=vr}
C {devices/lab_pin.sym} -320 200 0 0 {name=l7 lab=vn}
C {devices/lab_pin.sym} -280 200 0 0 {name=l8 lab=VSS}
T {K=4 copies of M1: sets I with R1; 1600 um^2} -250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 380 0 0 {name=R1 L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 350 0 0 {name=l9 lab=vr}
C {devices/lab_pin.sym} -300 410 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -320 380 0 0 {name=l11 lab=VSS}
T {L=15: 14 k; about 6 uA a branch with K=4 (long-L beta1 is higher than 270 uA/V^2)} -250 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M3 L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l13 lab=vn}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l15 lab=VDD}
T {W/L=40/10: 400 um^2 PMOS mirror, gain 1 into M1} -250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M4 L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l18 lab=vp}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l19 lab=VDD}
T {diode of the PMOS mirror, 400 um^2} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l21 lab=vs}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l23 lab=VDD}
T {weak pull-up of the sense node vs (0.42/4, a geometry every corner runs), on while EN is high} 550 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l24 lab=vs}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l26 lab=vn}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l27 lab=VSS}
T {sense: once vn is up (running) it pulls vs low and the start-up lets go} 550 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l28 lab=vp}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l30 lab=vs}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l31 lab=VSS}
T {start-up: pulls the PMOS gate vp low while vn is at zero current} 550 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=ME1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 520 130 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 480 100 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 520 100 0 0 {name=l35 lab=VDD}
T {EN inverter: enb drives the off switches} 550 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 520 230 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l39 lab=VSS}
T {EN inverter} 550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 0 {name=l40 lab=vn}
C {devices/lab_pin.sym} 520 380 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 480 350 0 0 {name=l42 lab=enb}
C {devices/lab_pin.sym} 520 350 0 0 {name=l43 lab=VSS}
T {EN low: holds the core at zero current (vn to VSS)} 550 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=ME4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 520 530 0 0 {name=l45 lab=vp}
C {devices/lab_pin.sym} 480 500 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 520 500 0 0 {name=l47 lab=VDD}
T {EN low: vp to VDD, every PMOS mirror off} 550 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=ME5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l51 lab=VSS}
T {EN low: VBN to VSS (DCO starving devices off)} 1350 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=ME6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l53 lab=VBP}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l55 lab=VDD}
T {EN low: VBP to VDD} 1350 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M5 L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l57 lab=vbnu}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l58 lab=vp}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l59 lab=VDD}
T {copy of M4: the branch current into the VBN diode} 1350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M6 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l60 lab=vbnu}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l62 lab=vbnu}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l63 lab=VSS}
T {VBN diode: one unit (2/1) of the DCO's starving array; VBN 0.73 V at tt (strong inversion)} 1350 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M7 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l64 lab=vbpu}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l66 lab=vbnu}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l67 lab=VSS}
T {copy of M6: the branch current into the VBP diode} 1350 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 50 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l69 lab=vbpu}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l70 lab=vbpu}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l71 lab=VDD}
T {VBP diode at the header's L=0.5; the DCO header is 240 of it wide} 1350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 -300 0 0 {name=RN L=84 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l72 lab=vbnu}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l73 lab=VBN}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l74 lab=VSS}
T {L=84: 480 k; with CN and 2 pF of DCO starving gates: 3.4 us, 47 kHz at tt; slow (R, C high) 0.1 % within 41 us} 2050 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -100 0 0 {name=CN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=l75 lab=VBN}
C {devices/lab_pin.sym} 2000 -70 0 0 {name=l76 lab=VSS}
T {50x50: 5 pF MIM filter capacitor to VSS} 2050 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 100 0 0 {name=RP L=84 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l77 lab=vbpu}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l78 lab=VBP}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l79 lab=VSS}
T {L=84: 480 k; with CP and 2 pF of DCO header gate: 3.4 us, 47 kHz at tt} 2050 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l80 lab=VBP}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l81 lab=VDD}
T {50x50: 5 pF MIM to VDD, so VBP follows the PMOS sources} 2050 290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 500 0 0 {name=C1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l82 lab=VBN}
T {VBN route to the DCO, about 200 um: 20 fF} 2030 490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 600 0 0 {name=C2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2000 590 0 0 {name=l83 lab=VBP}
T {VBP route to the DCO, about 200 um: 20 fF} 2030 590 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -600 0 0 0 {name=C3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -600 -10 0 0 {name=l84 lab=vn}
T {core nets, 50 um each: 5 fF} -570 -10 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -600 100 0 0 {name=C4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -600 90 0 0 {name=l85 lab=vp}
T {} -570 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -900 -380 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -900 -360 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -900 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -900 -320 0 0 {name=p5 lab=VSS}
