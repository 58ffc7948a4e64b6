* ==================================================================================================================
* dco.sp: sign-off bench of the oscillator (rows dco_low, dco_high, band_overlap), on transistors
* ==================================================================================================================
* Stimulus, loads and the figures (every band's codes and gain, the band step, the supply-ramp start): README
* section 4.5.

.param vs0 = {vdd}
.param tramp = 1u
.param band = 0
.param fine = 0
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

* ---- supplies: VDD for bias and logic buffers, VDDO for the dco alone (its power); flat unless vs0 = 0 (ramp run)
VDD  VDD  0 PWL(0 {vs0} {tramp} {vdd})
VDDO VDDO 0 PWL(0 {vs0} {tramp} {vdd})
VSS  VSS  0 0

* ---- logic inputs through kit buffers
VEN ens 0 PWL(0 {vs0} {tramp} {vdd})
XBEN ens VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
* BYP (the bias filter's bypass): low in the sweep runs, high for the first 40 us of the supply-ramp run (WAIT_BIAS)
.param byp0 = 0
VBYP byps 0 PWL(0 {byp0*vs0} {tramp} {byp0*vdd} 40u {byp0*vdd} 40.01u 0)
XBBYP byps VSS VSS VDD VDD BYP sky130_fd_sc_hd__buf_2
* band bits: band until tbs, then band2 = band + bstep (bstep = 0 except in the band-step run)
.param bstep = 0
.param tbs = 1
.param band2 = {band + bstep}
.param bc0 = {band2 - 2*floor(band2/2)}
.param bc1 = {floor(band2/2) - 2*floor(band2/4)}
.param bc2 = {floor(band2/4) - 2*floor(band2/8)}
.param bc3 = {floor(band2/8) - 2*floor(band2/16)}
.param bc4 = {floor(band2/16) - 2*floor(band2/32)}
VB0 bs0 0 PWL(0 {bb0*vdd} {tbs} {bb0*vdd} {tbs+100p} {bc0*vdd})
VB1 bs1 0 PWL(0 {bb1*vdd} {tbs} {bb1*vdd} {tbs+100p} {bc1*vdd})
VB2 bs2 0 PWL(0 {bb2*vdd} {tbs} {bb2*vdd} {tbs+100p} {bc2*vdd})
VB3 bs3 0 PWL(0 {bb3*vdd} {tbs} {bb3*vdd} {tbs+100p} {bc3*vdd})
VB4 bs4 0 PWL(0 {bb4*vdd} {tbs} {bb4*vdd} {tbs+100p} {bc4*vdd})
XBB0 bs0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_2
XBB1 bs1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
XBB2 bs2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
XBB3 bs3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
XBB4 bs4 VSS VSS VDD VDD B4 sky130_fd_sc_hd__buf_2
VF0 fs0 0 {ff0*vdd}
VF1 fs1 0 {ff1*vdd}
VF2 fs2 0 {ff2*vdd}
VF3 fs3 0 {ff3*vdd}
VF4 fs4 0 {ff4*vdd}
VF5 fs5 0 {ff5*vdd}
VF6 fs6 0 {ff6*vdd}
VF7 fs7 0 {ff7*vdd}
XBF0 fs0 VSS VSS VDD VDD F0 sky130_fd_sc_hd__buf_2
XBF1 fs1 VSS VSS VDD VDD F1 sky130_fd_sc_hd__buf_2
XBF2 fs2 VSS VSS VDD VDD F2 sky130_fd_sc_hd__buf_2
XBF3 fs3 VSS VSS VDD VDD F3 sky130_fd_sc_hd__buf_2
XBF4 fs4 VSS VSS VDD VDD F4 sky130_fd_sc_hd__buf_2
XBF5 fs5 VSS VSS VDD VDD F5 sky130_fd_sc_hd__buf_2
XBF6 fs6 VSS VSS VDD VDD F6 sky130_fd_sc_hd__buf_2
XBF7 fs7 VSS VSS VDD VDD F7 sky130_fd_sc_hd__buf_2

* ---- the blocks
.include spice/dco.spice
XBIAS EN BYP VBN VBP VDD VSS bias
XDCO B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 VBN VBP CKV VDDO VSS dco

* CKV load until the counter, snap and out_buf exist: a kit inv_4 input and 20 fF of route
XLD CKV VSS VSS VDD VDD ckvb sky130_fd_sc_hd__inv_4
CLD CKV VSS 20f

* ---- the ring's kick and its rails' start (ring nodes, not bias nodes): the rails start where the previous run ended,
* so the charge that VSN and VDP would couple into the 4 us bias filters at start does not shift VBN and VBP
* the ramp run's start kick: 10 fC into N1 every 0.5 us from 1.5 us (ikick = 0 elsewhere); it stands in for the
* noise that starts a real ring, which a slowly rising bias does not give a simulated one
.param ikick = 0
IKICK 0 xdco.n1 PULSE(0 {ikick} 1.5u 20p 20p 100p 0.5u)
.param vsn0 = 0.3
.param vdp0 = 1.7
.ic v(xdco.n1) = 0 v(xdco.vsn) = {vsn0} v(xdco.xring.vdp) = {vdp0}

.control
set num_threads=1
let fl = vector(32)
let fh = vector(32)
let vsb = vector(32)
let vpb = vector(32)
let pl = vector(32)
let ph = vector(32)
let nfail = 0
let vsnmin = 9
let sm = vector(6)
let vs = 0.3
let vp = 1.7
foreach fc 255 000
  alterparam fine = $fc
  let tprev = 0.5n
  let twin = 1.2n
  if ($fc = 0) & (fh[0] > 0)
    let tprev = 1/fh[0]/1e6
    let twin = tprev
  end
  foreach bs 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let bn = $bs
    alterparam band = $&bn
    let npass = 1
    if bn = 0
      let npass = 2
    end
    let ipass = 0
    while ipass < npass
      let ipass = ipass + 1
      alterparam vsn0 = $&vs
      alterparam vdp0 = $&vp
      reset
      let tmax = tprev/50
      let tstop = 1n + 5*twin*1.15
      tran $&tmax $&tstop 0 $&tmax
      let tsw = tstop/2
      meas tran vmax max v(ckv) from=$&tsw to=$&tstop
      meas tran vmin min v(ckv) from=$&tsw to=$&tstop
      let f = 0
      let p = 0
      * oscillating = full swing and at least 5 rises (counted on the vector, so no measure fails when it is not)
      let mid = (vmax + vmin)/2
      let xck = v(ckv) gt mid
      let nck = length(xck)
      let dck = xck[1,nck-1] - xck[0,nck-2]
      let nr = mean(dck gt 0.5)*(nck - 1)
      if (vmax - vmin > 1.2) & (nr >= 5)
        meas tran t4 when v(ckv)=$&mid rise=2
        meas tran t8 when v(ckv)=$&mid rise=4
        meas tran iav avg i(vddo) from=$&t4 to=$&t8
        meas tran vsup avg v(vddo) from=$&t4 to=$&t8
        meas tran vsa avg v(xdco.vsn) from=$&t4 to=$&t8
        meas tran vpa avg v(xdco.xring.vdp) from=$&t4 to=$&t8
        let f = 2/(t8 - t4)
        let p = -iav*vsup
        let tprev = (t8 - t4)/2
        let twin = tprev
        let vs = vsa
        if vsa < vsnmin
          let vsnmin = vsa
        end
        let vp = vpa
      else
        * no oscillation: placeholders, so that every measure of the deck prints in a run that failed
        meas tran t4 find v(ckv) at=1n
        meas tran t8 find v(ckv) at=1n
        meas tran iav find i(vddo) at=1n
        meas tran vsup find v(vddo) at=1n
        meas tran vsa find v(xdco.vsn) at=1n
        meas tran vpa find v(xdco.xring.vdp) at=1n
        let nfail = nfail + 1
      end
    end
    let vsb[bn] = vs
    let vpb[bn] = vp
    if $fc = 255
      let fh[bn] = f/1e6
      let ph[bn] = p*1e3
    else
      let fl[bn] = f/1e6
      let pl[bn] = p*1e3
    end
  end
end

* per band: both codes and the DCO gain (kHz a fine LSB)
let fmin = 1e9
let fmax = 0
let dbest = 1e9
let pbest = 0
let fbest = 0
let bn = 0
foreach bs 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let a = fh[bn]
  let b = fl[bn]
  let k = (a - b)/255*1e3
  echo "f_b{$bs}_f255_mhz = $&a"
  echo "f_b{$bs}_f000_mhz = $&b"
  echo "kdco_b{$bs}_khz = $&k"
  if a > fmax
    let fmax = a
  end
  if b > fmax
    let fmax = b
  end
  if a < fmin
    let fmin = a
  end
  if b < fmin
    let fmin = b
  end
  let d = abs(a - 900)
  if d < dbest
    let dbest = d
    let pbest = ph[bn]
    let fbest = a
  end
  let d = abs(b - 900)
  if d < dbest
    let dbest = d
    let pbest = pl[bn]
    let fbest = b
  end
  let bn = bn + 1
end

* overlap of adjacent bands, both of which reach into 450..900 MHz, as a share of the narrower band
let ovmin = 1e9
let npair = 0
let bn = 0
while bn < 31
  let lo1 = fl[bn]
  let hi1 = fh[bn]
  let lo2 = fl[bn+1]
  let hi2 = fh[bn+1]
  if hi1 < lo1
    let lo1 = fh[bn]
    let hi1 = fl[bn]
  end
  if hi2 < lo2
    let lo2 = fh[bn+1]
    let hi2 = fl[bn+1]
  end
  if (hi1 >= 450) & (lo1 <= 900) & (hi2 >= 450) & (lo2 <= 900)
    let top = hi1
    if hi2 < top
      let top = hi2
    end
    let bot = lo1
    if lo2 > bot
      let bot = lo2
    end
    let wn = hi1 - lo1
    if hi2 - lo2 < wn
      let wn = hi2 - lo2
    end
    let ov = -1
    if wn > 0
      let ov = (top - bot)/wn
    end
    if ov < ovmin
      let ovmin = ov
    end
    let npair = npair + 1
  end
  let bn = bn + 1
end
if npair = 0
  let ovmin = 0
end

let sm[0] = fmin
let sm[1] = fmax
let sm[2] = ovmin
let sm[3] = pbest
let sm[4] = fbest

* band step: band 15 -> 16 at fine 128 (four bits' plates go off, the most that turn off in one step) at tbs = 20 ns,
* from the operating point with the rails at band 15's levels; the frequency over 16 rises from each 10 ns after the
* step against the window at 150 ns (its end value): bandstep_drift_ppm is the largest deviation from 50 ns on,
* bandstep_settle_ns the first time after which every window stays within 20 ppm. Step <= 1/50 of a period.
alterparam fine = 128
alterparam band = 15
alterparam bstep = 1
alterparam tbs = 20n
let vs = (vsb[15] + vsb[16])/2
let vp = (vpb[15] + vpb[16])/2
alterparam vsn0 = $&vs
alterparam vdp0 = $&vp
* no oscillation at band 16 in the sweep (a start-up that fails): no band-step run, failure values printed
let fsum = fh[16] + fl[16]
let fstep = 0
let dmax = 1e6
let tset = 999
if fsum > 0
let tper = 2/fsum/1e6
let tmax = tper/50
let tstop = 20n + 160n + 20*tper
reset
tran $&tmax $&tstop 0 $&tmax
meas tran smax max v(ckv) from=100n to=$&tstop
meas tran smin min v(ckv) from=100n to=$&tstop
let smid = (smax + smin)/2
let wf = vector(16)
let iw = 0
while iw < 16
  let td = 20n + (iw + 1)*10n
  meas tran wa when v(ckv)=$&smid rise=1 td=$&td
  meas tran wb when v(ckv)=$&smid rise=17 td=$&td
  let wf[iw] = 16/(wb - wa)
  let iw = iw + 1
end
let fend = wf[14]
let dmax = 0
let tset = 10
let iw = 0
while iw < 14
  let dv = abs(wf[iw] - fend)/fend*1e6
  if (iw >= 4) & (dv > dmax)
    let dmax = dv
  end
  if dv > 20
    let tset = (iw + 2)*10
  end
  let iw = iw + 1
end
let fstep = fend/1e6
end
echo "bandstep_f_mhz = $&fstep"
echo "bandstep_drift_ppm = $&dmax"
echo "bandstep_settle_ns = $&tset"
* the fine DAC's headroom: the least VSN (mean over a run) of the sweep, and a unit's VDsat at the step run's
* operating point (its gate VBD does not depend on VSN)
op
let vdsat = @m.xdco.xdac.xmu7.msky130_fd_pr__nfet_01v8[vdsat]
let vbd = v(xdco.xdac.vbd)
echo "vsn_min_v = $&vsnmin"
echo "dac_vdsat_v = $&vdsat"
echo "dac_vbd_v = $&vbd"
alterparam bstep = 0
alterparam tbs = 1

* start of the whole thing from a supply ramp (0 to vdd in 1 us; EN follows the supply; BYP high, so the bias
* filters' resistors are bypassed as in WAIT_BIAS): band 31, fine 0. The run stops once the bias is up (VBP below
* 0.6 V, the header on) and goes on for 0.3 us; started = CKV swings full rail in the last 0.2 us and has risen at least 11
* times; t_start = its 10th rise. A bias that never comes up runs the whole 30 us with the ring still (cheap).
* Only the start is judged here (no frequency is taken from it): trap at reltol 1e-2 (Gear damps the ring's start
* at these steps: at tt and slow it had not started 0.3 us after the bias was up), steps of at most 2 ns
* (doc/notes/dco-ramp-start-vbp.md: a fixed 20 us window at trap cost over 20 min of CPU at fast).
alterparam vs0 = 0
alterparam byp0 = 1
alterparam band = 31
alterparam fine = 0
alterparam vsn0 = 0
alterparam ikick = 100u
alterparam vdp0 = 0
reset
option reltol=1e-2
stop when time > 1.2u when v(vbp) < 0.6
tran 2n 30u 0 2n
meas tran tbias max time
let tend = tbias + 0.3u
if tbias < 29.9u
  delete all
  stop when time > $&tend
  resume
end
meas tran trun max time
let twin = trun - 0.2u
meas tran rmax max v(ckv) from=$&twin to=$&trun
meas tran rmin min v(ckv) from=$&twin to=$&trun
let started = 0
let tstart = 30
let rmid = (rmax + rmin)/2
let xck = v(ckv) gt rmid
let nck = length(xck)
let dck = xck[1,nck-1] - xck[0,nck-2]
let nr = mean(dck gt 0.5)*(nck - 1)
if (rmax - rmin > 1.2) & (nr >= 11) & (tbias < 29.9u)
  let started = 1
  meas tran tst when v(ckv)=$&rmid rise=10
  let tstart = tst*1e6
else
  meas tran tst find v(ckv) at=1n
end
echo "ramp_started = $&started"
echo "ramp_t_start_us = $&tstart"

let fmin = sm[0]
let fmax = sm[1]
let ovmin = sm[2]
let pbest = sm[3]
let fbest = sm[4]
if (nfail > 0) | (started = 0)
  let fmax = 0
  let fmin = 99999
  let ovmin = 0
end
echo "f_low_mhz = $&fmin"
echo "f_high_mhz = $&fmax"
echo "overlap_min = $&ovmin"
echo "p_mw = $&pbest"
echo "f_p_mhz = $&fbest"
echo "bands_failed = $&nfail"
.endc
.end
