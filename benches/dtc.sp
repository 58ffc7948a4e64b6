* ==================================================================================================================
* dtc.sp: sign-off bench of the DTC (rows dtc_range, dtc_step, dtc_inl; the latch margin without a row): delay against
* code, a code a reference cycle, as the logic drives it; plain runs sweep the range codes, samples one period's codes
* ==================================================================================================================

.param tcyc = 20n
* 1 in a mismatch sample (the kit's switch, set by signoff's header): the run then sweeps the INL codes only
.csparam mcs = {MC_MM_SWITCH}
.csparam vddc = {vdd}

* ---- supplies: the DTC alone on VDD (its power), the bench's drivers on VDDB ----
vdd   VDD  0 {vdd}
vddb  VDDB 0 {vdd}
vss   VSS  0 0

* ---- FREF_P: 50 ohm source, 200 ps edges, high 6 ns, into kit buffers standing for ref_buf's last stages ----
vref  REFS 0 pulse(0 {vdd} 1n 200p 200p 5.8n {tcyc})
rref  REFS REFB 50
xrb1  REFB VSS VSS VDDB VDDB REFC sky130_fd_sc_hd__buf_2
xrb2  REFC VSS VSS VDDB VDDB FREF_P sky130_fd_sc_hd__buf_4

* ---- code bits from the logic: a source each (written by the control section) through a kit buf_2 ----
vc0 CS0 0 pwl(0 0 1 0)
vc1 CS1 0 pwl(0 0 1 0)
vc2 CS2 0 pwl(0 0 1 0)
vc3 CS3 0 pwl(0 0 1 0)
vc4 CS4 0 pwl(0 0 1 0)
vc5 CS5 0 pwl(0 0 1 0)
vc6 CS6 0 pwl(0 0 1 0)
vc7 CS7 0 pwl(0 0 1 0)
xcb0 CS0 VSS VSS VDDB VDDB C0 sky130_fd_sc_hd__buf_2
xcb1 CS1 VSS VSS VDDB VDDB C1 sky130_fd_sc_hd__buf_2
xcb2 CS2 VSS VSS VDDB VDDB C2 sky130_fd_sc_hd__buf_2
xcb3 CS3 VSS VSS VDDB VDDB C3 sky130_fd_sc_hd__buf_2
xcb4 CS4 VSS VSS VDDB VDDB C4 sky130_fd_sc_hd__buf_2
xcb5 CS5 VSS VSS VDDB VDDB C5 sky130_fd_sc_hd__buf_2
xcb6 CS6 VSS VSS VDDB VDDB C6 sky130_fd_sc_hd__buf_2
xcb7 CS7 VSS VSS VDDB VDDB C7 sky130_fd_sc_hd__buf_2

* ---- the drawn DTC (signoff supplies its extracted netlist), and snap's input as its load (a kit inv_2 and 10 fF
* of wire) ----
xdtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS dtc
xload FREF_DLY VSS VSS VDDB VDDB SNAPIN sky130_fd_sc_hd__inv_2
cload FREF_DLY 0 10f

* ---- time step: trtol = 1 under a 400 ps ceiling, 1/50 of a cycle (doc/notes/dtc-bench-timestep-trtol.md); KLU:
* the same time points and delays as Sparse, 1.5 to 1.9x faster (doc/notes/cpu-dtc-klu.md) ----
.options method=trap trtol=1 klu
.tran 10p 2.003u 0 400p

.control
* ---- the code schedule ----
* plain run: warm-up, then 0, 255, 0, 32, 64, ..., 224, 252 (nr cycles); mismatch sample: warm-up, then 0, 1, 2, ...
let mm = 0
if mcs > 0.5
  let mm = 1
end
let nr = 11
let nimax = 90
let ncmax = nr
if mm = 1
  let ncmax = nimax + 1
end
let codes = vector(ncmax)
if mm = 0
  let codes[0] = 0
  let codes[1] = 255
  let codes[2] = 0
  let n = 3
  while n < nr - 1
    let codes[n] = 32*(n - 2)
    let n = n + 1
  end
  let codes[nr - 1] = 252
else
  let codes = vector(ncmax)
end
* ---- code sources: each bit low until cycle 0's code is set at 3 ns, then set 2 ns after every rise, 100 ps edges ----
let vhi = vddc
let npt = 2 + 4*ncmax
let b = 0
let w = 1
while b < 8
  let p = vector(npt)
  let p[0] = 0
  let p[1] = 0
  let prev = 0
  let n = 0
  while n < ncmax
    let c = codes[n]
    let bit = floor(c/w) - 2*floor(c/(2*w))
    let t = 3n + n*20n
    let p[2 + 4*n] = t
    let p[3 + 4*n] = prev*vhi
    let p[4 + 4*n] = t + 100p
    let p[5 + 4*n] = bit*vhi
    let prev = bit
    let n = n + 1
  end
  if b = 0
    alter @vc0[pwl] = p
  end
  if b = 1
    alter @vc1[pwl] = p
  end
  if b = 2
    alter @vc2[pwl] = p
  end
  if b = 3
    alter @vc3[pwl] = p
  end
  if b = 4
    alter @vc4[pwl] = p
  end
  if b = 5
    alter @vc5[pwl] = p
  end
  if b = 6
    alter @vc6[pwl] = p
  end
  if b = 7
    alter @vc7[pwl] = p
  end
  let b = b + 1
  let w = 2*w
end

* ---- first part: the range codes (plain run) or codes 0 .. n1 (mismatch sample) ----
let n1 = 44
let nc = nr
if mm = 1
  let nc = n1 + 1
end
* cycle n rises at 1 ns + (n+1)*20 ns: a plain run goes on to the next rise (the latch window), a sample to FREF_DLY
let tend = 1n + (nc + 1)*20n + 1n
if mm = 1
  let tend = 1n + nc*20n + 5n
end
stop when time > $&tend
run
let vmid = v(vdd)[0]/2
let dl = vector(ncmax)
let tref = vector(ncmax + 1)
let tlast = vector(ncmax)
let n = 0
while n < nc
  let tlo = 0.5n + (n + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  let dl[n] = mdly - mref
  let tref[n] = mref
  if mm = 0
    meas tran mlast when v(xdtc.last)=$&vmid fall=1 td=$&mref > /dev/null
    let tlast[n] = mlast
  end
  let n = n + 1
end
let d0 = dl[0]
let t_dtc0_ns = d0*1e9
echo "t_dtc0_ns = $&t_dtc0_ns"

if mm = 0
* ---- plain run: range, step (least squares, code 255 left out: 252..255 share a delay), repeatability ----
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let m = 0
  let n = 0
  while n < nc
    if n <> 1
      let sx = sx + codes[n]
      let sy = sy + dl[n]
      let sxx = sxx + codes[n]*codes[n]
      let sxy = sxy + codes[n]*dl[n]
      let m = m + 1
    end
    let n = n + 1
  end
  let step = (sxy/m - (sx/m)*(sy/m)) / (sxx/m - (sx/m)*(sx/m))
  let tlo = 0.5n + (nc + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  let tref[nc] = mref
* ---- the latch window: from LAST falling to the next FREF_P rise (the shortest of the run) ----
  let open_min = tref[1] - tlast[0]
  let n = 1
  while n < nc
    let o = tref[n + 1] - tlast[n]
    if o < open_min
      let open_min = o
    end
    let n = n + 1
  end
* the windows after cycles 0 to nc - 1, each to the next rise: 0 -> 255 after cycle 0, 255 -> 0 after cycle 1
  let nwin = nc
  let wup = 0
  let wdn = 1
* ---- the latch margin (design review V39): in each latch window, from LAST falling (the line is quiet) to the next
* FREF_P rise, the last time that any select is more than 5 % of VDD from the rail it settles to; the margin is the
* least time from it to that rise over the run's windows (0 -> 255 and 255 -> 0 among them). The 31 selects, each
* labelled in the layout: SE0..SE4 and SO0..SO4 (the trees' selects, the latch's buf_4 drivers), SEB0..SEB4 and
* SOB0..SOB4 (their complements, the tap select's spine inverters), SA0..SA3 and SAB0..SAB3 (the fine slices), EN1..EN3
* (the line's segment enables). Each is judged up to the start of the rise (FREF_P at 5 % of VDD), since FREF_P's own
* edge couples into the selects; one not within 5 % there counts as settling 1 ns after the rise.
  let sel1 = v(xdtc.se0)
  let sel2 = v(xdtc.se1)
  let sel3 = v(xdtc.se2)
  let sel4 = v(xdtc.se3)
  let sel5 = v(xdtc.se4)
  let sel6 = v(xdtc.so0)
  let sel7 = v(xdtc.so1)
  let sel8 = v(xdtc.so2)
  let sel9 = v(xdtc.so3)
  let sel10 = v(xdtc.so4)
  let sel11 = v("xdtc.xmux.seb[0]")
  let sel12 = v("xdtc.xmux.seb[1]")
  let sel13 = v("xdtc.xmux.seb[2]")
  let sel14 = v("xdtc.xmux.seb[3]")
  let sel15 = v("xdtc.xmux.seb[4]")
  let sel16 = v("xdtc.xmux.sob[0]")
  let sel17 = v("xdtc.xmux.sob[1]")
  let sel18 = v("xdtc.xmux.sob[2]")
  let sel19 = v("xdtc.xmux.sob[3]")
  let sel20 = v("xdtc.xmux.sob[4]")
  let sel21 = v(xdtc.sa0)
  let sel22 = v(xdtc.sa1)
  let sel23 = v(xdtc.sa2)
  let sel24 = v(xdtc.sa3)
  let sel25 = v(xdtc.sab0)
  let sel26 = v(xdtc.sab1)
  let sel27 = v(xdtc.sab2)
  let sel28 = v(xdtc.sab3)
  let sel29 = v(xdtc.en1)
  let sel30 = v(xdtc.en2)
  let sel31 = v(xdtc.en3)
  let vsup = v(vdd)[0]
  let vq = 0.05*vsup
  let margin = 1
  let stu = vector(31)
  let std = vector(31)
  let n = 0
  while n < nwin
    let qt1 = tlast[n]
    let qt2 = tref[n + 1]
    let qtw = qt2 - 2n
    meas tran qt2s when v(fref_p)=$&vq rise=1 td=$&qtw > /dev/null
    let qtq = vecmin((time ge qt2s)*time + (time lt qt2s)*1)
    let qts = qt1
    let kk = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let qv = sel$k
      let qr = 0
      if vecmax((time eq qtq)*qv) > vmid
        let qr = vsup
      end
      let qd = abs(qv - qr)
      if vecmax((time eq qtq)*qd) > vq
        let qtc = qt2 + 1n
      else
        let qtl = vecmax((qd gt vq)*(time ge qt1)*(time le qtq)*time)
        let qtc = qt1
        if qtl > qt1
          let qdl = vecmax((time eq qtl)*qd)
          let qw = (qd le vq)*(time gt qtl)
          let qtf = vecmin(qw*time + (1 - qw)*1)
          let qdf = vecmax((time eq qtf)*qd)
          let qtc = qtl + (qtf - qtl)*(qdl - vq)/(qdl - qdf)
        end
      end
      if qtc > qts
        let qts = qtc
      end
      if n = wup
        let stu[kk] = (qtc - qt1)*1e9
      end
      if n = wdn
        let std[kk] = (qtc - qt1)*1e9
      end
      let kk = kk + 1
    end
    if qt2 - qts < margin
      let margin = qt2 - qts
    end
    let n = n + 1
  end
  let latch_margin_ns = margin*1e9
  echo "latch_margin_ns = $&latch_margin_ns"
  echo "settling to 5 % after LAST falls (ns; SE0..4 SO0..4 SEB0..4 SOB0..4 SA0..3 SAB0..3 EN1..3), 0 -> 255: $&stu"
  echo "settling to 5 % after LAST falls (ns; same order), 255 -> 0: $&std"
  let t1 = tref[0] - 1n
  let t2 = tref[nc] - 1n
  meas tran iav avg i(vdd) from=$&t1 to=$&t2 > /dev/null
  let pw = -iav*v(vdd)[0]*1e3
  let range_ps = (dl[nr - 1] - d0)*1e12
  let step_ps = step*1e12
  let rep_ps = abs(dl[2] - d0)*1e12
  let open_ns = open_min*1e9
  echo "range_ps = $&range_ps"
  echo "step_ps = $&step_ps"
  echo "rep_ps = $&rep_ps"
  echo "latch_open_ns = $&open_ns"
  echo "p_mw = $&pw"
  let d255 = (dl[1] - dl[nr - 1])*1e12
  echo "dtc bench: delay(255) less delay(252) $&d255 ps"
else
* ---- mismatch sample: every code 0 .. ntop, ntop = ceil(1111 ps / step) + 1 from the step of codes 0 .. n1 ----
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  while n < nc
    let sx = sx + n
    let sy = sy + dl[n]
    let sxx = sxx + n*n
    let sxy = sxy + n*dl[n]
    let n = n + 1
  end
  let stepr = (sxy/nc - (sx/nc)*(sy/nc)) / (sxx/nc - (sx/nc)*(sx/nc))
  let ntop = ceil(1111p/stepr) + 1
  if ntop > nimax
    let ntop = nimax
    echo "dtc bench: the INL schedule ends at code 90, short of ceil(1111 ps / step) + 1"
  end
  if ntop > n1
    let tend = 1n + (ntop + 1)*20n + 5n
    delete all
    stop when time > $&tend
    resume
    let n = nc
    while n <= ntop
      let tlo = 0.5n + (n + 1)*20n
      meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
      meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
      let dl[n] = mdly - mref
      let n = n + 1
    end
    let nc = ntop + 1
  end
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  while n < nc
    let sx = sx + n
    let sy = sy + dl[n]
    let sxx = sxx + n*n
    let sxy = sxy + n*dl[n]
    let n = n + 1
  end
  let step = (sxy/nc - (sx/nc)*(sy/nc)) / (sxx/nc - (sx/nc)*(sx/nc))
  let ninl = ceil(1111p/step)
  if ninl < nc
    let slope = (dl[ninl] - dl[0])/ninl
    let inl = 0
    let c = 0
    while c <= ninl
      let e = abs(dl[c] - dl[0] - c*slope)
      if e > inl
        let inl = e
      end
      let c = c + 1
    end
    let dnl = 0
    let c = 0
    while c < nc - 1
      let e = abs(dl[c + 1] - dl[c] - step)
      if e > dnl
        let dnl = e
      end
      let c = c + 1
    end
    let step_ps = step*1e12
    let inl_ps = inl*1e12
    let dnl_ps = dnl*1e12
    echo "step_ps = $&step_ps"
    echo "inl_ps = $&inl_ps"
    echo "dnl_ps = $&dnl_ps"
    echo "dtc bench: inl over codes 0 to $&ninl, the codes of one 900 MHz period; every code 0 to $&ntop swept"
  else
    echo "dtc bench: the sweep ends at code $&ntop, short of the $&ninl codes of one 900 MHz period: no inl figure"
  end
end
let ncl = nc - 1
let dl_ps = dl[0,ncl]*1e12
echo "dtc bench: delays (ps) of the cycles run: $&dl_ps"
if mm = 0
  let codes_run = codes[0,ncl]
  echo "dtc bench: codes run: $&codes_run"
end
.endc
