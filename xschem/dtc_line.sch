v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtc_line: 64-tap coarse delay line of the DTC, gated in four segments of 16 beyond the selected taps} -400 -200 0 0 0.3 0.3 {}
T {Wire loads: none here. Their estimates are in spice/dtc_wires.spice, which the benches include beside the DTC (LVS reads only this cell).} -400 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=EN[3:1]}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=LAST}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=T[63:0]}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
T {65 stages in a row: T[i] = stage i (input T[i-1], T[-1] = IN), two inverters each. Stage 64 is the terminating} -400 -160 0 0 0.2 0.2 {}
T {load of tap 63. Stages 16, 32 and 48 start segments 1 to 3 with a NAND2 on EN[s] (from the latched code: EN[s] = 1 when} -400 -140 0 0 0.2 0.2 {}
T {j >= 16s - 4), so FREF_P's edges stop at the end of the segment that holds taps j+1..j+4 and the rest stays quiet;} -400 -120 0 0 0.2 0.2 {}
T {every tap up to j+4 then sees the same loads whatever the code. LAST = OR of the segment ends: it falls with the} -400 -100 0 0 0.2 0.2 {}
T {last enabled tap, when the line is quiet (the code latch opens then). Taps T[63:0] go to dtc_mux.} -400 -80 0 0 0.2 0.2 {}
T {---- first inverter of stages 0..15, 17..31, 33..47, 49..64 ----} -400 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1[61:0] L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=M[64:49],M[47:33],M[31:17],M[15:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=T[63:48],T[46:32],T[30:16],T[14:0],IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=1.68 L=0.15: 2x the first cut, so a stage's mismatch is ~0.9 ps rms at slow (budget 1.5); with MP1, MN2, MP2 a tap of ~99 ps at slow (step 24.7 ps) and ~79 ps at tt} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP1[61:0] L=0.15 W=3.36 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=M[64:49],M[47:33],M[31:17],M[15:0]}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=T[63:48],T[46:32],T[30:16],T[14:0],IN}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
T {W=3.36: 2x the n width, balanced edges so the 6 ns pulse keeps its width down the line} 120 110 0 0 0.2 0.2 {}
T {---- segment starts: stages 48, 32, 16 as NAND2 (tap, EN) ----} -400 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNG[2:0] L=0.15 W=2.52 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l9 lab=M[48],M[32],M[16]}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=T[47],T[31],T[15]}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=G[2:0]}
C {devices/lab_pin.sym} 20 240 0 0 {name=l12 lab=VSS}
T {W=2.52: tap input of the stack, beside the output; with MNE the stack pulls as one 1.68 device, and the tap sees 17 % more gate than at an inverter} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNE[2:0] L=0.15 W=5.04 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=G[2:0]}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=EN[3:1]}
C {devices/lab_pin.sym} 20 390 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
T {W=5.04: the segment's enable, static while the line runs; 2x MNG so the stack's drive is that of MN1} 120 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPG[2:0] L=0.15 W=3.36 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l17 lab=M[48],M[32],M[16]}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=T[47],T[31],T[15]}
C {devices/lab_pin.sym} 20 450 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 0 {name=l20 lab=VDD}
T {W=3.36: as MP1} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPE[2:0] L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l21 lab=M[48],M[32],M[16]}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=EN[3:1]}
C {devices/lab_pin.sym} 20 570 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l24 lab=VDD}
T {W=1.0: holds M high while the segment is off (no edge passes); small, as it only adds drain load while on} 120 590 0 0 0.2 0.2 {}
T {---- second inverter of every stage: the tap ----} -400 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN2[64:0] L=0.15 W=1.68 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l25 lab=T[64:0]}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=M[64:0]}
C {devices/lab_pin.sym} 20 750 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l28 lab=VSS}
T {W=1.68: drives the next stage, the tap's own inverter in dtc_mux (2.0/4.0) and 2 fF of wire} 120 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MP2[64:0] L=0.15 W=3.36 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l29 lab=T[64:0]}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=M[64:0]}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 840 0 0 {name=l32 lab=VDD}
T {W=3.36: pulls the tap up on FREF_P's rising edge, the edge that counts} 120 830 0 0 0.2 0.2 {}
T {---- line-quiet sense ----} -400 1170 0 0 0.2 0.2 {}
C {sky130_stdcells/or4_1.sym} 0 1200 0 0 {name=xlast VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1140 0 0 {name=l35 lab=S[3]}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l36 lab=S[2]}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l37 lab=S[1]}
C {devices/lab_pin.sym} -60 1260 0 0 {name=l38 lab=S[0]}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l39 lab=LAST}
T {kit or4_1 on the buffered segment ends S: the 6 ns pulse spans more than a segment, so LAST stays high} 120 1190 0 0 0.2 0.2 {}
T {from T15's rise to the fall of the last enabled segment's end, and falls once a cycle when the line is quiet} 120 1210 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 0 1320 0 0 {name=xsb[3:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1320 0 0 {name=l40 lab=T[64],T[47],T[31],T[15]}
C {devices/lab_pin.sym} 40 1320 0 0 {name=l41 lab=S[3:0]}
T {kit buf_2 beside each segment end (input 1.7 fF, about the or4's 1.4): it drives the ~115 um run to xlast, which} 120 1310 0 0 0.2 0.2 {}
T {loaded T[15] and T[47] with 8.6 and 10.3 fF where a tap has 2 (extracted first draw, doc/notes/dtc-segment-end-load.md)} 120 1330 0 0 0.2 0.2 {}
