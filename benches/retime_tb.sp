* ==================================================================================================================
* retime_tb.sp: a stopped reference (design review R14) on cnt_tspc and retime at one corner, schematic
* ==================================================================================================================
* Stimulus, loads and the figures (ref_lost_edges, ref_lost_clears): README section 4.5.

.param fck = 900e6
.param tper = {1/fck}
.param tedge = {tper/10}
.param td = 1n
.param nps = 2
.param tgap = 300n
* STB is high for 0.4 ns, short as a self-clearing strobe flop makes it: the watchdog must clear within it
.param tw = 0.4n
.param tds = {td + tper/2 + floor(2n*fck)*tper}
.param tds2 = {tds + (nps - 1)*20n + tgap}

VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}

VCK ckin 0 pulse(0 {vdd} {td} {tedge} {tedge} {tper/2 - tedge} {tper})
XBCK ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_4
* ---- STB: nps strobes every 20 ns, then (in series) one strobe after the gap
VS1 sa 0 pulse(0 {vdd} {tds} {tedge} {tedge} {tw} 20n {nps})
VS2 stbin sa pulse(0 {vdd} {tds2} {tedge} {tedge} {tw} 1 1)
XBST stbin 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2

* ---- the counter and retime: the levels above their leaf cells
XCNT ckv c0 c1 c2 c3 c4 c5 c6 vdut 0 cnt_tspc
XRT stb ckv c0 c1 c2 c3 c4 c5 c6 r0 r1 r2 r3 r4 r5 r6 rlost vdut 0 retime

XL0 r0 0 0 vdd vdd l0 sky130_fd_sc_hd__buf_1
XL1 r1 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_1
XL2 r2 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_1
XL3 r3 0 0 vdd vdd l3 sky130_fd_sc_hd__buf_1
XL4 r4 0 0 vdd vdd l4 sky130_fd_sc_hd__buf_1
XL5 r5 0 0 vdd vdd l5 sky130_fd_sc_hd__buf_1
XL6 r6 0 0 vdd vdd l6 sky130_fd_sc_hd__buf_1
XLR rlost 0 0 vdd vdd l7 sky130_fd_sc_hd__buf_1

.options method=trap
.tran {tper/50} {tds2 + 3n} 0 {tper/50}

.control
run
let vh = mean(v(vdd))/2
let n = length(time)
let t1v = time[1,n-1]
let eck = (v(ckv)[1,n-1] gt vh) * (v(ckv)[0,n-2] le vh)
let nps = 2
meas tran tslast when v(stb)=$&vh rise=2 > /dev/null
meas tran tsr when v(stb)=$&vh rise=3 > /dev/null
let erl = (v(rlost)[1,n-1] gt vh) * (v(rlost)[0,n-2] le vh)
let nfalse = floor(mean(erl * (t1v le tslast))*(n - 1) + 0.5)
let big = 1
let trl = vecmin(t1v + big*(1 - erl*(t1v gt tslast)))
let rle = floor(mean(eck * (t1v gt tslast) * (t1v le trl))*(n - 1) + 0.5)
if nfalse gt 0
  let rle = -1
end
if trl gt 1m
  let rle = 0
end
let tb = tsr - 0.2n
let ta = tsr + 2n
let ib = floor(mean(time lt tb)*n + 0.5)
let ia = floor(mean(time lt ta)*n + 0.5)
let rlc = (v(rlost)[ib] gt vh) * (v(rlost)[ia] lt vh)
echo "ref_lost_edges = $&rle"
echo "ref_lost_clears = $&rlc"
.endc
.end
