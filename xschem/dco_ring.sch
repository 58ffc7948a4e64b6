v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_ring: three current-starved inverters (PMOS at L = 0.2 um, NMOS at 0.3 um) on shared rails VDP (PMOS header) and VSN (degenerated NMOS starving array)} -400 -650 0 0 0.2 0.2 {}
T {the starving array is 250 groups like the bias VBN diode group (20 units of nfet 1/4 on one 11.9 k strip, here n+ diffusion, gm*Rs 1.6 to 1.8): 250 x 12 uA = 3.1 mA at tt sets f; band caps on N1..N3, fine DAC on VSN} -400 -620 0 0 0.2 0.2 {}
T {the degeneration halves df/dVBN and the array flicker reaching f; about 3.6x the first cut current and 6x its widths for L(1 MHz) (design review V13, V14)} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MP0 L=0.5 W=4 nf=2 mult=250 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l2 lab=vdp}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l4 lab=VDD}
T {header 1000 um at L = 0.5: VBP sits near 0.35 V (bias VBP diode 20/20), so it is a deep-triode switch (about 60 mV at 3.5 mA) whose resistance barely moves with VBP} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=MN0 L=4 W=1 nf=1 mult=5000 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l5 lab=VSN}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l6 lab=vsa}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l8 lab=VSS}
T {starving array: 5000 units of 1/4 (the bias VBN diode unit), 0.62 uA each at tt, 20000 um^2 of gate for flicker; drawn as 250 groups of 20 on their own resistors, one source net here (equal groups)} -250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} -300 -100 0 0 {name=RS0 W=250 L=99 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l9 lab=vsa}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l11 lab=VSS}
T {degeneration: one 1 x 99 um n+ diffusion strip (11.9 k at tt, as the bias's high_po strip) a group of 20 units; 250 strips drawn as one body of W = 250: its +0.14 %/K against the bias diode's high_po (+0.05 %/K) lowers the array's share of the bias current as it warms, about 10 % over -40 to 125 C; 140 mV at tt} -250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=0.2 W=32 nf=8 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l12 lab=vdp}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l15 lab=VDD}
T {6x 32/0.2: drives the bank; L = 0.2, not 2x Lmin, so that band 0 reaches 900 MHz at ss, -40 C, 1.71 V (the PMOS gate is 2/3 of the ring's)} 150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MN1 L=0.3 W=16 nf=4 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l16 lab=N2}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l17 lab=VSN}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l19 lab=VSS}
T {6x 16/0.3: half the PMOS width (mobility ratio); 2x Lmin, since the NMOS flicker sets the ring's L(1 MHz)} 150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP2 L=0.2 W=32 nf=8 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l20 lab=vdp}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l21 lab=N3}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l23 lab=VDD}
T {as MP1} 150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MN2 L=0.3 W=16 nf=4 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 20 0 0 {name=l24 lab=N3}
C {devices/lab_pin.sym} 120 80 0 0 {name=l25 lab=VSN}
C {devices/lab_pin.sym} 80 50 0 0 {name=l26 lab=N2}
C {devices/lab_pin.sym} 120 50 0 0 {name=l27 lab=VSS}
T {as MN1} 150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MP3 L=0.2 W=32 nf=8 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l28 lab=vdp}
C {devices/lab_pin.sym} 120 230 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 80 200 0 0 {name=l30 lab=N3}
C {devices/lab_pin.sym} 120 200 0 0 {name=l31 lab=VDD}
T {as MP1} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MN3 L=0.3 W=16 nf=4 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 0 {name=l32 lab=N1}
C {devices/lab_pin.sym} 120 380 0 0 {name=l33 lab=VSN}
C {devices/lab_pin.sym} 80 350 0 0 {name=l34 lab=N3}
C {devices/lab_pin.sym} 120 350 0 0 {name=l35 lab=VSS}
T {as MN1} 150 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l39 lab=VDD}
T {buffer 1: small, loads N1 with about 4 fF} 1550 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l40 lab=b1}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l42 lab=N1}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l43 lab=VSS}
T {buffer 1} 1550 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MB3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l45 lab=b2}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l47 lab=VDD}
T {buffer 2: taper of 3} 1550 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 0 {name=l48 lab=b2}
C {devices/lab_pin.sym} 1520 80 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 1520 50 0 0 {name=l51 lab=VSS}
T {buffer 2} 1550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MB5 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l53 lab=CKV}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=b2}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l55 lab=VDD}
T {buffer 3: 16/8 drives CKV loads of about 60 fF with 40 ps edges} 1550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MB6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l56 lab=CKV}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l58 lab=b2}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l59 lab=VSS}
T {buffer 3} 1550 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 -400 0 0 {name=C1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 -410 0 0 {name=l60 lab=N1}
T {ring node: 80 um of loop and 100 um to the 4x bank, 20 fF} 2630 -410 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 -250 0 0 {name=C2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 -260 0 0 {name=l61 lab=N2}
T {ring node: 80 um of loop and 100 um to the 4x bank, 20 fF} 2630 -260 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 -100 0 0 {name=C3 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 -110 0 0 {name=l62 lab=N3}
T {ring node: 80 um of loop and 100 um to the 4x bank, 20 fF} 2630 -110 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 50 0 0 {name=C4 gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 2600 40 0 0 {name=l63 lab=VSN}
T {VSN rail over the array, 300 um: 40 fF} 2630 40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 200 0 0 {name=C5 gnd=VSS value=40f m=1}
C {devices/lab_pin.sym} 2600 190 0 0 {name=l64 lab=vdp}
T {VDP rail, 300 um: 40 fF} 2630 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 350 0 0 {name=C6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2600 340 0 0 {name=l65 lab=b1}
T {buffer nets: 2 fF} 2630 340 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 500 0 0 {name=C7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2600 490 0 0 {name=l66 lab=b2}
T {buffer nets: 2 fF} 2630 490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 650 0 0 {name=C8 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 2600 640 0 0 {name=l67 lab=CKV}
T {CKV stub to its loads, 80 um: 10 fF (the loads are the bench)} 2630 640 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2600 800 0 0 {name=C9 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2600 790 0 0 {name=l68 lab=vsa}
T {array source net, 300 um: 20 fF} 2630 790 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=VBN}
C {devices/ipin.sym} -900 -380 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -900 -360 0 0 {name=p3 lab=N1}
C {devices/iopin.sym} -900 -340 0 0 {name=p4 lab=N2}
C {devices/iopin.sym} -900 -320 0 0 {name=p5 lab=N3}
C {devices/iopin.sym} -900 -300 0 0 {name=p6 lab=VSN}
C {devices/opin.sym} -900 -280 0 0 {name=p7 lab=CKV}
C {devices/iopin.sym} -900 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -900 -240 0 0 {name=p9 lab=VSS}
