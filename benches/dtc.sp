* dtc: delay against code of the DTC, driven cycle by cycle as the logic drives it (sign-off bench "dtc")
*
* One transient at the 50 MHz reference. Cycle n (n = 0 .. ncyc-1) has its FREF_P rise at about
* 1 ns + (n+1)*20 ns (a warm-up cycle first, so the code latch starts known). The code used in cycle n is put on the
* code pins 2 ns after the previous reference rise, exactly as the logic does (codes for two cycles ahead), through a
* kit buf_2 per bit; the DTC's latch takes it while its line is quiet. FREF_P is ref_buf's pulse as a kit buffer chain
* from a 50 ohm source with 200 ps edges (high 6 ns). FREF_DLY is loaded by snap's input: a kit inv_2 + 10 fF.
*
* Codes: 0 .. ninl_max every one (19 in this first cut: the INL then covers codes 0 .. 19 only, not the ~51 to 80
* codes of one 900 MHz period, and the log says so), then 64, 128, 192, 255, then 0 again (255 -> 0: repeatability)
* and 255 (0 -> 255: the latch's longest decode path, through the carry). ninl_max + 8 cycles in all: at ~30 s of
* CPU a cycle (~1030 DTC transistors at 20 ps steps) 61 cycles did not finish in signoff's 30 minutes.
* Figures (schematic; wire loads estimated in the cells):
*   t_dtc0_ns        delay at code 0, FREF_P rise to FREF_DLY rise
*   range_ps         delay(255) - delay(0)
*   step_ps          least-squares slope of delay against code over every measured cycle (codes 0..ninl_max, 64, 128, 192, 255, 0, 255)
*   inl_ps           peak |INL| against the end-point line over codes 0 .. min(ceil(1111 ps / step_ps), ninl_max)
*   dnl_ps           peak |delay(c+1) - delay(c) - step_ps| over codes 0 .. ninl_max (not a locked row)
*   rep_ps           |delay(0) after 255 - delay(0) first| (not a locked row)
*   latch_margin_ns  least time from the last select net settled to the next FREF_P rise, over the cycles measured
*                    (its window opens when the last tap falls; the need is the latch + decode after it)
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

.options method=trap
* (ncyc + 1) cycles and the next rise; the step is at most 20 ps (1/1000 of a cycle): with the ngspice default
* trtol the 64-stage line's timing is off by up to 20 % at 100 ps (doc/notes/dtc-bench-timestep.md)
.tran 10p 0.545u 0 20p

.control
* ---- the code schedule ----
* ninl_max: the last code of the every-code sweep (one 900 MHz period needs ~51 at slow, ~64 at tt, ~80 at fast;
* 19 in this first cut, for CPU: doc/notes/dtc-bench-cpu.md); then 64, 128, 192, 255, 0, 255
let ninl_max = 19
let ncyc = ninl_max + 7
let codes = vector(ncyc)
let n = 0
while n <= ninl_max
  let codes[n] = n
  let n = n + 1
end
let i255 = ninl_max + 4
let codes[ninl_max + 1] = 64
let codes[ninl_max + 2] = 128
let codes[ninl_max + 3] = 192
let codes[i255] = 255
let codes[i255 + 1] = 0
let codes[i255 + 2] = 255
* each bit: low until cycle 0's code is set at 3 ns, then changes 2 ns after every reference rise, 100 ps edges
let vhi = 1.8
let npt = 2 + 4*ncyc
let b = 0
let w = 1
while b < 8
  let p = vector(npt)
  let p[0] = 0
  let p[1] = 0
  let prev = 0
  let n = 0
  while n < ncyc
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

run

* ---- delay of every cycle ----
let vmid = v(vdd)[0]/2
let vhi = v(vdd)[0]
let dl = vector(ncyc)
let tref = vector(ncyc + 1)
let tlast = vector(ncyc)
let tsel = vector(ncyc)
let n = 0
while n < ncyc
  let tlo = 0.5n + (n + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  meas tran mlast when v(xdtc.t64)=$&vmid fall=1 td=$&mref > /dev/null
  let dl[n] = mdly - mref
  let tref[n] = mref
  let tlast[n] = mlast
  let n = n + 1
end
let tlo = 0.5n + (ncyc + 1)*20n
meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
let tref[ncyc] = mref

* ---- the latch window: from the last tap falling to the next FREF_P rise, less the latch and decode ----
* the need is measured where it is longest, the 0 -> 255 change (the code-0 cycle after 255, whose latch takes the last 255): every
* code bit through its latch, the carry through the five half adders, then the slice selects SA0..SA2 (1 -> 0)
let t58 = tref[i255 + 1]
meas tran mopen when v(xdtc.t64)=$&vmid fall=1 td=$&t58 > /dev/null
meas tran msa when v(xdtc.sa0)=$&vmid fall=1 td=$&mopen > /dev/null
meas tran mse when v(xdtc.so4)=$&vmid rise=1 td=$&mopen > /dev/null
let need = msa - mopen
if mse > msa
  let need = mse - mopen
end
let opn = vector(ncyc)
let n = 0
while n < ncyc
  let opn[n] = tref[n + 1] - tlast[n]
  let n = n + 1
end
let open_min = vecmin(opn)
let margin = open_min - need

* ---- figures ----
let d0 = dl[0]
let d255 = dl[i255]
let range = d255 - d0
let x = codes
let y = dl
let step = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)*mean(x))
let ninl = ceil(1111p/step)
if ninl > ninl_max
  let ninl = ninl_max
end
let inl = 0
let slope = (dl[ninl] - d0)/ninl
let n = 0
while n <= ninl
  let e = abs(dl[n] - d0 - n*slope)
  if e > inl
    let inl = e
  end
  let n = n + 1
end
let dnl = 0
let n = 0
while n < ninl_max
  let e = abs(dl[n + 1] - dl[n] - step)
  if e > dnl
    let dnl = e
  end
  let n = n + 1
end
let rep = abs(dl[i255 + 1] - d0)
let t1 = tref[0] - 1n
let t2 = tref[ncyc] - 1n
meas tran iav avg i(vdd) from=$&t1 to=$&t2 > /dev/null
let pw = -iav*v(vdd)[0]*1e3
let t_dtc0_ns = d0*1e9
let range_ps = range*1e12
let step_ps = step*1e12
let inl_ps = inl*1e12
let dnl_ps = dnl*1e12
let rep_ps = rep*1e12
let margin_ns = margin*1e9
let open_ns = open_min*1e9
echo "t_dtc0_ns = $&t_dtc0_ns"
echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "inl_ps = $&inl_ps"
echo "dnl_ps = $&dnl_ps"
echo "rep_ps = $&rep_ps"
echo "latch_margin_ns = $&margin_ns"
echo "latch_open_ns = $&open_ns"
echo "p_mw = $&pw"
let n1111 = ceil(1111p/step)
echo "inl over codes 0 to $&ninl of the 0 to $&n1111 of one 900 MHz period"
let dl_ps = dl*1e12
echo "delays_ps: $&dl_ps"
.endc
