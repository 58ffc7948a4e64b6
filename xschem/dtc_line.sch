v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_line: 64-tap coarse delay line of the DTC (FREF_P in, taps and isolated inverted taps out)} -400 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 20 0 0 {name=p2 lab=T[64:0]}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=VSS}
T {65 buffers in a row: T[i] = buffer i (input T[i-1], T[-1] = IN). Taps T[63:0] go to dtc_mux, where each} -400 -140 0 0 0.2 0.2 {}
T {has its own isolation inverter (the tree state never loads the line). Buffer 64 is the terminating load} -400 -120 0 0 0.2 0.2 {}
T {of tap 63; its output T[64] (the last tap) times the code latch. Every used tap: identical load.} -400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1[64:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=M[64:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=T[63:0],IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=0.84 L=0.15: with MP1, MN2, MP2 sets the tap delay to ~70 ps tt (a 17 ps fine step) and >= 47 ps at fast} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1[64:0] L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=M[64:0]}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=T[63:0],IN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
T {W=1.68: 2x the n width, balanced edges so the 6 ns pulse keeps its width down the line} 120 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN2[64:0] L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=T[64:0]}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=M[64:0]}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=VSS}
T {W=0.84: drives next buffer + isolation inverter + 2 fF wire; wider than the wire so the wire estimate matters little} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MP2[64:0] L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 lab=T[64:0]}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=M[64:0]}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=VDD}
T {W=1.68: pulls the tap up on FREF_P's rising edge, the edge that counts} 120 350 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 480 0 0 {name=CT[64:0] gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l17 lab=T[64:0]}
T {2 fF: tap wire, ~10 um of met1/met2 at 0.2 fF/um from buffer to isolation inverter} 120 470 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 600 0 0 {name=CM[64:0] gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 0 590 0 0 {name=l18 lab=M[64:0]}
T {0.5 fF: buffer-internal wire} 120 590 0 0 0.2 0.2 {}
