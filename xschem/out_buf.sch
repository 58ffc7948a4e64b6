v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CKV}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -540 0 0 {name=p3 lab=CLKOUT}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
T {out_buf: CKV -> nand2 (EN) -> three inverters tapered ~x3 -> CLKOUT into 0.5 pF + 0.1 pF; CLKOUT = CKV and EN.} -400 -800 0 0 0.3 0.3 {}
T {p/n near the kit's mobility ratio (2.2 to 2.75, trimmed in out_buf_tb), so rise and fall delays match within 13 ps and the duty stays within 1.2 % of the input's.} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1PA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=CKV}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {M1PA W=1 L=0.15: CKV sees ~3 fF, about one small inverter} 50 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1PE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=VDD}
T {M1PE W=1 L=0.15: enable} 350 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1NA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=CKV}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=s1}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {M1NA W=0.84 L=0.15: 2-high stack at 2x0.42: fall matches the 1 um p rise} 50 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1NE L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {M1NE W=0.84 L=0.15: EN low: n1 high, CLKOUT low} 50 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M2P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l20 lab=VDD}
T {M2P W=3 L=0.15: x3 of the nand} 750 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2N L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
T {M2N W=1.2 L=0.15: p/n 2.5} 750 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M3P L=0.15 W=11 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l28 lab=VDD}
T {M3P W=11 L=0.15 nf=2: x3.3; p/n 2.75 speeds the n3 rise (CLKOUT fall path)} 1350 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M3N L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l30 lab=n2}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l32 lab=VSS}
T {M3N W=4 L=0.15 nf=2: p/n 2.5} 1350 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M4P L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l33 lab=CLKOUT}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l34 lab=n3}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l36 lab=VDD}
T {M4P W=30 L=0.15 nf=6: ~5.5 mA into 0.6 pF (264 ps 10-90 at tt in out_buf_tb); fanout ~8 keeps the chain's own charge small (2.6 mW budget)} 1950 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M4N L=0.15 W=13.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l37 lab=CLKOUT}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l38 lab=n3}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l40 lab=VSS}
T {M4N W=13.5 L=0.15 nf=5: p/n 2.2: at 2.5 the falling path was 6 to 18 ps slower} 1950 -25 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -600 0 0 {name=CW1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2500 -610 0 0 {name=l41 lab=n1}
T {CW1 1 fF on n1: short} 2530 -610 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -500 0 0 {name=CW2 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2500 -510 0 0 {name=l42 lab=n2}
T {CW2 2 fF on n2: 20 um of m1} 2530 -510 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -400 0 0 {name=CW3 gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 2500 -410 0 0 {name=l43 lab=n3}
T {CW3 4 fF on n3: 40 um of m1 across the wide stage} 2530 -410 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -300 0 0 {name=CW4 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2500 -310 0 0 {name=l44 lab=CLKOUT}
T {CW4 2 fF on CLKOUT: inside the cell; the tree's 0.1 pF wire is the bench's} 2530 -310 0 0 0.2 0.2 {}
