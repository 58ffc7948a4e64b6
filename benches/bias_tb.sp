* ================================================================================================================
* bias_tb: settling of the bias cell after EN rises, with its filter resistors bypassed during WAIT_BIAS
* ================================================================================================================
* EN at 1 us and BYP (high from the start, low 41 us after EN: RESET and WAIT_BIAS's 2,048 cycles) reach the cell
* through kit buf_2s; the supply is steady. Loads: the DCO's starving array and the DAC's reference on VBN (254 groups
* of 20 nfet 1/4 units on one res_high_po L=11 each, drains at 0.35 V on VDDL), 5 pF of header on VBP.
* Prints t_settle_us (EN to the later of VBN and VBP entering 0.1 % of final for good), vbn_v, vbp_v, ibias_ua,
* p_mw (final = mean over 99..100 us), vbn_byp_pct and vbp_byp_pct (largest deviation from final in % after BYP
* falls, 42.2 to 100 us), vbn_op_pct (final against the .op with BYP low), tau_vbn_us and tau_vbp_us (63 %
* points after EN), and vbn_off_v and vbp_off_v (VBN and VDD - VBP 5 us after EN falls in a second run).

* ---- supplies and control ----
VDD  VDD  0 {vdd}
VDDL VDDL 0 0.35
VSS  VSS  0 0
.param toff = 1
.param en0 = 0
VEN ens 0 PWL(0 {en0*vdd} 1u {en0*vdd} 1.0002u {vdd} {toff} {vdd} {toff+0.2n} 0)
VBY byps 0 PWL(0 {vdd} 42u {vdd} 42.0002u 0)
XBEN ens VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XBBY byps VSS VSS VDD VDD BYP sky130_fd_sc_hd__buf_2
XBIAS EN BYP VBN VBP VDD VSS bias

* ---- loads: the DCO's starving array on VBN, its header on VBP ----
.subckt dco_starve_load D G VSS
XU D G s VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=5080 m=5080
XR s VSS VSS sky130_fd_pr__res_high_po L=11 W=88.9 mult=1
.ends
XLN VDDL VBN VSS dco_starve_load
CLP VBP VDD 5p

.control
set num_threads=1
* ---- EN rises at 1 us, BYP falls at 42 us ----
tran 20n 100u 0 20n
meas tran vbnf avg v(vbn) from=99u to=100u
meas tran vbpf avg v(vbp) from=99u to=100u
meas tran idd avg i(vdd) from=99u to=100u
meas tran vsup avg v(vdd) from=99u to=100u
let lo = vbnf*0.999
let hi = vbpf*1.001
meas tran tn when v(vbn)=$&lo cross=LAST
meas tran tp when v(vbp)=$&hi cross=LAST
meas tran vbnpk max v(vbn) from=1u to=100u
meas tran vbpmin min v(vbp) from=1.1u to=100u
let tnx = tn
let tpx = tp
* an overshoot past the upper (VBN) or lower (VBP) 0.1 % line also counts
if vbnpk > vbnf*1.001
  let up = vbnf*1.001
  meas tran tn2 when v(vbn)=$&up cross=LAST
  if tn2 > tnx
    let tnx = tn2
  end
end
if vbpmin < vbpf*0.999
  let dn = vbpf*0.999
  meas tran tp2 when v(vbp)=$&dn cross=LAST
  if tp2 > tpx
    let tpx = tp2
  end
end
let ts = tnx
if tpx > ts
  let ts = tpx
end
let tsus = (ts - 1u)*1e6
* ---- after BYP falls: the largest deviation from final ----
meas tran nmax max v(vbn) from=42.2u to=100u
meas tran nmin min v(vbn) from=42.2u to=100u
meas tran pmax max v(vbp) from=42.2u to=100u
meas tran pmin min v(vbp) from=42.2u to=100u
let dn1 = abs(nmax - vbnf)
let dn2 = abs(vbnf - nmin)
let nbyp = dn1
if dn2 > nbyp
  let nbyp = dn2
end
let dp1 = abs(pmax - vbpf)
let dp2 = abs(vbpf - pmin)
let pbyp = dp1
if dp2 > pbyp
  let pbyp = dp2
end
let nbyppct = nbyp/vbnf*100
let pbyppct = pbyp/vbpf*100
let n63 = vbnf*0.632
let p63 = vsup - (vsup - vbpf)*0.632
meas tran tn63 when v(vbn)=$&n63 cross=1
meas tran tp63 when v(vbp)=$&p63 cross=1
let taun = (tn63 - 1u)*1e6
let taup = (tp63 - 1u)*1e6
let ib = -idd*1e6
let pm = -idd*vsup*1e3
echo "t_settle_us = $&tsus"
echo "vbn_v = $&vbnf"
set vbnfs = "$&vbnf"
echo "vbp_v = $&vbpf"
echo "ibias_ua = $&ib"
echo "p_mw = $&pm"
echo "vbn_byp_pct = $&nbyppct"
echo "vbp_byp_pct = $&pbyppct"
echo "tau_vbn_us = $&taun"
echo "tau_vbp_us = $&taup"
* ---- the off state: EN falls at 30 us ----
alterparam toff = 30u
reset
tran 20n 35u 0 20n
meas tran vbnoff find v(vbn) at=35u
meas tran vbpoff find v(vbp) at=35u
meas tran vsup2 find v(vdd) at=35u
let vbpo = vsup2 - vbpoff
echo "vbn_off_v = $&vbnoff"
echo "vbp_off_v = $&vbpo"
* ---- the operating point with EN high (no DC current in RN: BYP does not move it): final against it ----
alterparam toff = 1
alterparam en0 = 1
reset
op
let nop = abs($vbnfs - v(vbn))/v(vbn)*100
echo "vbn_op_pct = $&nop"
.endc
.end
