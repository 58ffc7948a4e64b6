* ==================================================================================================================
* r2_timing.sp: count-capture timing from the reference to the logic's capture registers (design review R2)
* ==================================================================================================================
* Stimulus, loads and the figures (setup_margin_ns, hold_margin_ns, count_errors, stb_after_fref_ns): README
* section 4.5. CPU of one run (both CKV rates, one thread): 763 s at slow, 736 s at fast (runs/cpu-slow.txt).

.param per=20n t0=2n tr=250p
* PULSE edges are 0-100 %: 250 ps gives 200 ps 10-90 %; 45 % duty at 50 %: high for pw + tr
.param pw45={0.45*per-tr}
* CKV rate of the run (the second run sets 268.75e6 by alterparam)
.param fck=443.75e6
.param tv={1/fck}
.param tek=100p
* DTC delay range at the corner (from VDD: slow 1.71 V, fast 1.89 V, tt 1.8 V)
.param dmin={vdd < 1.75 ? 1.0n : (vdd > 1.85 ? 0.8n : 0.9n)}
.param dmax={vdd < 1.75 ? 9.5n : (vdd > 1.85 ? 5.0n : 6.5n)}
.param dmid={(dmin+dmax)/2}
* FREF_DLY source: 100 ps edges, high 6 ns; its 50 % point a delay after the REFIN source's 50 % point
.param te=100p th=6n
.param ncyc=18
.csparam per={per}
.csparam t0={t0}
.csparam ncyc={ncyc}
.csparam vddc={vdd}
.csparam tr={tr}

VDD vdd 0 {vdd}

* ---- reference behind 50 ohm
VREF rs 0 PULSE(0 {vdd} {t0} {tr} {tr} {pw45} {per})
RREF rs refin 50
* ---- EN (driven by the system, not the logic) through a kit buf_2, high before the first reference edge
VEN ens 0 PWL(0 0 0.5n 0 0.6n {vdd})
XBEN ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XREF refin fref_p clk_refa en vdd 0 ref_buf
* ---- FREF_P into the DTC line's first stage (a kit inv_2 stands for it) and its route
XLFP fref_p 0 0 vdd vdd fpo sky130_fd_sc_hd__inv_2
CFP fref_p 0 10f
CFPO fpo 0 5f

* start of each FREF_DLY source rise: REFIN 50 % point + delay - te/2
.param r0={t0+0*per+tr/2-te/2+dmid}
.param r1={t0+1*per+tr/2-te/2+dmin}
.param r2={t0+2*per+tr/2-te/2+dmax}
.param r3={t0+3*per+tr/2-te/2+dmin}
.param r4={t0+4*per+tr/2-te/2+dmax}
.param r5={t0+5*per+tr/2-te/2+dmin}
.param r6={t0+6*per+tr/2-te/2+dmax}
.param r7={t0+7*per+tr/2-te/2+dmin}
.param r8={t0+8*per+tr/2-te/2+dmax}
.param r9={t0+9*per+tr/2-te/2+dmax}
.param r10={t0+10*per+tr/2-te/2+dmin}
.param r11={t0+11*per+tr/2-te/2+dmax}
.param r12={t0+12*per+tr/2-te/2+dmin}
.param r13={t0+13*per+tr/2-te/2+dmax}
.param r14={t0+14*per+tr/2-te/2+dmin}
.param r15={t0+15*per+tr/2-te/2+dmax}
.param r16={t0+16*per+tr/2-te/2+dmin}
.param r17={t0+17*per+tr/2-te/2+dmid}
VFD fds 0 PWL(0 0
+ {r0} 0 {r0+te} {vdd} {r0+th} {vdd} {r0+th+te} 0
+ {r1} 0 {r1+te} {vdd} {r1+th} {vdd} {r1+th+te} 0
+ {r2} 0 {r2+te} {vdd} {r2+th} {vdd} {r2+th+te} 0
+ {r3} 0 {r3+te} {vdd} {r3+th} {vdd} {r3+th+te} 0
+ {r4} 0 {r4+te} {vdd} {r4+th} {vdd} {r4+th+te} 0
+ {r5} 0 {r5+te} {vdd} {r5+th} {vdd} {r5+th+te} 0
+ {r6} 0 {r6+te} {vdd} {r6+th} {vdd} {r6+th+te} 0
+ {r7} 0 {r7+te} {vdd} {r7+th} {vdd} {r7+th+te} 0
+ {r8} 0 {r8+te} {vdd} {r8+th} {vdd} {r8+th+te} 0
+ {r9} 0 {r9+te} {vdd} {r9+th} {vdd} {r9+th+te} 0
+ {r10} 0 {r10+te} {vdd} {r10+th} {vdd} {r10+th+te} 0
+ {r11} 0 {r11+te} {vdd} {r11+th} {vdd} {r11+th+te} 0
+ {r12} 0 {r12+te} {vdd} {r12+th} {vdd} {r12+th+te} 0
+ {r13} 0 {r13+te} {vdd} {r13+th} {vdd} {r13+th+te} 0
+ {r14} 0 {r14+te} {vdd} {r14+th} {vdd} {r14+th+te} 0
+ {r15} 0 {r15+te} {vdd} {r15+th} {vdd} {r15+th+te} 0
+ {r16} 0 {r16+te} {vdd} {r16+th} {vdd} {r16+th+te} 0
+ {r17} 0 {r17+te} {vdd} {r17+th} {vdd} {r17+th+te} 0)
XBFD fds 0 0 vdd vdd fdly sky130_fd_sc_hd__buf_2
CFD fdly 0 5f

* ---- CKV from the DCO's output buffer; first source rise 0.3 ns after the first REFIN source edge
VCK cks 0 PULSE(0 {vdd} {t0+0.3n} {tek} {tek} {tv/2-tek} {tv})
XBCK cks 0 0 vdd vdd ckv sky130_fd_sc_hd__buf_4
CCK ckv 0 15f

XSNAP fdly ckv ckg stb start vdd 0 snap
CSTB stb 0 5f
CST start 0 3f
CCG ckg 0 3f
* ---- snap's next stage: the TDC's edge aligner, its outputs loaded as by the line (10 fF SP, SN; 40 fF CKI)
XAL start ckg sp sn cki vdd 0 tdc_align
CSP sp 0 10f
CSN sn 0 10f
CCI cki 0 40f

* ---- the counter and retime: the levels above their leaf cells
XCNT ckv n0 n1 n2 n3 n4 n5 n6 vdd 0 cnt_tspc
XRET stb ckv n0 n1 n2 n3 n4 n5 n6 q0 q1 q2 q3 q4 q5 q6 rlost vdd 0 retime

* ---- the logic: clock through a kit clkbuf_4, each count bit through a kit buf_1 into a dfxtp_1
XLCK clk_refa 0 0 vdd vdd clkl sky130_fd_sc_hd__clkbuf_4
CLCK clkl 0 10f
XLQ0 q0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
XLQ1 q1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
XLQ2 q2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
XLQ3 q3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
XLQ4 q4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
XLQ5 q5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
XLQ6 q6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_1
XLRL rlost 0 0 vdd vdd rlo sky130_fd_sc_hd__buf_1
CD0 d0 0 5f
CD1 d1 0 5f
CD2 d2 0 5f
CD3 d3 0 5f
CD4 d4 0 5f
CD5 d5 0 5f
CD6 d6 0 5f
XF0 clkl d0 0 0 vdd vdd c0 sky130_fd_sc_hd__dfxtp_1
XF1 clkl d1 0 0 vdd vdd c1 sky130_fd_sc_hd__dfxtp_1
XF2 clkl d2 0 0 vdd vdd c2 sky130_fd_sc_hd__dfxtp_1
XF3 clkl d3 0 0 vdd vdd c3 sky130_fd_sc_hd__dfxtp_1
XF4 clkl d4 0 0 vdd vdd c4 sky130_fd_sc_hd__dfxtp_1
XF5 clkl d5 0 0 vdd vdd c5 sky130_fd_sc_hd__dfxtp_1
XF6 clkl d6 0 0 vdd vdd c6 sky130_fd_sc_hd__dfxtp_1

.option method=trap klu
* ---- step at most 20 ps: 1/112 of the 443.75 MHz CKV period, 1/10 of the REFIN edge
.tran 20p {t0+ncyc*per+3n} 0 20p

.control
* worst values so far, carried from run to run as variables (each run's plot is destroyed after it)
set sw_s = 1
set hw_s = 1
set ne_s = 0
set ts_s = 0
set dl_s = 1
set dh_s = 0
foreach fk 443.75e6 268.75e6
  alterparam fck=$fk
  reset
  run
  let ncy = floor(ncyc + 0.5)
  let sw = $sw_s
  let hw = $hw_s
  let nerr = $ne_s
  let tstbw = $ts_s
  let dlo = $dl_s
  let dhi = $dh_s
  let vth = vddc/2
  let np = length(time)
  let tt = time
  let t1 = tt[1,np-1]
  let t0v = tt[0,np-2]
  let big = 1
  * rising (rt_, rr_) and any (at_, ar_) crossings of VDD/2, interpolated; 0 where none
  let vrefin = v(refin)
  let vclkl = v(clkl)
  let vstb = v(stb)
  let vckv = v(ckv)
  let vfdly = v(fdly)
  foreach s vrefin vclkl vstb vckv vfdly
    let vv = $s
    let v1 = vv[1,np-1]
    let v0 = vv[0,np-2]
    let rr_$s = (v1 gt vth) and (v0 le vth)
    let rt_$s = rr_$s*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
  end
  let vd0 = v(d0)
  let vd1 = v(d1)
  let vd2 = v(d2)
  let vd3 = v(d3)
  let vd4 = v(d4)
  let vd5 = v(d5)
  let vd6 = v(d6)
  foreach s vd0 vd1 vd2 vd3 vd4 vd5 vd6
    let vv = $s
    let v1 = vv[1,np-1]
    let v0 = vv[0,np-2]
    let ar_$s = ((v1 gt vth) and (v0 le vth)) or ((v1 le vth) and (v0 gt vth))
    let at_$s = ar_$s*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
  end
  * per reference cycle k: REFIN rise tref[k], capture clock rise tck[k], the cycle's strobe ts[k]
  let tref = vector(ncy+1)
  let tck = vector(ncy+1)
  let ts = vector(ncy)
  let cap = vector(ncy)
  let k = 0
  while k le ncy
    let wa = t0 + k*per - 1n
    let wb = wa + per
    let mw = (t1 ge wa) and (t1 lt wb)
    let tref[k] = vecmin(rt_vrefin*mw + (1-rr_vrefin*mw)*big)
    let mc = (t1 ge tref[k]) and (t1 lt (tref[k] + per/2))
    let tck[k] = vecmin(rt_vclkl*mc + (1-rr_vclkl*mc)*big)
    let k = k + 1
  end
  let k = 0
  while k lt ncy
    let m = t1 ge tref[k]
    let ts[k] = vecmin(rt_vstb*m + (1-rr_vstb*m)*big)
    let mf = (t1 ge tref[k]) and (t1 lt tref[k+1])
    let tfd = vecmin(rt_vfdly*mf + (1-rr_vfdly*mf)*big) - tref[k]
    * strobes in this reference cycle: exactly one
    let nst = floor(mean(rr_vstb*mf)*length(mf) + 0.5)
    if k ge 1
      let dlo = (tfd lt dlo)*tfd + (tfd ge dlo)*dlo
      let dhi = (tfd gt dhi)*tfd + (tfd le dhi)*dhi
      let tsa = ts[k] - tref[k]
      let tstbw = (tsa gt tstbw)*tsa + (tsa le tstbw)*tstbw
      if nst ne 1
        let nerr = nerr + 1
      end
    end
    * the count that the clock after cycle k captured: the flops' Q 1.5 ns after that clock
    let tsm = tck[k+1] + 1.5n
    let ii = floor(mean(tt lt tsm)*np + 0.5)
    let cap[k] = (v(c0)[ii] gt vth) + 2*(v(c1)[ii] gt vth) + 4*(v(c2)[ii] gt vth) + 8*(v(c3)[ii] gt vth) + 16*(v(c4)[ii] gt vth) + 32*(v(c5)[ii] gt vth) + 64*(v(c6)[ii] gt vth)
    let k = k + 1
  end
  * count differences against CKV rises between strobes, cycles 2..ncy-1
  let ne1 = 0
  let k = 2
  while k lt ncy
    let mk = (t1 gt ts[k-1]) and (t1 le ts[k])
    let nck = floor(mean(rr_vckv*mk)*length(mk) + 0.5)
    let dc = cap[k] - cap[k-1]
    let dc = dc + 128*(dc lt 0)
    let nck = nck - 128*floor(nck/128)
    if dc ne nck
      let ne1 = ne1 + 1
    end
    let k = k + 1
  end
  let nerr = nerr + ne1
  * setup: clocks 2..ncy, last change in (tck[j-1], tck[j]); hold: clocks 1..ncy-1, first change in (tck[j], tck[j+1])
  let swr = 1
  let hwr = 1
  let j = 1
  while j le ncy
    let ms = (t1 gt tck[j-1]) and (t1 lt tck[j])
    let mh = (t1 ge tck[j]) and (t1 lt tck[j] + per)
    let tlast = 0
    let tfirst = big
    foreach s vd0 vd1 vd2 vd3 vd4 vd5 vd6
      let a = vecmax(at_$s*ms)
      let tlast = (a gt tlast)*a + (a le tlast)*tlast
      let b = vecmin(at_$s*mh + (1-ar_$s*mh)*big)
      let tfirst = (b lt tfirst)*b + (b ge tfirst)*tfirst
    end
    if j ge 2
      if tlast gt 0
        let su = tck[j] - tlast
        let swr = (su lt swr)*su + (su ge swr)*swr
      end
    end
    if j lt ncy
      if tfirst lt big
        let ho = tfirst - tck[j]
        let hwr = (ho lt hwr)*ho + (ho ge hwr)*hwr
      end
    end
    let j = j + 1
  end
  let sw = (swr lt sw)*swr + (swr ge sw)*sw
  let hw = (hwr lt hw)*hwr + (hwr ge hw)*hw
  let swr_ns = swr*1e9
  let hwr_ns = hwr*1e9
  let tclk = (tck[1] - tref[1])*1e9
  echo "run CKV $fk Hz: setup $&swr_ns ns, hold $&hwr_ns ns, count mismatches $&ne1, REFIN to capture clock $&tclk ns"
  set sw_s = "$&sw"
  set hw_s = "$&hw"
  set ne_s = "$&nerr"
  set ts_s = "$&tstbw"
  set dl_s = "$&dlo"
  set dh_s = "$&dhi"
  destroy all
end
let sw = $sw_s
let hw = $hw_s
let nerr = $ne_s
let tstbw = $ts_s
let dlo = $dl_s
let dhi = $dh_s
let setup_margin_ns = sw*1e9
let hold_margin_ns = hw*1e9
let count_errors = nerr
let stb_after_fref_ns = tstbw*1e9
let dlo_ns = dlo*1e9
let dhi_ns = dhi*1e9
echo "REFIN rise to FREF_DLY rise at snap: $&dlo_ns to $&dhi_ns ns over the measured cycles"
echo "setup_margin_ns = $&setup_margin_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "count_errors = $&count_errors"
echo "stb_after_fref_ns = $&stb_after_fref_ns"
.endc
.end
