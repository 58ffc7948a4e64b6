v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {snap: CKG = the first CKV rise after FREF_DLY is armed; START = FREF_DLY through a replica of the gated path; STB = the CKV fall after CKG; all flops are cleared by STB through a reset delay} -600 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=FREF_DLY}
C {devices/ipin.sym} -500 -280 0 0 {name=p2 lab=CKV}
C {devices/opin.sym} -500 -260 0 0 {name=p3 lab=CKG}
C {devices/opin.sym} -500 -240 0 0 {name=p4 lab=STB}
C {devices/opin.sym} -500 -220 0 0 {name=p5 lab=START}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p7 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xarm VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=ARM}
T {xarm: arming flop: ARM rises a clk-to-Q after FREF_DLY; the gate takes the first CKV rise after ARM is set up} -80 50 0 0 0.15 0.15 {}
C {sky130_stdcells/and3_1.sym} 500 0 0 0 {name=xgck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l5 sig_type=std_logic lab=CKV}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 440 40 0 0 {name=l7 sig_type=std_logic lab=CKQB}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=CK1}
T {xgck: opens CKV to the capture flop while FREF_DLY is high and until CKG rises (CKQB); a clipped first pulse meets D = ARM still low} 420 50 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 0 0 0 {name=xcap VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -20 0 0 {name=l9 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 910 0 0 0 {name=l10 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 910 20 0 0 {name=l11 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1090 -20 0 0 {name=l12 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} 1090 0 0 0 {name=l13 sig_type=std_logic lab=CKQB}
T {xcap: capture flop: CKQ rises a clk-to-Q after the chosen CKV rise} 920 50 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 1500 0 0 0 {name=xckg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=CKQ}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l15 sig_type=std_logic lab=CKG}
T {xckg: drives the TDC's CKG input; twin of xsto} 1420 50 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_1.sym} 2000 0 0 0 {name=xdly1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l16 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l17 sig_type=std_logic lab=ARM1}
T {xdly1: replica margin, first of three buffers} 1920 50 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_1.sym} 2500 0 0 0 {name=xdly2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l18 sig_type=std_logic lab=ARM1}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l19 sig_type=std_logic lab=ARM3}
T {xdly2: replica margin, second buffer (about 55 ps at tt)} 2420 50 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_1.sym} 0 300 0 0 {name=xdly3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l20 sig_type=std_logic lab=ARM3}
C {devices/lab_pin.sym} 40 300 0 0 {name=l21 sig_type=std_logic lab=ARM2}
T {xdly3: replica margin: the three buffers put the TDC centre about 250 ps past the arming boundary at tt, half the TDC window plus a guard at every corner} -80 350 0 0 0.15 0.15 {}
C {sky130_stdcells/and3_1.sym} 500 300 0 0 {name=xrgk VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 260 0 0 {name=l22 sig_type=std_logic lab=ARM2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l23 sig_type=std_logic lab=FREF_DLY}
C {devices/lab_pin.sym} 440 340 0 0 {name=l24 sig_type=std_logic lab=STQB}
C {devices/lab_pin.sym} 560 300 0 0 {name=l25 sig_type=std_logic lab=RK1}
T {xrgk: replica of xgck (same cell, same A input)} 420 350 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 300 0 0 {name=xrcap VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 280 0 0 {name=l26 sig_type=std_logic lab=RK1}
C {devices/lab_pin.sym} 910 300 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 910 320 0 0 {name=l28 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1090 280 0 0 {name=l29 sig_type=std_logic lab=STQ}
C {devices/lab_pin.sym} 1090 300 0 0 {name=l30 sig_type=std_logic lab=STQB}
T {xrcap: replica of xcap: START has the same clk-to-Q as CKG} 920 350 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 1500 300 0 0 {name=xsto VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l31 sig_type=std_logic lab=STQ}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l32 sig_type=std_logic lab=START}
T {xsto: drives the TDC's START input; twin of xckg} 1420 350 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2000 300 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l33 sig_type=std_logic lab=CKV}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l34 sig_type=std_logic lab=CKQB}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l35 sig_type=std_logic lab=SET}
T {xset: SET = CKG and not CKV: rises at the CKV fall after CKG (or at once if CKV is already low)} 1920 350 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 2500 300 0 0 {name=xstb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2410 280 0 0 {name=l36 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2410 300 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2410 320 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2590 280 0 0 {name=l39 sig_type=std_logic lab=STBQ}
T {xstb: strobe flop} 2420 350 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 0 600 0 0 {name=xstbo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 600 0 0 {name=l40 sig_type=std_logic lab=STBQ}
C {devices/lab_pin.sym} 40 600 0 0 {name=l41 sig_type=std_logic lab=STB}
T {xstbo: drives the retime strobe} -80 650 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 500 600 0 0 {name=xrd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 600 0 0 {name=l42 sig_type=std_logic lab=STBQ}
C {devices/lab_pin.sym} 540 600 0 0 {name=l43 sig_type=std_logic lab=RD}
T {xrd: reset delay: STB and CKG stay high for this delay, so each reset is a full pulse} 420 650 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1000 600 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 600 0 0 {name=l44 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l45 sig_type=std_logic lab=RSTB}
T {xrst: active-low reset of all four flops} 920 650 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1500 600 0 0 {name=xdum VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l47 sig_type=std_logic lab=STQB}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l48 sig_type=std_logic lab=DUMY}
T {xdum: dummy: loads STQB as xset loads CKQB} 1420 650 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2000 600 0 0 {name=C1 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2000 590 0 0 {name=l49 sig_type=std_logic lab=CKV}
T {C1: wire estimate 3 fF, CKV branch into the gate, about 20 um} 2020 630 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2500 600 0 0 {name=C2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2500 590 0 0 {name=l50 sig_type=std_logic lab=CK1}
T {C2: wire estimate 1 fF, gate to flop} 2520 630 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 900 0 0 {name=C3 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 0 890 0 0 {name=l51 sig_type=std_logic lab=RK1}
T {C3: wire estimate 1 fF, replica of C2} 20 930 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 500 900 0 0 {name=C4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 500 890 0 0 {name=l52 sig_type=std_logic lab=RSTB}
T {C4: wire estimate 3 fF, reset to four flops} 520 930 0 0 0.15 0.15 {}
