* ================================================================================================================
* bias_startup: the bias cell alone from a supply ramp; prints t_vbn_1pct_us (row bias_start_vbn), t_start_us, started
* ================================================================================================================
* Supply 0 to vdd in 10 us; EN and BYP follow it through kit buf_2s, BYP falls at 51 us (WAIT_BIAS). Loads as in
* bias_tb. A run that has not started by 60 us prints t_vbn_1pct_us = 60 (the run's length); also vbn_final_v, idd_ua.

* ---- supplies and control ----
VDD  VDD  0 PWL(0 0 10u {vdd})
VDDL VDDL 0 PWL(0 0 10u 0.35)
VSS  VSS  0 0
VEN ens 0 PWL(0 0 10u {vdd})
VBY byps 0 PWL(0 0 10u {vdd} 51u {vdd} 51.0002u 0)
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
tran 20n 60u 0 20n

* ---- started: at 60 us the supply current >= 30 uA (72 uA at tt, 49 uA at the least), VBN steady and > 0.2 V ----
meas tran vbnf avg v(vbn) from=59.5u to=60u
meas tran vbn59 find v(vbn) at=59u
meas tran idd avg i(vdd) from=59.5u to=60u
let started = 0
if (-idd > 30u) & (abs(vbn59 - vbnf) < 0.01*vbnf) & (vbnf > 0.2)
  let started = 1
end

* ---- t_vbn_1pct_us: the last 20 ns point with VBN outside 1 % of its final value (60 if not started) ----
let tvbn = 60
if started = 1
  let outside = abs(v(vbn) - vbnf) gt 0.01*vbnf
  let tvbn = vecmax(time*outside)*1e6
end

* ---- t_start_us: the first 20 ns point with VBN at 90 % of its final value or above (60 if not started) ----
let tst = 60
if started = 1
  let below = v(vbn) lt 0.9*vbnf
  let tst = vecmin(time + 1*below)*1e6
end
let iddu = -idd*1e6
echo "started = $&started"
echo "vbn_final_v = $&vbnf"
echo "idd_ua = $&iddu"
echo "t_start_us = $&tst"
echo "t_vbn_1pct_us = $&tvbn"
.endc
.end
