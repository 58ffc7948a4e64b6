* ==================================================================================================================
* dtc_drawn.sp: range of the drawn DTC alone (signoff/dtc.toml, row range_drawn): delay at codes 0 and 252
* ==================================================================================================================

* ---- supplies: the DTC alone on VDD, the bench's drivers on VDDB ----
vdd   VDD  0 {vdd}
vddb  VDDB 0 {vdd}
vss   VSS  0 0

* ---- FREF_P: 50 ohm source, 200 ps edges, high 6 ns, into kit buffers standing for ref_buf's last stages ----
vref  REFS 0 pulse(0 {vdd} 1n 200p 200p 5.8n 20n)
rref  REFS REFB 50
xrb1  REFB VSS VSS VDDB VDDB REFC sky130_fd_sc_hd__buf_2
xrb2  REFC VSS VSS VDDB VDDB FREF_P sky130_fd_sc_hd__buf_4

* ---- code bits through kit buf_2, set 2 ns after each FREF_P rise as the logic sets them: codes 0, 255, 0, 252
* for the rises at 21, 41, 61 and 81 ns (bits 0 and 1 are low at 252); the run ends 15 ns after the last rise ----
vc0 CS0 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0)
vc1 CS1 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0)
vc2 CS2 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
vc3 CS3 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
vc4 CS4 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
vc5 CS5 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
vc6 CS6 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
vc7 CS7 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 63n 0 63.1n {vdd})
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
.tran 10p 96n 0 400p

.control
run
let vmid = v(vdd)[0]/2
let dl = vector(4)
let n = 0
while n < 4
  let tlo = 0.5n + (n + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  let dl[n] = mdly - mref
  let n = n + 1
end
* ---- range: code 252 less code 0 (the first cycle, as the dtc bench reads it); repeatability of code 0 ----
let range_ps = (dl[3] - dl[0])*1e12
let rep_ps = abs(dl[2] - dl[0])*1e12
let t_dtc0_ns = dl[0]*1e9
echo "range_ps = $&range_ps"
echo "rep_ps = $&rep_ps"
echo "t_dtc0_ns = $&t_dtc0_ns"
let dl_ps = dl*1e12
echo "dtc_drawn bench: delays (ps) at codes 0, 255, 0, 252: $&dl_ps"
.endc
