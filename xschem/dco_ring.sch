v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_ring: three current-starved inverters at L = 0.3 um (2x Lmin) on shared rails VDP (PMOS header) and VSN (NMOS starving array)} -400 -600 0 0 0.2 0.2 {}
T {the starving current (110 x the bias's VBN diode current, about 0.7 mA at tt) sets f; VSN sits near 0.3 V at tt (0.2 V at slow): lightly starved; band caps on N1..N3, fine DAC on VSN} -400 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MP0 L=0.5 W=2 nf=1 mult=240 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l2 lab=vdp}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l4 lab=VDD}
T {header: 240 x the bias's VBP diode (2/0.5), over twice the current drawn, so it stays in triode (60 mV) and the NMOS side sets I} -250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MN0 L=1 W=2.0 nf=1 mult=110 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 0 {name=l5 lab=VSN}
C {devices/lab_pin.sym} -280 430 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -320 400 0 0 {name=l7 lab=VBN}
C {devices/lab_pin.sym} -280 400 0 0 {name=l8 lab=VSS}
T {starving array: 110 units of the bias's VBN diode (2/1), 110 I_u, strong inversion (VBN 0.73 V at tt) so VBN noise moves f little; 220 um^2 for flicker} -250 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1 L=0.3 W=32.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l9 lab=vdp}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l11 lab=N1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l12 lab=VDD}
T {32/0.3: drives 0.23 pF (band 0) to 0.6 pF (band 31) a node; with SW = 1 um bank switches the unstarved top at slow is 1.26 GHz} 150 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 L=0.3 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 120 130 0 0 {name=l14 lab=VSN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l15 lab=N1}
C {devices/lab_pin.sym} 120 100 0 0 {name=l16 lab=VSS}
T {16/0.3: half the PMOS width (mobility ratio)} 150 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP2 L=0.3 W=32.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l17 lab=vdp}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l18 lab=N3}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 L=0.3 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=N3}
C {devices/lab_pin.sym} 520 130 0 0 {name=l22 lab=VSN}
C {devices/lab_pin.sym} 480 100 0 0 {name=l23 lab=N2}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP3 L=0.3 W=32.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l25 lab=vdp}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l27 lab=N3}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN3 L=0.3 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 920 130 0 0 {name=l30 lab=VSN}
C {devices/lab_pin.sym} 880 100 0 0 {name=l31 lab=N3}
C {devices/lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l35 lab=N1}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l36 lab=VDD}
T {buffer 1: small, loads N1 with about 4 fF} 1550 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l37 lab=b1}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l39 lab=N1}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MB3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l43 lab=b1}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l44 lab=VDD}
T {buffer 2: taper of 3} 1950 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MB4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l45 lab=b2}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l47 lab=b1}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MB5 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l50 lab=CKV}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l51 lab=b2}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l52 lab=VDD}
T {buffer 3: 16/8 drives CKV loads of about 60 fF with 40 ps edges} 2350 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MB6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l53 lab=CKV}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l55 lab=b2}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l56 lab=VSS}
C {devices/parax_cap.sym} 100 400 0 0 {name=C1 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 100 390 0 0 {name=l57 lab=N1}
T {ring node: 40 um of loop and 60 um to the bank, 10 fF} 130 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 500 400 0 0 {name=C2 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 500 390 0 0 {name=l58 lab=N2}
T {ring node: 40 um of loop and 60 um to the bank, 10 fF} 530 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 400 0 0 {name=C3 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 900 390 0 0 {name=l59 lab=N3}
T {ring node: 40 um of loop and 60 um to the bank, 10 fF} 930 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1300 400 0 0 {name=C4 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1300 390 0 0 {name=l60 lab=VSN}
T {VSN rail, 150 um: 20 fF} 1330 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1300 500 0 0 {name=C5 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l61 lab=vdp}
T {VDP rail, 150 um: 20 fF} 1330 490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 400 0 0 {name=C6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1700 390 0 0 {name=l62 lab=b1}
T {buffer nets: 2 fF} 1730 390 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1700 500 0 0 {name=C7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l63 lab=b2}
T {} 1730 490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2300 400 0 0 {name=C8 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 2300 390 0 0 {name=l64 lab=CKV}
T {CKV stub to its loads, 80 um: 10 fF (the loads are the bench's)} 2330 390 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=VBN}
C {devices/ipin.sym} -900 -380 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -900 -360 0 0 {name=p3 lab=N1}
C {devices/iopin.sym} -900 -340 0 0 {name=p4 lab=N2}
C {devices/iopin.sym} -900 -320 0 0 {name=p5 lab=N3}
C {devices/iopin.sym} -900 -300 0 0 {name=p6 lab=VSN}
C {devices/opin.sym} -900 -280 0 0 {name=p7 lab=CKV}
C {devices/iopin.sym} -900 -260 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -900 -240 0 0 {name=p9 lab=VSS}
