v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier on a kit n+ diffusion resistor (constant gm), a start-up that lets go, VBN and VBP on 0.4 to 1.3 kHz RCs (res_xhigh_po, MIM over MOS) bypassed while BYP is high; EN high = on} -400 -620 0 0 0.2 0.2 {}
T {core: I = 2/(beta1 R^2) (1 - 1/sqrt(K))^2 with K = 4, about 6.2 uA a branch at tt; VBN diode 62 uA, VBP diode 6.2 uA, start-up sense 2.8 uA: 83 uA, 0.15 mW at tt} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l1 lab=vn}
C {devices/lab_pin.sym} -280 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -320 0 0 0 {name=l3 lab=vn}
C {devices/lab_pin.sym} -280 0 0 0 {name=l4 lab=VSS}
T {W/L=20/20: 400 um^2 reference device (flicker); diode of the multiplier} -250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M2 L=20 W=20 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} -280 230 0 0 {name=l6 lab=vr}
C {devices/lab_pin.sym} -320 200 0 0 {name=l7 lab=vn}
C {devices/lab_pin.sym} -280 200 0 0 {name=l8 lab=VSS}
T {K=4 copies of M1: sets I with R1; 1600 um^2} -250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} -300 380 0 0 {name=R1 W=1 L=130 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 350 0 0 {name=l9 lab=vr}
C {devices/lab_pin.sym} -300 410 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -320 380 0 0 {name=l11 lab=VSS}
T {W/L = 1/130 n+ diffusion, about 16 k: 6.2 uA a branch with K=4 at tt; its +0.14 %/K offsets most of the mobility's fall (the core current moves 1.26x from -40 to 125 C at tt, 1.71 V, 1.61x on high_po), and its sheet moves +-10 % over the corners (+-14 % on high_po)} -250 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M3 L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l12 lab=vn}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l15 lab=VDD}
T {W/L=40/10: 400 um^2 PMOS mirror, gain 1 into M1} -250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M4 L=10 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l16 lab=vp}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l18 lab=vp}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l19 lab=VDD}
T {diode of the PMOS mirror, 400 um^2} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l20 lab=vs}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l23 lab=VDD}
T {weak pull-up of the sense node vs (0.42/4 runs at every corner): 2.8 uA at tt, 4.0 uA at most (fast, -40 C, 1.89 V)} 550 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MS1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l24 lab=vs}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l26 lab=vn}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l27 lab=VSS}
T {sense, 20/2: 10 x M1's W/L at M1's gate, against MS2's 2.1 to 4.0 uA, so vs sits at 4 to 8 mV once the core runs (tt, ss and ff, -40 and 125 C, 1.71 and 1.89 V)} 550 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l28 lab=vp}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l30 lab=vs}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l31 lab=VSS}
T {start-up: pulls vp low while vn is at zero current; 0.42/4 leaks under 1e-6 of the core at vs = 8 mV, 125 C} 550 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=ME1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} 520 70 0 0 {name=l33 lab=VDD}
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
C {devices/lab_pin.sym} 520 530 0 0 {name=l44 lab=vp}
C {devices/lab_pin.sym} 520 470 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 480 500 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 520 500 0 0 {name=l47 lab=VDD}
T {EN low: vp to VDD, every PMOS mirror off} 550 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=ME5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l48 lab=VBN}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l51 lab=VSS}
T {EN low: VBN to VSS (DCO starving array off); 1/4 leaks about 15 pA at 125 C (2/0.5 leaked 40 pA, 0.01 % of VBN across RN)} 1350 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=ME6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l55 lab=VDD}
T {EN low: VBP to VDD (DCO header off); 1/4 for a low leak through RP} 1350 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=MB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 680 0 0 {name=l56 lab=bypb}
C {devices/lab_pin.sym} 520 620 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 480 650 0 0 {name=l58 lab=BYP}
C {devices/lab_pin.sym} 520 650 0 0 {name=l59 lab=VDD}
T {BYP inverter: bypb drives the VBP bypass} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 0 {name=l60 lab=bypb}
C {devices/lab_pin.sym} 520 780 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 480 750 0 0 {name=l62 lab=BYP}
C {devices/lab_pin.sym} 520 750 0 0 {name=l63 lab=VSS}
T {BYP inverter} 550 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M5 L=10 W=40 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l64 lab=vbnu}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l66 lab=vp}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l67 lab=VDD}
T {10 copies of M4: 62 uA at tt into the VBN diode (the DCO's 12 uA a group), so that band 0 reaches 900 MHz at ss, -40 C; 4000 um^2} 1350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M6[4:0] L=4 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l68 lab=vbnu}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l69 lab=vsd[4:0]}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l70 lab=vbnu}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l71 lab=VSS}
T {VBN diode: 5 groups of 20 DCO starving units (1/4), 400 um^2} 1350 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -100 0 0 {name=RS[4:0] L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l72 lab=vsd[4:0]}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l74 lab=VSS}
T {L=11: one per group of 20, 11.9 k at tt, as the DCO array's strips (there on n+ diffusion); gm*Rs of a group 1.5 to 1.9 over the corners and supply and temperature ends} 1350 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=M7 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 20 0 0 {name=l75 lab=vbpu}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l77 lab=vn}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l78 lab=VSS}
T {copy of M1 (400 um^2): 6.2 uA into the VBP diode} 1350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M8 L=20 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l79 lab=vbpu}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l81 lab=vbpu}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l82 lab=VDD}
T {VBP diode 20/20 (400 um^2): VBP near 0.35 V, the DCO header in triode} 1350 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 -300 0 0 {name=RN L=270 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l83 lab=vbnu}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l84 lab=VBN}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l85 lab=VSS}
T {L=270: 2.0 M at tt; with CN, MCN and the DCO's 68 pF of gate: 0.54 kHz at tt, 0.43 to 0.65 kHz over the corners} 2050 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -150 0 0 {name=CN model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l87 lab=VSS}
T {100x100: 20 pF MIM to VSS, over MCN} 2050 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MCN L=10 W=10 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l91 lab=VSS}
T {MOS capacitor under CN: 80 x 10/10, 8000 um^2, 60 pF in inversion at VBN 0.82 to 0.89 V} 2050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MBN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l92 lab=VBN}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l93 lab=vbnu}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l94 lab=BYP}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l95 lab=VSS}
T {bypass of RN while BYP is high, with MBNP a transmission gate: under 1 k against 2 M; 4/0.15 moves VBN by about 10 uV (0.001 %) when it opens} 2050 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=MBNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l96 lab=VBN}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l97 lab=vbnu}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l98 lab=bypb}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l99 lab=VDD}
T {PMOS half of RN's bypass (on while VBN is high in the start)} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 350 0 0 {name=RP L=400 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l100 lab=vbpu}
C {devices/lab_pin.sym} 2000 380 0 0 {name=l101 lab=VBP}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l102 lab=VSS}
T {L=400: 3.0 M at tt; with CP, MCP and the DCO header's 5 pF: 1.0 kHz at tt, 1.3 kHz at fast} 2050 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CP model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l103 lab=VBP}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l104 lab=VDD}
T {100x100: 20 pF MIM to VDD, so VBP follows the PMOS sources} 2050 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=MCP L=10 W=10 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l107 lab=VBP}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l108 lab=VDD}
T {MOS capacitor under CP: 36 x 10/10 PMOS, 3600 um^2, about 26 pF (VSG 1.4 V); no more, so that M7's 5.8 uA slews VBP from VDD in about 13 us} 2050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MBP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l109 lab=VBP}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l110 lab=vbpu}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l111 lab=bypb}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l112 lab=VDD}
T {bypass of RP while BYP is high, with MBPN a transmission gate (VBP falls from VDD to 0.35 V in the start)} 2050 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MBPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l113 lab=VBP}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l114 lab=vbpu}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l115 lab=BYP}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l116 lab=VSS}
T {NMOS half of RP's bypass: on at VBP near 0.35 V} 2250 790 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 950 0 0 {name=C1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2000 940 0 0 {name=l117 lab=VBN}
T {VBN route to the DCO, about 200 um: 20 fF} 2030 940 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2000 1050 0 0 {name=C2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l118 lab=VBP}
T {VBP route to the DCO, about 200 um: 20 fF} 2030 1040 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -600 0 0 0 {name=C3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -600 -10 0 0 {name=l119 lab=vn}
T {core nets, 50 um each: 5 fF} -570 -10 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -600 100 0 0 {name=C4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -600 90 0 0 {name=l120 lab=vp}
T {} -570 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -900 -380 0 0 {name=p2 lab=BYP}
C {devices/opin.sym} -900 -360 0 0 {name=p3 lab=VBN}
C {devices/opin.sym} -900 -340 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -900 -320 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -300 0 0 {name=p6 lab=VSS}
