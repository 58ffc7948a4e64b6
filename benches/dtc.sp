* dtc: delay against code of the DTC, driven cycle by cycle as the logic drives it (sign-off bench "dtc")
*
* One transient at the 50 MHz reference. Cycle n (n = 0, 1, ...) has its FREF_P rise at about 1 ns + (n+1)*20 ns
* (a warm-up cycle first, so the code latch starts known). The code used in cycle n is put on the code pins 2 ns
* after the previous reference rise, exactly as the logic does (codes for two cycles ahead), through a kit buf_2 per
* bit; the DTC's latch takes it while its line is quiet. FREF_P is ref_buf's pulse as a kit buffer chain from a
* 50 ohm source with 200 ps edges (high 6 ns, period 20 ns). FREF_DLY is loaded by snap's input: a kit inv_2 + 10 fF.
* The period stays 20 ns, the reference's: the latch window this bench measures runs to the next rise (at slow the
* last tap falls ~12.4 ns after the rise on the schematic, more once extracted), and with the time-step control
* below the quiet part of a cycle costs few time points: the two edges running down the line set the CPU.
*
* Codes, a code a cycle (each FREF_P edge runs down the whole 64-tap line: 41 to 65 s of CPU a cycle here):
*   range part, at every corner: 0, 255, 0, 32, 64, 96, 128, 160, 192, 224, 252 (11 cycles).
*     0 -> 255 in the first window is the latch's longest decode path (through the carry); 255 -> 0 gives the
*     repeatability. Codes 252 .. 255 all give code 252's delay by design (there is no tap 64 to interpolate
*     towards), so 252 is the top of the range and 255 is the latch test only: it is left out of the slope.
*   INL part, only where the dtc_inl row judges it, the slow corner (ss, 1.71 V, 125 C): the deck cannot see the
*     corner's name, so it runs the INL part only when the temperature is above 100 C (.temp: 125 at slow, 27 at
*     tt, -40 at fast; `--at temp=` moves it). It then goes on with every code 1 .. N not already measured (the
*     multiples of 32 are), N = ceil(1111 ps / step) + 1 with the step fitted on the range part: the codes of one
*     900 MHz period from code 0, and one more. The transient is stopped when the last code needed is done
*     (ngspice `stop`/`resume`); the code schedule below runs to code 90 (a step down to 12.5 ps).
*     At other temperatures the transient stops after the range part and inl_ps and dnl_ps are not printed.
* Figures (schematic; wire loads estimated in the cells):
*   t_dtc0_ns        delay at code 0, FREF_P rise to FREF_DLY rise (cycle 0)
*   range_ps         delay(252) - delay(0)
*   step_ps          least-squares slope of delay against code over every code measured, 255 left out (see above)
*   inl_ps           (above 100 C only) peak |INL| against the end-point line over codes 0 .. ceil(1111 ps / step_ps)
*   dnl_ps           (above 100 C only) peak |delay(c+1) - delay(c) - step_ps| over codes 0 .. N (not a locked row)
*   rep_ps           |delay(0) after 255 - delay(0) first| (not a locked row)
*   latch_margin_ns  least time from the last select net settled to the next FREF_P rise, over the cycles measured
*                    (its window opens when the last tap falls; the need is the latch + decode after it, measured on
*                    the 0 -> 255 change)
*   latch_open_ns    least time from the last tap T64 falling to the next FREF_P rise
*   p_mw             mean power of the DTC's own supply over the measured cycles

.param tcyc = 20n

* supplies: the DTC alone on VDD (its power), the bench's drivers on VDDB
vdd   VDD  0 {vdd}
vddb  VDDB 0 {vdd}
vss   VSS  0 0

* FREF_P: 50 ohm source, 200 ps edges, high 6 ns, into a kit buffer chain standing for ref_buf's last stages
vref  REFS 0 pulse(0 {vdd} 1n 200p 200p 5.8n {tcyc})
rref  REFS REFB 50
xrb1  REFB VSS VSS VDDB VDDB REFC sky130_fd_sc_hd__buf_2
xrb2  REFC VSS VSS VDDB VDDB FREF_P sky130_fd_sc_hd__buf_4

* code bits from the logic: a source each (set by the control section) through a kit buf_2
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

.include spice/dtc.spice
xdtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS dtc

* snap's input until snap exists: a kit inv_2 and 10 fF of wire
xload FREF_DLY VSS VSS VDDB VDDB SNAPIN sky130_fd_sc_hd__inv_2
cload FREF_DLY 0 10f

* time step: trtol = 1 (a truncation-error control 7x tighter than ngspice's default) under a 400 ps ceiling (1/50
* of a cycle): on four codes at tt it reads the step 0.2 % short of a fixed 10 ps step at 35 % fewer Newton
* iterations, where a fixed 20 ps step with the default trtol reads it 1.5 % long; a 100 ps ceiling gave the same
* delays (within 0.7 ps) at 5 % more time points (doc/notes/dtc-bench-timestep-trtol.md)
.options method=trap trtol=1
* long enough for the whole schedule (warm-up, 11 range cycles, 88 INL cycles, the next rise); the control section
* stops it where the codes needed end
.tran 10p 2.003u 0 400p

.control
* ---- the code schedule: range part (nr cycles), then the INL codes 1 .. 90 less the multiples of 32 ----
let nr = 11
let nimax = 90
let ncmax = nr + nimax - 2
let codes = vector(ncmax)
let codes[0] = 0
let codes[1] = 255
let codes[2] = 0
let n = 3
while n < nr - 1
  let codes[n] = 32*(n - 2)
  let n = n + 1
end
let codes[nr - 1] = 252
let n = nr
let c = 1
while c <= nimax
  if c - 32*floor(c/32) > 0
    let codes[n] = c
    let n = n + 1
  end
  let c = c + 1
end
let tc = $temp
let inlrun = 0
if tc > 100
  let inlrun = 1
end
* each bit: low until cycle 0's code is set at 3 ns, then changes 2 ns after every reference rise, 100 ps edges
let vhi = 1.8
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

* ---- the range part: run to 1.5 ns past the rise after its last cycle ----
let tend = 1n + (nr + 1)*20n + 1.5n
stop when time > $&tend
run

let vmid = v(vdd)[0]/2
let dl = vector(ncmax)
let tref = vector(ncmax + 1)
let tlast = vector(ncmax)
let n = 0
while n < nr
  let tlo = 0.5n + (n + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  meas tran mlast when v(xdtc.t64)=$&vmid fall=1 td=$&mref > /dev/null
  let dl[n] = mdly - mref
  let tref[n] = mref
  let tlast[n] = mlast
  let n = n + 1
end
* slope on the range part, cycle 1 (code 255) left out
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let m = 0
let n = 0
while n < nr
  if n <> 1
    let sx = sx + codes[n]
    let sy = sy + dl[n]
    let sxx = sxx + codes[n]*codes[n]
    let sxy = sxy + codes[n]*dl[n]
    let m = m + 1
  end
  let n = n + 1
end
let stepr = (sxy/m - (sx/m)*(sy/m)) / (sxx/m - (sx/m)*(sx/m))
let nc = nr
let ntop = 0
if inlrun = 1
* ---- the INL part: every code 1 .. ntop not measured yet ----
  let ntop = ceil(1111p/stepr) + 1
  if ntop > nimax
    let ntop = nimax
    echo "dtc bench: the INL schedule ends at code 90, short of ceil(1111 ps / step) + 1"
  end
  let nc = nr + ntop - floor(ntop/32)
  let tend = 1n + (nc + 1)*20n + 1.5n
  delete all
  stop when time > $&tend
  resume
  let n = nr
  while n < nc
    let tlo = 0.5n + (n + 1)*20n
    meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
    meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
    meas tran mlast when v(xdtc.t64)=$&vmid fall=1 td=$&mref > /dev/null
    let dl[n] = mdly - mref
    let tref[n] = mref
    let tlast[n] = mlast
    let n = n + 1
  end
end
let tlo = 0.5n + (nc + 1)*20n
meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
let tref[nc] = mref

* ---- the latch window: from the last tap falling to the next FREF_P rise, less the latch and decode ----
* the need is measured where it is longest, the 0 -> 255 change: cycle 0 (code 0) whose window takes cycle 1's 255:
* every code bit through its latch, the carry through the five half adders, then the slice selects SA0..SA2 (1 -> 0)
let t0 = tref[0]
meas tran mopen when v(xdtc.t64)=$&vmid fall=1 td=$&t0 > /dev/null
meas tran msa when v(xdtc.sa0)=$&vmid fall=1 td=$&mopen > /dev/null
meas tran mse when v(xdtc.so4)=$&vmid rise=1 td=$&mopen > /dev/null
let need = msa - mopen
if mse > msa
  let need = mse - mopen
end
let open_min = tref[1] - tlast[0]
let n = 1
while n < nc
  let o = tref[n + 1] - tlast[n]
  if o < open_min
    let open_min = o
  end
  let n = n + 1
end
let margin = open_min - need

* ---- figures ----
let d0 = dl[0]
let range = dl[nr - 1] - d0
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
let rep = abs(dl[2] - d0)
let t1 = tref[0] - 1n
let t2 = tref[nc] - 1n
meas tran iav avg i(vdd) from=$&t1 to=$&t2 > /dev/null
let pw = -iav*v(vdd)[0]*1e3
let t_dtc0_ns = d0*1e9
let range_ps = range*1e12
let step_ps = step*1e12
let rep_ps = rep*1e12
let margin_ns = margin*1e9
let open_ns = open_min*1e9
echo "t_dtc0_ns = $&t_dtc0_ns"
echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "rep_ps = $&rep_ps"
echo "latch_margin_ns = $&margin_ns"
echo "latch_open_ns = $&open_ns"
echo "p_mw = $&pw"
let d255 = (dl[1] - dl[nr - 1])*1e12
echo "dtc bench: delay(255) less delay(252): $&d255 ps (252 .. 255 share one delay by design)"
if inlrun = 1
* delay of every code 0 .. ntop (code 0 from cycle 0)
  let dc = vector(ntop + 1)
  let n = nc - 1
  while n >= 0
    if codes[n] <= ntop
      let k = codes[n]
      let dc[k] = dl[n]
    end
    let n = n - 1
  end
  let ninl = ceil(1111p/step)
  if ninl <= ntop
    let slope = (dc[ninl] - dc[0])/ninl
    let inl = 0
    let c = 0
    while c <= ninl
      let e = abs(dc[c] - dc[0] - c*slope)
      if e > inl
        let inl = e
      end
      let c = c + 1
    end
    let dnl = 0
    let c = 0
    while c < ntop
      let e = abs(dc[c + 1] - dc[c] - step)
      if e > dnl
        let dnl = e
      end
      let c = c + 1
    end
    let inl_ps = inl*1e12
    let dnl_ps = dnl*1e12
    echo "inl_ps = $&inl_ps"
    echo "dnl_ps = $&dnl_ps"
    echo "dtc bench: inl over codes 0 to $&ninl, the codes of one 900 MHz period; every code 0 to $&ntop swept"
  else
    echo "dtc bench: the sweep ends at code $&ntop, short of the $&ninl codes of one 900 MHz period: no inl figure"
  end
  let dc_ps = dc*1e12
  echo "dtc bench: delays of codes 0 to $&ntop (ps): $&dc_ps"
else
  echo "dtc bench: below 100 C, the INL part is not run (the dtc_inl row judges the slow corner only)"
end
let ncl = nc - 1
let codes_run = codes[0,ncl]
let dl_ps = dl[0,ncl]*1e12
echo "dtc bench: codes run: $&codes_run"
echo "dtc bench: delays (ps): $&dl_ps"
.endc
