* ==================================================================================================================
* cnt_tb.sp: the counter (cnt_tspc) and retime counting at 900 MHz and at stepped rates, at one corner, schematic
* ==================================================================================================================
* Stimulus, loads and the figures (count_errors, settle_margin_ps, p_mw, f_max_ok_mhz): README section 4.5.

.param fck = 900e6
.param tper = {1/fck}
.param tedge = {tper/10}
.param td = 1n
.param nps = 11
* STB about where snap puts it: the kit buf_2's input this long after a CKV fall at the sources, so that STB reaches
* retime about as long after the fall as snap's in the count path bench (500 / 366 / 285 ps at slow / tt / fast,
* runs/count-path.txt)
.param dstb = {vdd < 1.75 ? 360p : (vdd > 1.85 ? 170p : 240p)}
.param tds = {td + tper/2 + floor(2n*fck)*tper + dstb}

VDD vdd 0 {vdd}
VDUT vdut 0 {vdd}

* CKV: pulse source into a kit buffer (the DCO output stage stands in by a real cell driver)
VCK ckin 0 pulse(0 {vdd} {td} {tedge} {tedge} {tper/2 - tedge} {tper})
XBCK ckin 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_4
* STB: nps strobes every 20 ns; a kit buffer drives retime
VS1 sa 0 pulse(0 {vdd} {tds} {tedge} {tedge} 2n 20n {nps})
VS2 stbin sa 0
XBST stbin 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2

* the counter and retime: the levels above their leaf cells
XCNT ckv c0 c1 c2 c3 c4 c5 c6 vdut 0 cnt_tspc
XRT stb ckv c0 c1 c2 c3 c4 c5 c6 r0 r1 r2 r3 r4 r5 r6 rlost vdut 0 retime

* next stage: one kit std-cell input on each retimed output
XL0 r0 0 0 vdd vdd l0 sky130_fd_sc_hd__buf_1
XL1 r1 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_1
XL2 r2 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_1
XL3 r3 0 0 vdd vdd l3 sky130_fd_sc_hd__buf_1
XL4 r4 0 0 vdd vdd l4 sky130_fd_sc_hd__buf_1
XL5 r5 0 0 vdd vdd l5 sky130_fd_sc_hd__buf_1
XL6 r6 0 0 vdd vdd l6 sky130_fd_sc_hd__buf_1
XLR rlost 0 0 vdd vdd l7 sky130_fd_sc_hd__buf_1

.options method=trap
* the count starts at 94 (S_i = not Q_i: 94 = 1011110b), so that every carry, 127 -> 0 included, comes
* within 40 cycles of the start of every run
.ic v(xcnt.s0)={vdd} v(xcnt.s1)=0 v(xcnt.s2)=0 v(xcnt.s3)=0 v(xcnt.s4)=0 v(xcnt.s5)={vdd} v(xcnt.s6)=0
.tran {tper/50} {tds + (nps - 1)*20n + 10.5n} 0 {tper/50}

.control
run
* ---------------- run 1: 900 MHz ----------------
let vh = mean(v(vdd))/2
meas tran tr2 when v(ckv)=$&vh rise=2 > /dev/null
meas tran tr3 when v(ckv)=$&vh rise=3 > /dev/null
let tper = tr3 - tr2
let vlo = 0.2*vh
let vhi = 1.8*vh
let n = length(time)
let t1v = time[1,n-1]
let eck = (v(ckv)[1,n-1] gt vh) * (v(ckv)[0,n-2] le vh)
let cntv = (v(c0) gt vh) + 2*(v(c1) gt vh) + 4*(v(c2) gt vh) + 8*(v(c3) gt vh) + 16*(v(c4) gt vh) + 32*(v(c5) gt vh) + 64*(v(c6) gt vh)
let rqv = (v(r0) gt vh) + 2*(v(r1) gt vh) + 4*(v(r2) gt vh) + 8*(v(r3) gt vh) + 16*(v(r4) gt vh) + 32*(v(r5) gt vh) + 64*(v(r6) gt vh)
* any counter bit crossing 10 % or 90 % of VDD between two time points
let cq = 0*t1v
foreach b c0 c1 c2 c3 c4 c5 c6
  let cq = cq + (((v($b)[1,n-1] - vlo)*(v($b)[0,n-2] - vlo)) lt 0) + (((v($b)[1,n-1] - vhi)*(v($b)[0,n-2] - vhi)) lt 0)
end
let cq = cq gt 0
let nps = 11
let ce = 0
let smin = 1
let k = 1
while k le nps
  meas tran tsk when v(stb)=$&vh rise=$&k > /dev/null
  let tread = tsk + 10n
  let idx = floor(mean(time lt tread)*n + 0.5)
  let rk = rqv[idx]
  if k gt 1
    let nck = floor(mean(eck * (t1v gt tsp) * (t1v le tsk))*(n - 1) + 0.5)
    let dq = rk - rp
    let dq = dq - 128*floor(dq/128)
    if dq ne nck
      let ce = ce + 1
    end
  end
  let ts1 = tsk - tper
  let tl = vecmax(t1v * cq * (t1v gt ts1) * (t1v lt tsk))
  if tsk - tl lt smin
    let smin = tsk - tl
  end
  if k eq 1
    let tsfirst = tsk
  end
  let tsp = tsk
  let rp = rk
  let k = k + 1
end
let tslast = tsp
* every CKV cycle of the counting section: last settle after a fall (the counter's step), to the next fall
let j = 1
let jmax = floor(tslast/tper) - 2
while j le jmax
  let j1 = j + 1
  meas tran tfj when v(ckv)=$&vh fall=$&j > /dev/null
  meas tran tfk when v(ckv)=$&vh fall=$&j1 > /dev/null
  if tfj gt tsfirst - tper
    let tl = vecmax(t1v * cq * (t1v gt tfj) * (t1v lt tfk))
    if tl gt 0
      if tfk - tl lt smin
        let smin = tfk - tl
      end
    end
  end
  let j = j + 1
end
let smps = smin*1e12
* power of cnt_tspc + retime over the counting section
meas tran idut avg i(vdut) from=$&tsfirst to=$&tslast > /dev/null
let pmw = -idut*2*vh*1e3
set ce = "$&ce"
set smps = "$&smps"
set pmw = "$&pmw"

* ---------------- runs 2..: stepped rates ----------------
set fok = 900
set going = 1
foreach f 1400 1900 2400 2900
  if $going eq 1
    let fr = $f*1e6
    alterparam fck=$&fr
    alterparam nps=8
    reset
    let tp = 1/fr
    let tstop = 1n + 44*tp
    let tmx = tp/50
    tran $&tmx $&tstop 0 $&tmx
    let fr = $f*1e6
    let tp = 1/fr
    let tstop = 1n + 44*tp
    let vh = mean(v(vdd))/2
    let n = length(time)
    let t1v = time[1,n-1]
    let eck = (v(ckv)[1,n-1] gt vh) * (v(ckv)[0,n-2] le vh)
    let cntv = (v(c0) gt vh) + 2*(v(c1) gt vh) + 4*(v(c2) gt vh) + 8*(v(c3) gt vh) + 16*(v(c4) gt vh) + 32*(v(c5) gt vh) + 64*(v(c6) gt vh)
    let rqv = (v(r0) gt vh) + 2*(v(r1) gt vh) + 4*(v(r2) gt vh) + 8*(v(r3) gt vh) + 16*(v(r4) gt vh) + 32*(v(r5) gt vh) + 64*(v(r6) gt vh)
    let bad = 0
    let j = 2
    while j le 42
      meas tran trj when v(ckv)=$&vh fall=$&j > /dev/null
      let idx = floor(mean(time lt trj)*n + 0.5)
      let cj = cntv[idx]
      if j gt 2
        let dc = cj - cp
        let dc = dc - 128*floor(dc/128)
        if dc ne 1
          let bad = bad + 1
        end
      end
      let cp = cj
      let j = j + 1
    end
    * strobes that fit the run, each read 60 % of a strobe period later
    let ns = floor((tstop - 1n - (1n + tp/2 + floor(2n*fr)*tp))/20n) + 1
    let k = 1
    while k le ns
      meas tran tsk when v(stb)=$&vh rise=$&k > /dev/null
      let tread = tsk + 12n
      if tread gt tstop
        let tread = tstop - 0.1n
      end
      let idx = floor(mean(time lt tread)*n + 0.5)
      let rk = rqv[idx]
      if k gt 1
        let nck = floor(mean(eck * (t1v gt tsp) * (t1v le tsk))*(n - 1) + 0.5)
        let dq = rk - rp
        let dq = dq - 128*floor(dq/128)
        if dq ne nck
          let bad = bad + 1
        end
      end
      let tsp = tsk
      let rp = rk
      let k = k + 1
    end
    if bad eq 0
      set fok = $f
    else
      set going = 0
    end
  end
end

echo "count_errors = $ce"
echo "settle_margin_ps = $smps"
echo "p_mw = $pmw"
echo "f_max_ok_mhz = $fok"
.endc
.end
