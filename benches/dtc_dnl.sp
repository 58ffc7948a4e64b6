* ==================================================================================================================
* dtc_dnl.sp: DNL and tap step of the drawn DTC around tap 6 (signoff/dtc.toml, bench dnl, row tap_step)
* ==================================================================================================================

.csparam vddc = {vdd}

* ---- supplies: the DTC alone on VDD, the bench's drivers on VDDB ----
vdd   VDD  0 {vdd}
vddb  VDDB 0 {vdd}
vss   VSS  0 0

* ---- FREF_P: 50 ohm source, 200 ps edges, high 6 ns, into kit buffers standing for ref_buf's last stages ----
vref  REFS 0 pulse(0 {vdd} 1n 200p 200p 5.8n 20n)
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

* ---- the drawn DTC (signoff supplies its extracted netlist), and snap's input as its load ----
xdtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD VSS dtc
xload FREF_DLY VSS VSS VDDB VDDB SNAPIN sky130_fd_sc_hd__inv_2
cload FREF_DLY 0 10f

* ---- the dtc bench's time step: trtol = 1 under a 400 ps ceiling (doc/notes/dtc-bench-timestep-trtol.md) ----
.options method=trap trtol=1 klu
.tran 10p 221n 0 400p

.control
* ---- codes 19 (warm-up), then 20 .. 28: taps 5 to 7, the codes on either side of tap 6, each set 2 ns after the
* previous FREF_P rise through 100 ps edges (cycle n rises at 1 ns + (n+1)*20 ns) ----
let nc = 10
let codes = vector(nc) + 19
let b = 0
let w = 1
while b < 8
  let p = vector(2 + 4*nc)
* vector() counts 0, 1, 2, ...: the code bits start at 0 V, not 1 V (doc/notes/dtc-dnl-fast-op.md)
  let p[1] = 0
  let prev = 0
  let n = 0
  while n < nc
    let c = codes[n]
    let bit = floor(c/w) - 2*floor(c/(2*w))
    let t = 3n + n*20n
    let p[2 + 4*n] = t
    let p[3 + 4*n] = prev*vddc
    let p[4 + 4*n] = t + 100p
    let p[5 + 4*n] = bit*vddc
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
* ---- delays of codes 20 .. 28, their least-squares step and the DNL against it ----
let vmid = vddc/2
let m = nc - 1
let dl = vector(m)
let k = 0
while k < m
  let tlo = 0.5n + (k + 2)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  let dl[k] = mdly - mref
  let k = k + 1
end
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
while k < m
  let sx = sx + k
  let sy = sy + dl[k]
  let sxx = sxx + k*k
  let sxy = sxy + k*dl[k]
  let k = k + 1
end
let step = (sxy/m - (sx/m)*(sy/m)) / (sxx/m - (sx/m)*(sx/m))
let dnl = 0
let k = 0
while k < m - 1
  let e = abs(dl[k + 1] - dl[k] - step)
  if e > dnl
    let dnl = e
  end
  let k = k + 1
end
* ---- the tap step: codes 20, 24 and 28 sit on taps 5, 6 and 7, so the intervals I1 = d(24) - d(20) and
* I2 = d(28) - d(24) are one odd-to-even and one even-to-odd tap; the largest |interval - mean| is |I1 - I2| / 2 ----
let i1 = dl[4] - dl[0]
let i2 = dl[8] - dl[4]
let tap_step = abs(i1 - i2)/2
let step_ps = step*1e12
let dnl_ps = dnl*1e12
let tap_step_ps = tap_step*1e12
let i1_ps = i1*1e12
let i2_ps = i2*1e12
echo "step_ps = $&step_ps"
echo "dnl_ps = $&dnl_ps"
echo "tap_step_ps = $&tap_step_ps"
echo "dtc_dnl bench: tap intervals (ps) I1 = $&i1_ps, I2 = $&i2_ps"
let dl_ps = dl*1e12
echo "dtc_dnl bench: delays (ps) of codes 20 to 28: $&dl_ps"
.endc
