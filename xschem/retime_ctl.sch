v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=STB}
C {devices/ipin.sym} 0 120 0 0 {name=p2 lab=D3}
C {devices/opin.sym} 0 140 0 0 {name=p3 lab=STBN}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=STBP}
C {devices/opin.sym} 0 180 0 0 {name=p5 lab=REF_LOST}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 220 0 0 {name=p7 lab=VSS}
T {retime_ctl: the shared part of retime (spice/retime.spice) around its seven retime_ff flops: the strobe
driver STB -> STBN -> STBP, and the REF_LOST watchdog (R14, a stopped reference): a ripple counter
clocked by count bit D3 (one rise every 16 CKV edges) and cleared by CLRB = nor(STBP, STBD), which
lasts the STB pulse plus a four-inverter delay (about 0.5 ns tt and 0.8 ns slow from the inverters'
sizes; not measured alone), longer than the kit flops' least reset pulse (0.48 ns at ss) whatever
the STB width. Its 16th D3 rise sets REF_LOST, 241 to 256 CKV edges after the last STB (16 more if a
D3 rise falls inside the clear); the next STB clears it. The watchdog runs at CKV/16 and slower, so
it is kit flip-flops with reset (dfrbp_1, dfrtp_1); only their inputs see the analog nets.} -300 780 0 0 0.25 0.25 {}
T {STB buffer: STB -> STBN -> STBP (two phases for seven flops; STBP also starts the watchdog clear)} 380 130 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPS1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=STB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 lab=STBN}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 lab=VDD}
T {W=2: drives 14 clock gates and the STBP driver (~22 fF)} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNS1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l5 lab=STBN}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 lab=STB}
C {devices/lab_pin.sym} 680 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 0 {name=l8 lab=VSS}
T {W=1: P/N 2} 620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPS2 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 0 {name=l10 lab=STBN}
C {devices/lab_pin.sym} 940 230 0 0 {name=l11 lab=STBP}
C {devices/lab_pin.sym} 940 200 0 0 {name=l12 lab=VDD}
T {W=2: drives 14 clock gates, the clear NOR and delay line (~22 fF)} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNS2 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 lab=STBP}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l14 lab=STBN}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l16 lab=VSS}
T {W=1: P/N 2} 1140 240 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1440 200 0 0 {name=CSN gnd=VSS value=6f m=1}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l17 lab=STBN}
T {STBN wire over 7 flops: ~40 um, 6 fF} 1400 230 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 200 0 0 {name=CSP gnd=VSS value=6f m=1}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l18 lab=STBP}
T {STBP wire over 7 flops: ~40 um, 6 fF} 1660 230 0 0 0.2 0.2 {}
T {Watchdog clear: STBP -> four long-channel inverters -> STBD; CLRB = nor(STBP, STBD), low from the STB rise to a delay after its fall} 380 290 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=MPD0 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 380 360 0 0 {name=l20 lab=STBP}
C {devices/lab_pin.sym} 420 390 0 0 {name=l21 lab=SD1}
C {devices/lab_pin.sym} 420 360 0 0 {name=l22 lab=VDD}
T {L=0.5: estimated 120 ps tt, 200 ps slow a stage; four make the stretch} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MND0 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 0 {name=l23 lab=SD1}
C {devices/lab_pin.sym} 640 360 0 0 {name=l24 lab=STBP}
C {devices/lab_pin.sym} 680 390 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 680 360 0 0 {name=l26 lab=VSS}
T {W=0.42 L=0.5: slow, small, one gate load} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 360 0 0 {name=MPD1 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 900 360 0 0 {name=l28 lab=SD1}
C {devices/lab_pin.sym} 940 390 0 0 {name=l29 lab=SD2}
C {devices/lab_pin.sym} 940 360 0 0 {name=l30 lab=VDD}
T {as MPD0} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=MND1 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l31 lab=SD2}
C {devices/lab_pin.sym} 1160 360 0 0 {name=l32 lab=SD1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1200 360 0 0 {name=l34 lab=VSS}
T {as MND0} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 360 0 0 {name=MPD2 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l36 lab=SD2}
C {devices/lab_pin.sym} 1460 390 0 0 {name=l37 lab=SD3}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l38 lab=VDD}
T {as MPD0} 1400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=MND2 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l39 lab=SD3}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l40 lab=SD2}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1720 360 0 0 {name=l42 lab=VSS}
T {as MND0} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 360 0 0 {name=MPD3 L=0.5 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1940 360 0 0 {name=l44 lab=SD3}
C {devices/lab_pin.sym} 1980 390 0 0 {name=l45 lab=STBD}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l46 lab=VDD}
T {as MPD0} 1920 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 360 0 0 {name=MND3 L=0.5 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 0 0 {name=l47 lab=STBD}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l48 lab=SD3}
C {devices/lab_pin.sym} 2240 390 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2240 360 0 0 {name=l50 lab=VSS}
T {as MND0} 2180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=MPR0 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 380 520 0 0 {name=l52 lab=STBP}
C {devices/lab_pin.sym} 420 550 0 0 {name=l53 lab=CLRB_p}
C {devices/lab_pin.sym} 420 520 0 0 {name=l54 lab=VDD}
T {W=2, 2-stack: NOR pull-up drives 5 kit reset pins + wire (~12 fF)} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 520 0 0 {name=MPR1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 490 0 0 {name=l55 lab=CLRB_p}
C {devices/lab_pin.sym} 640 520 0 0 {name=l56 lab=STBD}
C {devices/lab_pin.sym} 680 550 0 0 {name=l57 lab=CLRB}
C {devices/lab_pin.sym} 680 520 0 0 {name=l58 lab=VDD}
T {W=2: the NOR pull-up stack's lower half, as MPR0} 620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 520 0 0 {name=MNR0 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 490 0 0 {name=l59 lab=CLRB}
C {devices/lab_pin.sym} 900 520 0 0 {name=l60 lab=STBP}
C {devices/lab_pin.sym} 940 550 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 940 520 0 0 {name=l62 lab=VSS}
T {W=1: fast clear at the STB rise} 880 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 520 0 0 {name=MNR1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l63 lab=CLRB}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l64 lab=STBD}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l66 lab=VSS}
T {W=1: the NOR's second pull-down, as MNR0} 1140 560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1440 520 0 0 {name=CCL gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l67 lab=CLRB}
T {CLRB wire to the five watchdog flops: about 4 fF} 1400 550 0 0 0.2 0.2 {}
T {Watchdog: W0 toggles on each D3 rise; W1..W3 ripple on the fall of the stage before; the 16th D3 rise sets REF_LOST} 380 610 0 0 0.35 0.35 {}
C {sky130_stdcells/dfrbp_1.sym} 440 680 0 0 {name=XW0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 350 660 0 0 {name=l68 lab=D3}
C {devices/lab_pin.sym} 350 680 0 0 {name=l69 lab=WB0}
C {devices/lab_pin.sym} 350 700 0 0 {name=l70 lab=CLRB}
C {devices/lab_pin.sym} 530 660 0 0 {name=l71 lab=W0}
C {devices/lab_pin.sym} 530 680 0 0 {name=l72 lab=WB0}
T {toggle, clocked by D3 (CKV/16); cleared by CLRB} 380 720 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 700 680 0 0 {name=XW1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 660 0 0 {name=l73 lab=WB0}
C {devices/lab_pin.sym} 610 680 0 0 {name=l74 lab=WB1}
C {devices/lab_pin.sym} 610 700 0 0 {name=l75 lab=CLRB}
C {devices/lab_pin.sym} 790 660 0 0 {name=l76 lab=W1}
C {devices/lab_pin.sym} 790 680 0 0 {name=l77 lab=WB1}
T {toggle on the fall of W0} 640 720 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 960 680 0 0 {name=XW2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 870 660 0 0 {name=l78 lab=WB1}
C {devices/lab_pin.sym} 870 680 0 0 {name=l79 lab=WB2}
C {devices/lab_pin.sym} 870 700 0 0 {name=l80 lab=CLRB}
C {devices/lab_pin.sym} 1050 660 0 0 {name=l81 lab=W2}
C {devices/lab_pin.sym} 1050 680 0 0 {name=l82 lab=WB2}
T {toggle on the fall of W1} 900 720 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1220 680 0 0 {name=XW3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1130 660 0 0 {name=l83 lab=WB2}
C {devices/lab_pin.sym} 1130 680 0 0 {name=l84 lab=WB3}
C {devices/lab_pin.sym} 1130 700 0 0 {name=l85 lab=CLRB}
C {devices/lab_pin.sym} 1310 660 0 0 {name=l86 lab=W3}
C {devices/lab_pin.sym} 1310 680 0 0 {name=l87 lab=WB3}
T {toggle on the fall of W2} 1160 720 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1480 680 0 0 {name=XWL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1390 660 0 0 {name=l88 lab=WB3}
C {devices/lab_pin.sym} 1390 680 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1390 700 0 0 {name=l90 lab=CLRB}
C {devices/lab_pin.sym} 1570 660 0 0 {name=l91 lab=REF_LOST}
T {sets on the fall of W3 (16th D3 rise) and stays set: D tied high} 1420 720 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 680 0 0 {name=CRL gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l92 lab=REF_LOST}
T {REF_LOST wire to the logic input: about 3 fF} 1660 710 0 0 0.2 0.2 {}
