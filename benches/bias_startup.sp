* ================================================================================================================
* bias_startup: start-up of the bias cell from a supply ramp (`make startup-sweep`: slow at -40 C, fast at 125 C)
* ================================================================================================================
* The supply ramps 0 to vdd in 10 us; EN follows the supply through a kit buf_2, and BYP too (the logic holds it
* high in RESET and WAIT_BIAS) until it falls at 51 us, 41 us after the ramp. Loads as in bias_tb: the DCO's
* starving array on VBN (drains at 0.35 V on VDDL, ramped with the supply), 5 pF of header on VBP.
* Prints started (1 if, at 60 us, the cell's supply current is at least 30 uA, under half its design current of
* 72 uA at tt and 49 uA at its least (slow, -40 C), and VBN is within 1 % of its value at 59 us) and t_start_us
* (from the ramp's start to VBN at 90 % of its final value; 60 if it never gets there).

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
meas tran vbnf avg v(vbn) from=59.5u to=60u
meas tran vbn59 find v(vbn) at=59u
meas tran idd avg i(vdd) from=59.5u to=60u
let started = 0
if (-idd > 30u) & (abs(vbn59 - vbnf) < 0.01*vbnf) & (vbnf > 0.2)
  let started = 1
end
meas tran vbnmax max v(vbn) from=0 to=60u
let tst = 60
let n90 = vbnf*0.9
if (started = 1) & (vbnmax > n90)
  meas tran t90 when v(vbn)=$&n90 cross=1
  let tst = t90*1e6
end
echo "started = $&started"
echo "t_start_us = $&tst"
.endc
.end
