* ==================================================================================================================
* snap_tb.sp: the clock gate that picks one CKV edge a reference cycle (xschem/snap.sch), at two CKV rates
* ==================================================================================================================
* Stimulus, loads and the figures (ckg_per_cycle_min/_max, t_arm_ps, t_stb_ns, p_mw): README section 4.5.

.param per=20n t0=10n ncyc=17
.param tv9={per/(18+1/16)} tv4={per/(9+1/16)}
.csparam per={per}
.csparam t0={t0}
.csparam ncyc={ncyc}
.csparam vddc={vdd}

vd9 vd9 0 {vdd}
vd4 vd4 0 {vdd}
vdrv vdrv 0 {vdd}

* ---- FREF_DLY from the DTC (kit buf_2), one driver for each snap
vfd fds 0 PULSE(0 {vdd} {t0} 100p 100p 5n {per})
xbf9 fds 0 0 vdrv vdrv fd9 sky130_fd_sc_hd__buf_2
xbf4 fds 0 0 vdrv vdrv fd4 sky130_fd_sc_hd__buf_2
* ---- CKV from the DCO's output buffer (kit buf_4); first rise 0.3 ns after the first FREF_DLY source edge
vc9 cvs9 0 PULSE(0 {vdd} {t0+0.3n-10*tv9} 100p 100p {tv9/2-100p} {tv9})
vc4 cvs4 0 PULSE(0 {vdd} {t0+0.3n-5*tv4} 100p 100p {tv4/2-100p} {tv4})
xbc9 cvs9 0 0 vdrv vdrv ckv9 sky130_fd_sc_hd__buf_4
xbc4 cvs4 0 0 vdrv vdrv ckv4 sky130_fd_sc_hd__buf_4

x9 fd9 ckv9 ckg9 stb9 st9 vd9 0 snap
x4 fd4 ckv4 ckg4 stb4 st4 vd4 0 snap

* ---- next stages: the TDC input stage, the retime strobe buffer
xa9 st9 ckg9 sp9 sn9 cki9 vdrv 0 tdc_align
csp9 sp9 0 10f
csn9 sn9 0 10f
cci9 cki9 0 40f
xa4 st4 ckg4 sp4 sn4 cki4 vdrv 0 tdc_align
csp4 sp4 0 10f
csn4 sn4 0 10f
cci4 cki4 0 40f
xs9 stb9 0 0 vdrv vdrv sbo9 sky130_fd_sc_hd__buf_4
cs9 stb9 0 10f
xs4 stb4 0 0 vdrv vdrv sbo4 sky130_fd_sc_hd__buf_4
cs4 stb4 0 10f

.option method=trap reltol=1e-4
* ---- step at most 20 ps: 1/55 of the 903.1 MHz CKV period
.tran 2p {t0+ncyc*per} 0 20p

.control
run
* .csparam values carry rounding (110 comes back as 110 + 1e-14): count with a rounded copy
let ncy = floor(ncyc + 0.5)
let vth = vddc/2
let np = length(time)
let tt = time
let t1 = tt[1,np-1]
let t0v = tt[0,np-2]
let ck1v9 = v(x9.ck1)
let ck1v4 = v(x4.ck1)
let ckvv9 = v(ckv9)
let ckvv4 = v(ckv4)
let fdv9 = v(fd9)
let fdv4 = v(fd4)
let ckgv9 = v(ckg9)
let ckgv4 = v(ckg4)
let stbv9 = v(stb9)
let stbv4 = v(stb4)
* rising crossings of VDD/2: rt_X = crossing time where a rise ends, else 0
foreach s ck1v9 ck1v4 ckvv9 ckvv4 fdv9 fdv4 ckgv9 ckgv4 stbv9 stbv4
  let vv = $s
  let v1 = vv[1,np-1]
  let v0 = vv[0,np-2]
  let r = (v1 gt vth) and (v0 le vth)
  let rt_$s = r*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
  let rr_$s = r
end
let big = 1
let cmin = 99
let cmax = -1
let tarm = 1
let tskip = -1
let tstb = 0
let dsts = 0
let dckg = 0
let nmeas = 0
let stqv9 = v(x9.stq)
let stqv4 = v(x4.stq)
let ckqv9 = v(x9.ckq)
let ckqv4 = v(x4.ckq)
foreach s stqv9 stqv4 ckqv9 ckqv4
  let vv = $s
  let v1 = vv[1,np-1]
  let v0 = vv[0,np-2]
  let r = (v1 gt vth) and (v0 le vth)
  let rt_$s = r*(t0v + (vth-v0)*(t1-t0v)/(v1-v0+1e-30))
  let rr_$s = r
end
foreach i 9 4
  let k = 1
  while k lt ncy
    let wa = t0 + k*per - 1n
    let wb = wa + per
    let mw = (t1 ge wa) and (t1 lt wb)
    let tf = vecmax(rt_fdv$i*mw)
    let mc = (t1 ge tf) and (t1 lt wb)
    let nc = floor(mean(rr_ckgv$i*mc)*length(mc) + 0.5)
    let cmin = (nc lt cmin)*nc + (nc ge cmin)*cmin
    let cmax = (nc gt cmax)*nc + (nc le cmax)*cmax
    if nc ge 1
      let tg = vecmin(rt_ckgv$i*mc + (1-rr_ckgv$i*mc)*big)
      let m1 = (t1 ge tf) and (t1 le tg)
      let tk1 = vecmax(rt_ck1v$i*m1)
      let m2 = (t1 ge (tf-3n)) and (t1 le tk1)
      let tcv = vecmax(rt_ckvv$i*m2)
      let m3 = (t1 ge (tf-3n)) and (t1 lt (tcv-10p))
      let tpv = vecmax(rt_ckvv$i*m3)
      let ta = tcv - tf
      let tarm = (ta lt tarm)*ta + (ta ge tarm)*tarm
      let tp = tpv - tf
      let tsq = vecmin(rt_stqv$i*mc + (1-rr_stqv$i*mc)*big)
      let tcq = vecmin(rt_ckqv$i*mc + (1-rr_ckqv$i*mc)*big)
      let dsts = dsts + tsq - tf
      let dckg = dckg + tcq - tcv
      let nmeas = nmeas + 1
      let tskip = (tp gt tskip)*tp + (tp le tskip)*tskip
      let ns = floor(mean(rr_stbv$i*mc)*length(mc) + 0.5)
      if ns ge 1
        let tsb = vecmin(rt_stbv$i*mc + (1-rr_stbv$i*mc)*big) - tf
        let tstb = (tsb gt tstb)*tsb + (tsb le tstb)*tstb
      else
        let tstb = 1
      end
    end
    let k = k + 1
  end
end
let ckg_per_cycle_min = cmin
let ckg_per_cycle_max = cmax
let t_arm_ps = tarm*1e12
let t_skip_ps = tskip*1e12
let t_stb_ns = tstb*1e9
let dsts_ps = dsts/nmeas*1e12
let dckg_ps = dckg/nmeas*1e12
echo "replica: FREF_DLY rise to STQ rise $&dsts_ps ps, CKV rise to CKQ rise $&dckg_ps ps (means)"
echo "ckg_per_cycle_min = $&ckg_per_cycle_min"
echo "ckg_per_cycle_max = $&ckg_per_cycle_max"
echo "t_arm_ps = $&t_arm_ps"
echo "arming bracket: the latest CKV rise passed over came $&t_skip_ps ps after FREF_DLY"
echo "t_stb_ns = $&t_stb_ns"
let p9 = integ(-v(vd9)*i(vd9))
let p4 = integ(-v(vd4)*i(vd4))
let tw = tt[np-1]
let p9m = p9[np-1]/tw*1e3
let p4m = p4[np-1]/tw*1e3
let p_mw = (p9m gt p4m)*p9m + (p9m le p4m)*p4m
echo "power: 903.1 MHz snap $&p9m mW, 453.1 MHz snap $&p4m mW"
echo "p_mw = $&p_mw"
.endc
.end
