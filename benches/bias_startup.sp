* bias_startup: start-up of the bias cell from a supply ramp (R15: `make startup-sweep` runs it at the slow corner
* with --at temp=-40 and at the fast corner with --at temp=125). The supply ramps 0 to vdd in 10 us; EN follows the
* supply through a kit buf_2. Loads as in bias_tb (the DCO's starving array and header, drains on VDDL).
* Prints: started (1 if, at 60 us, the core carries at least half its design current of 10 uA a branch, read as the
* cell's supply current >= 20 uA, and VBN is within 1 % of its value at 59 us) and t_start_us (from the ramp's start
* to VBN at 90 % of its final value; 60 if it never gets there).

VDD  VDD  0 PWL(0 0 10u {vdd})
VDDL VDDL 0 PWL(0 0 10u {vdd})
VSS  VSS  0 0
VEN ens 0 PWL(0 0 10u {vdd})
XBEN ens VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XBIAS EN VBN VBP VDD VSS bias
XLN VDDL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=111 m=111
XLP VSS VBP VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=240 m=240

.control
set num_threads=1
tran 20n 60u 0 20n
meas tran vbnf avg v(vbn) from=59.5u to=60u
meas tran vbn59 find v(vbn) at=59u
meas tran idd avg i(vdd) from=59.5u to=60u
let started = 0
if (-idd > 20u) & (abs(vbn59 - vbnf) < 0.01*vbnf) & (vbnf > 0.2)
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
