v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=REFIN}
C {devices/opin.sym} -400 -570 0 0 {name=p2 lab=FREF_P}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=CLK_REF}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
T {ref_buf: REFIN -> 4 stages (inv L=1, inv, nand3, inv) -> FREF_P (6 ns pulse) and CLK_REF (same rise).} -400 -800 0 0 0.3 0.3 {}
T {FREF_P falls when the kit-RC delayed copy of the reference (X, via R1 and C1) trips the detector MD1 (n-strong, with feedback MFB).} -400 -760 0 0 0.3 0.3 {}
T {EN low: both NAND3 outputs high, FREF_P and CLK_REF low.} -400 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1P L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=REFIN}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {M1P W=10 L=1 nf=2: L>=1 for flicker; 5x the n width for a mid-rail threshold} 50 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1N L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=REFIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {M1N W=2 L=1: L>=1 for flicker; 240 uA gives ~130 ps edges into ~17 fF} 50 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M2P L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 lab=VDD}
T {M2P W=2.5 L=0.15: 2.6x n for equal edges} 650 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {M2N W=1 L=0.15: drives both NAND3 inputs (~10 fF) in ~40 ps} 650 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M3PA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l17 lab=ndF}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l20 lab=VDD}
T {M3PA W=1 L=0.15: pull-up of NAND3; only the FREF_P fall uses its edge} 1250 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M3PX L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l21 lab=ndF}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l22 lab=Xn}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l24 lab=VDD}
T {M3PX W=1 L=0.15: ends the pulse} 1550 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M3PE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l25 lab=ndF}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l28 lab=VDD}
T {M3PE W=1 L=0.15: enable} 1850 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M3NA L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l29 lab=ndF}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l31 lab=sF1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
T {M3NA W=1.5 L=0.15: 3-high stack at 1.5 um: ~60 ps fall into INV4F} 1250 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3NX L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l33 lab=sF1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=Xn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=sF2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l36 lab=VSS}
T {M3NX W=1.5 L=0.15: matched to M3NA} 1250 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M3NE L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l37 lab=sF2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l40 lab=VSS}
T {M3NE W=1.5 L=0.15: matched to M3NA} 1250 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M4FP L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l41 lab=FREF_P}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l42 lab=ndF}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l44 lab=VDD}
T {M4FP W=2.5 L=0.15: ~60 ps rise into inv_2 + 10 fF} 2250 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M4FN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=FREF_P}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=ndF}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSS}
T {M4FN W=1 L=0.15: 2.5x below p for equal edges} 2250 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M5PA L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l49 lab=ndC}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l50 lab=A}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l52 lab=VDD}
T {M5PA W=1.5 L=0.15: 1.5x the FREF NAND3 for 1.5x the load} 1250 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M5PT L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l53 lab=ndC}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l56 lab=VDD}
T {M5PT W=1.5 L=0.15: tied off: keeps the pull-up load equal to the FREF NAND3} 1550 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M5PE L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l57 lab=ndC}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l60 lab=VDD}
T {M5PE W=1.5 L=0.15: enable} 1850 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M5NA L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l61 lab=ndC}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l62 lab=A}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l63 lab=sC1}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l64 lab=VSS}
T {M5NA W=2.25 L=0.15: 1.5x M3NA} 1250 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M5NT L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l65 lab=sC1}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l67 lab=sC2}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l68 lab=VSS}
T {M5NT W=2.25 L=0.15: tied on: matches the Xn device of the FREF stack} 1250 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M5NE L=0.15 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l69 lab=sC2}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l72 lab=VSS}
T {M5NE W=2.25 L=0.15: 1.5x M3NE} 1250 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M6CP L=0.15 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l73 lab=CLK_REF}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l74 lab=ndC}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l76 lab=VDD}
T {M6CP W=3.75 L=0.15: 1.5x M4FP: same rise as FREF_P into clkbuf_4 + 20 fF} 2250 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=M6CN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l77 lab=CLK_REF}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l78 lab=ndC}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l80 lab=VSS}
T {M6CN W=1.5 L=0.15: 1.5x M4FN} 2250 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=rt}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=n1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=VDD}
T {MRP W=2 L=0.15: on-resistance ~2 k, 5 % of R1; off during the reset, so MFB never fights MRN} 50 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MFB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l85 lab=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l86 lab=xd1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l87 lab=rt}
C {devices/lab_pin.sym} 320 600 0 0 {name=l88 lab=VDD}
T {MFB W=1 L=0.15: positive feedback: once the detector trips it shorts R1, so X snaps past the threshold whatever the detector gain} 350 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=R1 L=43 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l89 lab=rt}
C {devices/lab_pin.sym} 300 930 0 0 {name=l90 lab=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l91 lab=VSS}
T {R1 res_high_po_0p35 L=43: ~320 ohm/sq: ~39 kohm; with C1 sets the 6 ns pulse. high_po, not xhigh_po: tc -4e-4/K against -1.5e-3/K keeps ss cold under 8.5 ns} 350 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l92 lab=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l93 lab=n1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l95 lab=VSS}
T {MRN W=1 L=0.15: resets C1 in ~0.3 ns, so every pulse starts from 0 V at any duty} 50 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l96 lab=X}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l97 lab=VSS}
T {C1 MIM 10x10: ~208 fF: dwarfs the detector gate (~6 fF); C*V^2*f = 34 uW} 350 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MD1P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l98 lab=xd1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l99 lab=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l101 lab=VDD}
T {MD1P W=0.42 L=2: weak: the detector trips near the n threshold} 650 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MD1N L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l102 lab=xd1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l103 lab=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l105 lab=VSS}
T {MD1N W=2 L=0.5: strong: trips near Vthn, which falls when hot and so offsets the slow corner RC} 650 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l106 lab=xd2}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l107 lab=xd1}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l109 lab=VDD}
T {MD2P W=1 L=0.15: sharpens the detector edge} 650 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MD2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l110 lab=xd2}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l111 lab=xd1}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l113 lab=VSS}
T {MD2N W=0.42 L=0.15: minimum} 650 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MD3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l114 lab=Xn}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l115 lab=xd2}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l117 lab=VDD}
T {MD3P W=1 L=0.15: drives the two Xn gates of the FREF NAND3} 950 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MD3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l118 lab=Xn}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l119 lab=xd2}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l121 lab=VSS}
T {MD3N W=0.42 L=0.15: minimum} 950 1475 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -600 0 0 {name=CW1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2800 -610 0 0 {name=l122 lab=n1}
T {CW1 2 fF on n1: 20 um of m1 to stage 2 and the RC driver} 2830 -610 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -500 0 0 {name=CW2 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2800 -510 0 0 {name=l123 lab=A}
T {CW2 3 fF on A: 30 um of m1 to both NAND3} 2830 -510 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -400 0 0 {name=CW3 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2800 -410 0 0 {name=l124 lab=ndF}
T {CW3 1 fF on ndF: short} 2830 -410 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -300 0 0 {name=CW4 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2800 -310 0 0 {name=l125 lab=ndC}
T {CW4 1 fF on ndC: short} 2830 -310 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -200 0 0 {name=CW5 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2800 -210 0 0 {name=l126 lab=X}
T {CW5 2 fF on X: R1 to C1 and the detector} 2830 -210 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -100 0 0 {name=CW6 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2800 -110 0 0 {name=l127 lab=Xn}
T {CW6 1 fF on Xn: short} 2830 -110 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 0 0 0 {name=CW7 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 2800 -10 0 0 {name=l128 lab=xd1}
T {CW7 0.5 fF on xd1: short} 2830 -10 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 100 0 0 {name=CW8 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 2800 90 0 0 {name=l129 lab=xd2}
T {CW8 0.5 fF on xd2: short} 2830 90 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 200 0 0 {name=CW9 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2800 190 0 0 {name=l130 lab=FREF_P}
T {CW9 1 fF on FREF_P: inside the cell; the route to the DTC is the bench's} 2830 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 300 0 0 {name=CW10 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2800 290 0 0 {name=l131 lab=CLK_REF}
T {CW10 1 fF on CLK_REF: inside the cell; the route to the logic is the bench's} 2830 290 0 0 0.2 0.2 {}
