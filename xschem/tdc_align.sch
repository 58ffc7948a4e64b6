v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_align: START into clean complementary edges SP/SN (two inverters against a pass gate and an inverter, a cross-coupled pair aligns them); CKG into the SAFF clock CKI through two inverters} -600 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=START}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=CKG}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=SP}
C {devices/opin.sym} -500 -240 0 0 {name=p4 lab=SN}
C {devices/opin.sym} -500 -220 0 0 {name=p5 lab=CKI}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M1: W=1: first inverter of the true path, input load about that of M5 and M6 (balanced START load)} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {M2: W=0.5: n side of the first inverter} 540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {M3: W=2: drives the first stage (4.5 um of gate) with a sharp edge} 1040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M4: W=1: n side of the SP driver} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M5: W=0.5: always-on pass gate, n half; stands for one inverter delay in the complement path} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {M6: W=1: always-on pass gate, p half} 2540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {M7: W=2: drives the complement into the first stage, twin of M3} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l29 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 520 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {M8: W=1: twin of M4} 540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l33 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 980 300 0 0 {name=l34 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {M9: W=0.5: cross pair, a quarter of the drivers: pulls SP and SN to cross together} 1040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l37 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {M10: W=0.42: cross pair n side} 1540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l41 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M11: W=0.5: cross pair, other inverter} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l46 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {M12: W=0.42: cross pair n side} 2540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=CKG}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {M13: W=1: first CKG inverter, same input load as the START path} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l53 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=CKG}
C {devices/lab_pin.sym} 520 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {M14: W=0.5: n side} 540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M15 L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l57 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {M15: W=4: drives 8 SAFF clocks (about 36 fF) and their wire with a sharp edge} 1040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l61 sig_type=std_logic lab=CKI}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {M16: W=2: n side of the clock driver (precharge edge)} 1540 640 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2000 600 0 0 {name=C1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2000 590 0 0 {name=l65 sig_type=std_logic lab=SP}
T {C1: wire estimate 1 fF, to the first stage} 2020 630 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2500 600 0 0 {name=C2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2500 590 0 0 {name=l66 sig_type=std_logic lab=SN}
T {C2: wire estimate 1 fF, to the first stage} 2520 630 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 900 0 0 {name=C3 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l67 sig_type=std_logic lab=CKI}
T {C3: wire estimate 10 fF, clock spine along 8 SAFFs, about 60 um of met1} 20 930 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 500 900 0 0 {name=C4 gnd=VSS value=0.5f m=1}
C {devices/lab_pin.sym} 500 890 0 0 {name=l68 sig_type=std_logic lab=N2}
T {C4: wire estimate 0.5 fF, pass gate to inverter} 520 930 0 0 0.15 0.15 {}
