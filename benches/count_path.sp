* ==================================================================================================================
* count_path.sp: the count path (snap, cnt_tspc, retime) clocked by the transistor DCO, wired as pll_analog wires it
* ==================================================================================================================
* Stimulus, loads and the figures (count_errors, capture_margin_ps, phase_gap): README section 4.5.

* ---- the DCO's codes (bits through kit buf_2, as from the logic), set run by run below
.param band = 0
.param fine = 255
.param bb0 = {band - 2*floor(band/2)}
.param bb1 = {floor(band/2) - 2*floor(band/4)}
.param bb2 = {floor(band/4) - 2*floor(band/8)}
.param bb3 = {floor(band/8) - 2*floor(band/16)}
.param bb4 = {floor(band/16) - 2*floor(band/32)}
.param ff0 = {fine - 2*floor(fine/2)}
.param ff1 = {floor(fine/2) - 2*floor(fine/4)}
.param ff2 = {floor(fine/4) - 2*floor(fine/8)}
.param ff3 = {floor(fine/8) - 2*floor(fine/16)}
.param ff4 = {floor(fine/16) - 2*floor(fine/32)}
.param ff5 = {floor(fine/32) - 2*floor(fine/64)}
.param ff6 = {floor(fine/64) - 2*floor(fine/128)}
.param ff7 = {floor(fine/128) - 2*floor(fine/256)}

* ---- FREF_DLY: 50 MHz, high 6 ns, 100 ps source edges into a kit buf_2 (the DTC's last stage stands in); rise k
* at t0 + k*per plus an offset below one CKV period, so that rise k meets CKV at the phase k/nph of a period
* (tv: the CKV period that the short run at the same codes measured). fon = 0 holds it low in the short runs.
.param fon = 0
.param tv = 1.1n
.param per = 20n
.param t0 = 4n
.param th = 6n
.param te = 100p
.param nph = 8
.param r0 = {t0}
.param r1 = {t0 + 1*per + tv*(1/nph - 1*per/tv - floor(1/nph - 1*per/tv))}
.param r2 = {t0 + 2*per + tv*(2/nph - 2*per/tv - floor(2/nph - 2*per/tv))}
.param r3 = {t0 + 3*per + tv*(3/nph - 3*per/tv - floor(3/nph - 3*per/tv))}
.param r4 = {t0 + 4*per + tv*(4/nph - 4*per/tv - floor(4/nph - 4*per/tv))}
.param r5 = {t0 + 5*per + tv*(5/nph - 5*per/tv - floor(5/nph - 5*per/tv))}
.param r6 = {t0 + 6*per + tv*(6/nph - 6*per/tv - floor(6/nph - 6*per/tv))}
.param r7 = {t0 + 7*per + tv*(7/nph - 7*per/tv - floor(7/nph - 7*per/tv))}
.param r8 = {t0 + 8*per + tv*(8/nph - 8*per/tv - floor(8/nph - 8*per/tv))}
.param r9 = {t0 + 9*per + tv*(9/nph - 9*per/tv - floor(9/nph - 9*per/tv))}
.param nstb = 10
.csparam per = {per}
.csparam t0 = {t0}
.csparam nstb = {nstb}
.csparam vddc = {vdd}

VDD vdd 0 {vdd}
VSS vss 0 0

* ---- pll_analog's inputs, each through a kit buf_2: EN (from the system) and OEN high, BYP low (the bias filtered)
VEN ens 0 {vdd}
XBEN ens vss vss vdd vdd en sky130_fd_sc_hd__buf_2
VBYP byps 0 0
XBBYP byps vss vss vdd vdd byp sky130_fd_sc_hd__buf_2
VOEN oens 0 {vdd}
XBOEN oens vss vss vdd vdd oen sky130_fd_sc_hd__buf_2
VB0 bs0 0 {bb0*vdd}
VB1 bs1 0 {bb1*vdd}
VB2 bs2 0 {bb2*vdd}
VB3 bs3 0 {bb3*vdd}
VB4 bs4 0 {bb4*vdd}
XBB0 bs0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
XBB1 bs1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
XBB2 bs2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
XBB3 bs3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
XBB4 bs4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
VF0 fs0 0 {ff0*vdd}
VF1 fs1 0 {ff1*vdd}
VF2 fs2 0 {ff2*vdd}
VF3 fs3 0 {ff3*vdd}
VF4 fs4 0 {ff4*vdd}
VF5 fs5 0 {ff5*vdd}
VF6 fs6 0 {ff6*vdd}
VF7 fs7 0 {ff7*vdd}
XBF0 fs0 vss vss vdd vdd f0 sky130_fd_sc_hd__buf_2
XBF1 fs1 vss vss vdd vdd f1 sky130_fd_sc_hd__buf_2
XBF2 fs2 vss vss vdd vdd f2 sky130_fd_sc_hd__buf_2
XBF3 fs3 vss vss vdd vdd f3 sky130_fd_sc_hd__buf_2
XBF4 fs4 vss vss vdd vdd f4 sky130_fd_sc_hd__buf_2
XBF5 fs5 vss vss vdd vdd f5 sky130_fd_sc_hd__buf_2
XBF6 fs6 vss vss vdd vdd f6 sky130_fd_sc_hd__buf_2
XBF7 fs7 vss vss vdd vdd f7 sky130_fd_sc_hd__buf_2
VFD fds 0 PWL(0 0
+ {r0} 0 {r0+te} {fon*vdd} {r0+th} {fon*vdd} {r0+th+te} 0
+ {r1} 0 {r1+te} {fon*vdd} {r1+th} {fon*vdd} {r1+th+te} 0
+ {r2} 0 {r2+te} {fon*vdd} {r2+th} {fon*vdd} {r2+th+te} 0
+ {r3} 0 {r3+te} {fon*vdd} {r3+th} {fon*vdd} {r3+th+te} 0
+ {r4} 0 {r4+te} {fon*vdd} {r4+th} {fon*vdd} {r4+th+te} 0
+ {r5} 0 {r5+te} {fon*vdd} {r5+th} {fon*vdd} {r5+th+te} 0
+ {r6} 0 {r6+te} {fon*vdd} {r6+th} {fon*vdd} {r6+th+te} 0
+ {r7} 0 {r7+te} {fon*vdd} {r7+th} {fon*vdd} {r7+th+te} 0
+ {r8} 0 {r8+te} {fon*vdd} {r8+th} {fon*vdd} {r8+th+te} 0
+ {r9} 0 {r9+te} {fon*vdd} {r9+th} {fon*vdd} {r9+th+te} 0)
XBFD fds vss vss vdd vdd fdly sky130_fd_sc_hd__buf_2

* ---- the blocks as pll_analog wires them: the DCO into snap, cnt_tspc, retime and out_buf; snap into the TDC
.include spice/dco.spice
.include spice/tdc.spice
XBIAS en byp vbn vbp vdd vss bias
XDCO b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn vbp ckv vdd vss dco
XSNAP fdly ckv ckg stb start vdd vss snap
XTDC start ckg tqa0 tqa1 tqa2 tqa3 tqa4 tqa5 tqa6 tqa7 vdd vss tdc
XCNT ckv n0 n1 n2 n3 n4 n5 n6 vdd vss cnt_tspc
XRET stb ckv n0 n1 n2 n3 n4 n5 n6 cqa0 cqa1 cqa2 cqa3 cqa4 cqa5 cqa6 rlosta vdd vss retime
XOUT ckv oen clkout vdd vss out_buf
* the clock tree and its wire on CLKOUT
CTREE clkout vss 0.5p
CWIRE clkout vss 0.1p
* pll_analog's wire estimates
CWFD fdly vss 5f
CWCK ckv vss 15f
CWSB stb vss 5f
CWST start vss 3f
CWCG ckg vss 3f
CWBN vbn vss 10f
CWBP vbp vss 10f
* ---- analog outputs into the logic: each loads a kit buf_1 input
XLT0 tqa0 vss vss vdd vdd tq0 sky130_fd_sc_hd__buf_1
XLT1 tqa1 vss vss vdd vdd tq1 sky130_fd_sc_hd__buf_1
XLT2 tqa2 vss vss vdd vdd tq2 sky130_fd_sc_hd__buf_1
XLT3 tqa3 vss vss vdd vdd tq3 sky130_fd_sc_hd__buf_1
XLT4 tqa4 vss vss vdd vdd tq4 sky130_fd_sc_hd__buf_1
XLT5 tqa5 vss vss vdd vdd tq5 sky130_fd_sc_hd__buf_1
XLT6 tqa6 vss vss vdd vdd tq6 sky130_fd_sc_hd__buf_1
XLT7 tqa7 vss vss vdd vdd tq7 sky130_fd_sc_hd__buf_1
XLQ0 cqa0 vss vss vdd vdd cq0 sky130_fd_sc_hd__buf_1
XLQ1 cqa1 vss vss vdd vdd cq1 sky130_fd_sc_hd__buf_1
XLQ2 cqa2 vss vss vdd vdd cq2 sky130_fd_sc_hd__buf_1
XLQ3 cqa3 vss vss vdd vdd cq3 sky130_fd_sc_hd__buf_1
XLQ4 cqa4 vss vss vdd vdd cq4 sky130_fd_sc_hd__buf_1
XLQ5 cqa5 vss vss vdd vdd cq5 sky130_fd_sc_hd__buf_1
XLQ6 cqa6 vss vss vdd vdd cq6 sky130_fd_sc_hd__buf_1
XLRL rlosta vss vss vdd vdd rlost sky130_fd_sc_hd__buf_1

* ---- the ring's start: one ring node low at t = 0, its rails VSN and VDP where the DCO bench starts them. 1 TOhm
* from every node to ground (rshunt) gives the DAC's switched-off nodes and the counter's dynamic nodes a DC path, so
* that the operating point converges at -40 C (the short runs' frequencies at slow are the same to 6 digits with and
* without it)
.ic v(xdco.n1) = 0 v(xdco.vsn) = 0.3 v(xdco.xring.vdp) = 1.7
.options method=trap rshunt=1e12

.control
set num_threads=1
let vth = vddc/2
let nst = floor(nstb + 0.5)
* ---------------- the codes of the two runs, from short runs of 16 ns with FREF_DLY held low, the frequency from
* the CKV rises after 9 ns (the ring's rails settle in about 8 ns). Near 900 MHz: the first band whose
* fine 0 is at or below 900 MHz (every fourth band, then one by one back down), and its fine code by two secant steps
* from fine 0 and 255. The top of band 0: fine 255 (run again only where that band is not band 0). st: 0 the scan of
* every fourth band, 6 one band back, 1 fine 255, 2 and 3 the secant steps, 4 the top, 5 done
let fgoal = 900e6
let pb = vector(2)
let pf = vector(2)
let pt = vector(2)
let b = 0
let bq = 0
let cn = 0
let fn = 0
let ca = 0
let fca = 0
let cb = 255
let fcb = 0
let st = 0
while st ne 5
  let bq = b
  if st = 0
    let cn = 0
  end
  if st = 6
    let bq = b - 1
    let cn = 0
  end
  if st = 1
    let cn = 255
  end
  if (st = 2) | (st = 3)
    let cn = floor(ca + (fgoal - fca)*(cb - ca)/(fcb - fca + 1e-3) + 0.5)
    let cn = (cn lt 0)*0 + (cn gt 255)*255 + ((cn ge 0) and (cn le 255))*cn
  end
  if st = 4
    let bq = 0
    let cn = 255
  end
  alterparam band = $&bq
  alterparam fine = $&cn
  alterparam fon = 0
  reset
  tran 14p 16n 0 14p
  let np = length(time)
  let vc = v(ckv)
  let rr = (vc[1,np-1] gt vth) and (vc[0,np-2] le vth) and (time[1,np-1] gt 9n)
  let tr = time[1,np-1]*rr
  let nr = floor(mean(rr)*length(rr) + 0.5)
  let ta = vecmin(tr + (1 - rr))
  let fn = (nr - 1)/(vecmax(tr) - ta)
  destroy all
  let fnm = fn/1e6
  echo "short run: band $&bq fine $&cn, $&fnm MHz"
  if st = 4
    let pt[1] = 1/fn
    let st = 5
  end
  if (st = 2) | (st = 3)
    * keep the two codes nearest the goal
    if abs(fca - fgoal) gt abs(fcb - fgoal)
      let ca = cn
      let fca = fn
    else
      let cb = cn
      let fcb = fn
    end
    let st = st + 1
    if st = 4
      let pb[0] = b
      if abs(fca - fgoal) lt abs(fcb - fgoal)
        let pf[0] = ca
        let pt[0] = 1/fca
      else
        let pf[0] = cb
        let pt[0] = 1/fcb
      end
      if b = 0
        let st = 5
      end
    end
  end
  if st = 1
    let fcb = fn
    if b = 0
      let pt[1] = 1/fn
    end
    let st = 2
  end
  if st = 6
    * one band down from the first scanned band at or below the goal: keep going down while it stays there
    if fn le fgoal
      let b = b - 1
      let fca = fn
      if b = 0
        let st = 1
      end
    else
      let st = 1
    end
  end
  if st = 0
    if (fn le fgoal) | (b ge 31)
      let fca = fn
      let st = 1
      if b gt 0
        let st = 6
      end
    else
      let b = b + 4
      let b = (b gt 31)*31 + (b le 31)*b
    end
  end
end
let pb[1] = 0
let pf[1] = 255
* one run where the DCO's top is below 900 MHz, so that both are band 0 fine 255
let nrun = 2
if (pb[0] = pb[1]) & (pf[0] = pf[1])
  let nrun = 1
end
let pb0 = pb[0]
let pf0 = pf[0]
let f9m = 1e-6/pt[0]
let f255m = 1e-6/pt[1]
echo "codes: band $&pb0 fine $&pf0 at $&f9m MHz (near 900 MHz); band 0 fine 255 at $&f255m MHz (the top of band 0), in the short runs"

* ---------------- the two runs: nstb strobes 20 ns apart, FREF_DLY's rise k at the phase k/nph of a CKV period; the
* first strobe clears the state that the operating point left and is not counted
let ce = 0
let mg = 1
let mb = 1
let ma = 1
let gp = 0
let sfmax = 0
let fr = vector(2)
let ts = vector(nst)
let tc = vector(nst)
let q = vector(nst)
let ph = vector(nst)
let ns1 = vector(nst)
let tg = vector(nst)
let att = 0
let ip = 0
while ip lt nrun
  let bq = pb[ip]
  let fq = pf[ip]
  let tq = pt[ip]
  alterparam band = $&bq
  alterparam fine = $&fq
  alterparam tv = $&tq
  alterparam fon = 1
  reset
  let tmx = tq/50
  let tmx = (tmx gt 20p)*20p + (tmx le 20p)*tmx
  let tstop = t0 + (nst - 1)*per + tq + 9n
  tran $&tmx $&tstop 0 $&tmx
  let np = length(time)
  let tt = time
  let t1 = tt[1,np-1]
  let t0v = tt[0,np-2]
  let big = 1
  * rises (rr_, rt_) and falls (fr_, ft_) at VDD/2, interpolated, 0 where none
  let vckv = v(ckv)
  let vstb = v(stb)
  let vstbp = v(xret.stbp)
  let vfdly = v(fdly)
  let vckg = v(ckg)
  foreach s vckv vstb vstbp vfdly vckg
    let vv = $s
    let v1 = vv[1,np-1]
    let v0 = vv[0,np-2]
    let rr_$s = (v1 gt vth) and (v0 le vth)
    let rt_$s = rr_$s*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
    let fr_$s = (v1 le vth) and (v0 gt vth)
    let ft_$s = fr_$s*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
  end
  * counter bits at retime's inputs: any crossing of 10 % or 90 % of VDD (cr_ the flags, ct_ the times)
  let vlo = 0.1*vddc
  let vhi = 0.9*vddc
  let vn0 = v(n0)
  let vn1 = v(n1)
  let vn2 = v(n2)
  let vn3 = v(n3)
  let vn4 = v(n4)
  let vn5 = v(n5)
  let vn6 = v(n6)
  foreach s vn0 vn1 vn2 vn3 vn4 vn5 vn6
    let vv = $s
    let v1 = vv[1,np-1]
    let v0 = vv[0,np-2]
    let cl_$s = ((v1 - vlo)*(v0 - vlo)) lt 0
    let ch_$s = ((v1 - vhi)*(v0 - vhi)) lt 0
    let cr_$s = cl_$s or ch_$s
    let ct_$s = cl_$s*(t0v + (vlo-v0)*(t1-t0v)/(v1-v0+1e-30)) + ch_$s*(t0v + (vhi-v0)*(t1-t0v)/(v1-v0+1e-30))
  end
  * per strobe k: its STB rise ts, retime's STBP rise tc (the masters close), the count read 6 ns after STB, the
  * FREF_DLY rise's phase in the CKV period (to the next CKV rise), the STB rises in its reference cycle
  let k = 0
  while k lt nst
    let wa = t0 + k*per - 1n
    let mw = (t1 ge wa) and (t1 lt (wa + per))
    let ts[k] = vecmin(rt_vstb*mw + (1 - rr_vstb*mw)*big)
    let ns1[k] = floor(mean(rr_vstb*mw)*length(rr_vstb*mw) + 0.5)
    let tg[k] = vecmin(rt_vckg*mw + (1 - rr_vckg*mw)*big)
    let m = t1 ge ts[k]
    let tc[k] = vecmin(rt_vstbp*m + (1 - rr_vstbp*m)*big)
    let tfd = vecmin(rt_vfdly*mw + (1 - rr_vfdly*mw)*big)
    let m = t1 gt tfd
    let tnx = vecmin(rt_vckv*m + (1 - rr_vckv*m)*big)
    let ph[k] = (tnx - tfd)/tq
    let tread = ts[k] + 6n
    let ii = floor(mean(tt lt tread)*np + 0.5)
    let q[k] = (v(cqa0)[ii] gt vth) + 2*(v(cqa1)[ii] gt vth) + 4*(v(cqa2)[ii] gt vth) + 8*(v(cqa3)[ii] gt vth) + 16*(v(cqa4)[ii] gt vth) + 32*(v(cqa5)[ii] gt vth) + 64*(v(cqa6)[ii] gt vth)
    let k = k + 1
  end
  * count errors (strobes 2 ...): the retimed difference, mod 128, against the CKV rises between the two strobes'
  * CKG rises (each CKG is the CKV rise whose index the count gives, snap's gate delay after it; a CKV rise can lie
  * within ps of STB, so rises between the STB rises are no reference); a reference cycle with other than one STB
  * rise is an error too
  let ne1 = 0
  let mb1 = 1
  let ma1 = 1
  let sf1 = 0
  let k = 1
  while k lt nst
    let mk = (t1 gt tg[k-1]) and (t1 le tg[k])
    let nck = floor(mean(rr_vckv*mk)*length(rr_vckv*mk) + 0.5)
    let dq = q[k] - q[k-1]
    let dq = dq - 128*floor(dq/128)
    let nck = nck - 128*floor(nck/128)
    let bad = 0
    if k ge 2
      if (dq ne nck) | (ns1[k] ne 1)
        let bad = 1
        let ne1 = ne1 + 1
      end
    end
    * capture margins: from the last counter-bit crossing before tc, and to the first after it
    let tl = 0
    let tfst = big
    foreach s vn0 vn1 vn2 vn3 vn4 vn5 vn6
      let mbf = (t1 gt (tc[k] - 2*tq)) and (t1 le tc[k])
      let a = vecmax(ct_$s*cr_$s*mbf)
      let tl = (a gt tl)*a + (a le tl)*tl
      let maf = (t1 gt tc[k]) and (t1 lt (tc[k] + 2*tq))
      let a = vecmin(ct_$s*cr_$s*maf + (1 - cr_$s*maf)*big)
      let tfst = (a lt tfst)*a + (a ge tfst)*tfst
    end
    let bef = tc[k] - tl
    let aft = tfst - tc[k]
    let mb1 = (bef lt mb1)*bef + (bef ge mb1)*mb1
    let ma1 = (aft lt ma1)*aft + (aft ge ma1)*ma1
    * STB after the last CKV fall before it
    let m = (t1 lt ts[k])
    let tlf = vecmax(ft_vckv*m)
    let sf = ts[k] - tlf
    let sf1 = (sf gt sf1)*sf + (sf le sf1)*sf1
    let befp = bef*1e12
    let aftp = aft*1e12
    let sfp = sf*1e12
    let tcp = (tc[k] - ts[k])*1e12
    let phk = ph[k]
    echo "run $&ip (attempt $&att) strobe $&k: FREF_DLY phase $&phk, STB $&sfp ps after the CKV fall, STBP $&tcp ps after STB, margin before $&befp ps, after $&aftp ps; count difference $&dq, CKV rises $&nck, error $&bad"
    let k = k + 1
  end
  * the largest gap between the swept phases (strobes 1 ...), round the period
  let gp1 = 0
  let i = 1
  while i lt nst
    let dmin = 1
    let j = 1
    while j lt nst
      if j ne i
        let d = ph[j] - ph[i]
        let d = d - floor(d)
        let dmin = (d lt dmin)*d + (d ge dmin)*dmin
      end
      let j = j + 1
    end
    let gp1 = (dmin gt gp1)*dmin + (dmin le gp1)*gp1
    let i = i + 1
  end
  let mr = (t1 gt tg[1])*(t1 le tg[nst-1])
  let rck = floor(mean(rr_vckv*mr)*length(mr) + 0.5)
  let fr[ip] = rck/(tg[nst-1] - tg[1])/1e6
  let frp = fr[ip]
  let mb1p = mb1*1e12
  let ma1p = ma1*1e12
  let sf1p = sf1*1e12
  echo "run $&ip (attempt $&att): band $&bq fine $&fq, CKV $&frp MHz between the CKG rises of strobes 1 and 9; $&ne1 count errors; margins before $&mb1p ps, after $&ma1p ps; phase gap $&gp1; STB at most $&sf1p ps after the CKV fall"
  if (gp1 gt 0.25) & (att = 0)
    * the short run's period was off (the ring drifts for tens of ns from its start): the run once more on the
    * period between its own strobes, and only that attempt counts
    let pt[ip] = (ts[nst-1] - ts[1])/rck
    let att = 1
  else
    let ce = ce + ne1
    let mb = (mb1 lt mb)*mb1 + (mb1 ge mb)*mb
    let ma = (ma1 lt ma)*ma1 + (ma1 ge ma)*ma
    let gp = (gp1 gt gp)*gp1 + (gp1 le gp)*gp
    let sfmax = (sf1 gt sfmax)*sf1 + (sf1 le sfmax)*sfmax
    let att = 0
    let ip = ip + 1
  end
  destroy all
end
let count_errors = ce
let mg = (mb lt ma)*mb + (mb ge ma)*ma
let capture_margin_ps = mg*1e12
* a sweep that leaves a gap over a quarter of a period has not swept the phase: no margin is claimed
if gp gt 0.25
  echo "the strobes' FREF_DLY phases leave a gap of $&gp of a CKV period: capture_margin_ps is set to -1"
  let capture_margin_ps = -1
end
let margin_before_ps = mb*1e12
let margin_after_ps = ma*1e12
let phase_gap = gp
let stb_after_fall_ps = sfmax*1e12
let f_near_900_mhz = fr[0]
let f_top_mhz = fr[nrun-1]
echo "count_errors = $&count_errors"
echo "capture_margin_ps = $&capture_margin_ps"
echo "margin_before_ps = $&margin_before_ps"
echo "margin_after_ps = $&margin_after_ps"
echo "phase_gap = $&phase_gap"
echo "stb_after_fall_ps = $&stb_after_fall_ps"
echo "f_near_900_mhz = $&f_near_900_mhz"
echo "f_top_mhz = $&f_top_mhz"
.endc
.end
