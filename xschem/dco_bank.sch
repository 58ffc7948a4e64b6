v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_bank: 5-bit binary MIM bank on each ring node; bit k adds 2^k units of 2.3 x 2.3 um MIM (12.0 fF) through an NMOS switch} -400 -400 0 0 0.2 0.2 {}
T {band 0 to 31 spans 3.9x in f at tt (1078 to 278 MHz); steps 6.6 % at the top; B = 1 adds capacitance (higher band code = lower f)} -400 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=C00 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=s00}
T {2.3 x 2.3 um unit, x1} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=M00 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l3 lab=s00}
C {devices/lab_pin.sym} 0 90 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -40 60 0 0 {name=l5 lab=B0}
C {devices/lab_pin.sym} 0 60 0 0 {name=l6 lab=VSS}
T {1/0.15 a unit: 1.2 k with 12 fF, 14 ps on; about 1 fF off (the off caps set the top of the range)} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=C01 model=cap_mim_m3_1 W=2.3 L=2.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l7 lab=N1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l8 lab=s01}
T {2.3 x 2.3 um unit, x2} 250 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=M01 L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l9 lab=s01}
C {devices/lab_pin.sym} 200 90 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 160 60 0 0 {name=l11 lab=B1}
C {devices/lab_pin.sym} 200 60 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -60 0 0 {name=C02 model=cap_mim_m3_1 W=2.3 L=2.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 lab=s02}
T {2.3 x 2.3 um unit, x4} 450 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=M02 L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 30 0 0 {name=l15 lab=s02}
C {devices/lab_pin.sym} 400 90 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 360 60 0 0 {name=l17 lab=B2}
C {devices/lab_pin.sym} 400 60 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -60 0 0 {name=C03 model=cap_mim_m3_1 W=2.3 L=2.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l19 lab=N1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l20 lab=s03}
T {2.3 x 2.3 um unit, x8} 650 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=M03 L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 30 0 0 {name=l21 lab=s03}
C {devices/lab_pin.sym} 600 90 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 560 60 0 0 {name=l23 lab=B3}
C {devices/lab_pin.sym} 600 60 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -60 0 0 {name=C04 model=cap_mim_m3_1 W=2.3 L=2.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l25 lab=N1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l26 lab=s04}
T {2.3 x 2.3 um unit, x16} 850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=M04 L=0.15 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l27 lab=s04}
C {devices/lab_pin.sym} 800 90 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 760 60 0 0 {name=l29 lab=B4}
C {devices/lab_pin.sym} 800 60 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C10 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l31 lab=N2}
C {devices/lab_pin.sym} 0 270 0 0 {name=l32 lab=s10}
C {sky130_fd_pr/nfet_01v8.sym} -20 360 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 0 {name=l33 lab=s10}
C {devices/lab_pin.sym} 0 390 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -40 360 0 0 {name=l35 lab=B0}
C {devices/lab_pin.sym} 0 360 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=C11 model=cap_mim_m3_1 W=2.3 L=2.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 210 0 0 {name=l37 lab=N2}
C {devices/lab_pin.sym} 200 270 0 0 {name=l38 lab=s11}
C {sky130_fd_pr/nfet_01v8.sym} 180 360 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 330 0 0 {name=l39 lab=s11}
C {devices/lab_pin.sym} 200 390 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 160 360 0 0 {name=l41 lab=B1}
C {devices/lab_pin.sym} 200 360 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=C12 model=cap_mim_m3_1 W=2.3 L=2.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 210 0 0 {name=l43 lab=N2}
C {devices/lab_pin.sym} 400 270 0 0 {name=l44 lab=s12}
C {sky130_fd_pr/nfet_01v8.sym} 380 360 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 330 0 0 {name=l45 lab=s12}
C {devices/lab_pin.sym} 400 390 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 360 360 0 0 {name=l47 lab=B2}
C {devices/lab_pin.sym} 400 360 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=C13 model=cap_mim_m3_1 W=2.3 L=2.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 600 210 0 0 {name=l49 lab=N2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l50 lab=s13}
C {sky130_fd_pr/nfet_01v8.sym} 580 360 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 330 0 0 {name=l51 lab=s13}
C {devices/lab_pin.sym} 600 390 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 560 360 0 0 {name=l53 lab=B3}
C {devices/lab_pin.sym} 600 360 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 240 0 0 {name=C14 model=cap_mim_m3_1 W=2.3 L=2.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 0 {name=l55 lab=N2}
C {devices/lab_pin.sym} 800 270 0 0 {name=l56 lab=s14}
C {sky130_fd_pr/nfet_01v8.sym} 780 360 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 0 {name=l57 lab=s14}
C {devices/lab_pin.sym} 800 390 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 760 360 0 0 {name=l59 lab=B4}
C {devices/lab_pin.sym} 800 360 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 540 0 0 {name=C20 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 0 {name=l61 lab=N3}
C {devices/lab_pin.sym} 0 570 0 0 {name=l62 lab=s20}
C {sky130_fd_pr/nfet_01v8.sym} -20 660 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l63 lab=s20}
C {devices/lab_pin.sym} 0 690 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} -40 660 0 0 {name=l65 lab=B0}
C {devices/lab_pin.sym} 0 660 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=C21 model=cap_mim_m3_1 W=2.3 L=2.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 510 0 0 {name=l67 lab=N3}
C {devices/lab_pin.sym} 200 570 0 0 {name=l68 lab=s21}
C {sky130_fd_pr/nfet_01v8.sym} 180 660 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 630 0 0 {name=l69 lab=s21}
C {devices/lab_pin.sym} 200 690 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 160 660 0 0 {name=l71 lab=B1}
C {devices/lab_pin.sym} 200 660 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 540 0 0 {name=C22 model=cap_mim_m3_1 W=2.3 L=2.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 510 0 0 {name=l73 lab=N3}
C {devices/lab_pin.sym} 400 570 0 0 {name=l74 lab=s22}
C {sky130_fd_pr/nfet_01v8.sym} 380 660 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 630 0 0 {name=l75 lab=s22}
C {devices/lab_pin.sym} 400 690 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 360 660 0 0 {name=l77 lab=B2}
C {devices/lab_pin.sym} 400 660 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 540 0 0 {name=C23 model=cap_mim_m3_1 W=2.3 L=2.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 600 510 0 0 {name=l79 lab=N3}
C {devices/lab_pin.sym} 600 570 0 0 {name=l80 lab=s23}
C {sky130_fd_pr/nfet_01v8.sym} 580 660 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 0 {name=l81 lab=s23}
C {devices/lab_pin.sym} 600 690 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 560 660 0 0 {name=l83 lab=B3}
C {devices/lab_pin.sym} 600 660 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 540 0 0 {name=C24 model=cap_mim_m3_1 W=2.3 L=2.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 0 {name=l85 lab=N3}
C {devices/lab_pin.sym} 800 570 0 0 {name=l86 lab=s24}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 lab=s24}
C {devices/lab_pin.sym} 800 690 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 760 660 0 0 {name=l89 lab=B4}
C {devices/lab_pin.sym} 800 660 0 0 {name=l90 lab=VSS}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=N1}
C {devices/iopin.sym} -900 -280 0 0 {name=p2 lab=N2}
C {devices/iopin.sym} -900 -260 0 0 {name=p3 lab=N3}
C {devices/ipin.sym} -900 -240 0 0 {name=p4 lab=B0}
C {devices/ipin.sym} -900 -220 0 0 {name=p5 lab=B1}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=B2}
C {devices/ipin.sym} -900 -180 0 0 {name=p7 lab=B3}
C {devices/ipin.sym} -900 -160 0 0 {name=p8 lab=B4}
C {devices/iopin.sym} -900 -140 0 0 {name=p9 lab=VSS}
