* bias_tb: settling of the bias cell after EN rises (R8: 0.1 % within WAIT_BIAS = 2048 reference cycles = 40.96 us)
* EN reaches the cell through a kit buf_2 fed by a 200 ps edge at 1 us; the supply is steady. VBN and VBP are loaded
* by their next stage: kit devices of the DCO's sizes on each line (110 + 1 starving units of 2/1 on VBN, the 240
* header units of 2/0.5 on VBP), drains on their own supply VDDL so that the bias supply VDD carries the cell alone.
* Prints: t_settle_us (EN edge to the later of VBN and VBP entering 0.1 % of their final values for good),
* vbn_v, vbp_v (final), ibias_ua and p_mw (the cell's supply, final), and filter time constants tau_vbn_us,
* tau_vbp_us (63 % points after EN, start-up included). Final = mean over 79..80 us.
* A second run drops EN again at 40 us: vbn_off_v and vbp_off_v (VBN and VDD - VBP at 45 us) show the off state.

VDD  VDD  0 {vdd}
VDDL VDDL 0 {vdd}
VSS  VSS  0 0
.param toff = 1
VEN ens 0 PWL(0 0 1u 0 1.0002u {vdd} {toff} {vdd} {toff+0.2n} 0)
XBEN ens VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XBIAS EN VBN VBP VDD VSS bias
* next-stage loads: the DCO's starving array and DAC reference on VBN, its header on VBP
XLN VDDL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=111 m=111
XLP VSS VBP VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=240 m=240

.control
set num_threads=1
tran 20n 80u 0 20n
meas tran vbnf avg v(vbn) from=79u to=80u
meas tran vbpf avg v(vbp) from=79u to=80u
meas tran idd avg i(vdd) from=79u to=80u
let lo = vbnf*0.999
let hi = vbpf*1.001
meas tran tn when v(vbn)=$&lo cross=LAST
meas tran tp when v(vbp)=$&hi cross=LAST
meas tran vbnpk max v(vbn) from=1u to=80u
meas tran vbpmin min v(vbp) from=1.1u to=80u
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
let n63 = vbnf*0.632
meas tran vsup avg v(vdd) from=79u to=80u
let p63 = vsup - (vsup - vbpf)*0.632
meas tran tn63 when v(vbn)=$&n63 cross=1
meas tran tp63 when v(vbp)=$&p63 cross=1
let taun = (tn63 - 1u)*1e6
let taup = (tp63 - 1u)*1e6
let ib = -idd*1e6
let pm = -idd*vsup*1e3
echo "t_settle_us = $&tsus"
echo "vbn_v = $&vbnf"
echo "vbp_v = $&vbpf"
echo "ibias_ua = $&ib"
echo "p_mw = $&pm"
echo "tau_vbn_us = $&taun"
echo "tau_vbp_us = $&taup"
alterparam toff = 40u
reset
tran 20n 45u 0 20n
meas tran vbnoff find v(vbn) at=45u
meas tran vbpoff find v(vbp) at=45u
meas tran vsup2 find v(vdd) at=45u
let vbpo = vsup2 - vbpoff
echo "vbn_off_v = $&vbnoff"
echo "vbp_off_v = $&vbpo"
.endc
.end
