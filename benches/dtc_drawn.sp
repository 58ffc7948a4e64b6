* ==================================================================================================================
* dtc_drawn.sp: the drawn DTC alone (signoff/dtc.toml: range_drawn, history, latch_margin), codes 0, 0, 255, 0, 252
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

* ---- code bits through kit buf_2, set 2 ns after each FREF_P rise as the logic sets them: codes 0, 0, 255, 0, 252
* for the rises at 21, 41, 61, 81 and 101 ns (bits 0 and 1 are low at 252); the run ends 15 ns after the last rise ----
vc0 CS0 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0)
vc1 CS1 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0)
vc2 CS2 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
vc3 CS3 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
vc4 CS4 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
vc5 CS5 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
vc6 CS6 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
vc7 CS7 0 pwl(0 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd})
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
.tran 10p 116n 0 400p

.control
run
let vmid = v(vdd)[0]/2
let nw = 5
let dl = vector(nw)
let tref = vector(nw)
let tlast = vector(nw)
let n = 0
while n < nw
  let tlo = 0.5n + (n + 1)*20n
  meas tran mref when v(fref_p)=$&vmid rise=1 td=$&tlo > /dev/null
  meas tran mdly when v(fref_dly)=$&vmid rise=1 td=$&mref > /dev/null
  meas tran mlast when v(xdtc.last)=$&vmid fall=1 td=$&mref > /dev/null
  let dl[n] = mdly - mref
  let tref[n] = mref
  let tlast[n] = mlast
  let n = n + 1
end
* ---- range: code 252 less the first code 0 (as the dtc bench reads it); history: the code-0 cycle after code 255
* less the code-0 cycle after code 0 (design review V38) ----
let range_ps = (dl[4] - dl[0])*1e12
let history_ps = abs(dl[3] - dl[1])*1e12
let t_dtc0_ns = dl[0]*1e9
echo "range_ps = $&range_ps"
echo "history_ps = $&history_ps"
echo "t_dtc0_ns = $&t_dtc0_ns"
let dl_ps = dl*1e12
echo "dtc_drawn bench: delays (ps) at codes 0, 0, 255, 0, 252: $&dl_ps"
* the windows after cycles 0 to 3 (0 -> 0, 0 -> 255, 255 -> 0, 0 -> 252), each to the next rise
let nwin = 4
let wup = 1
let wdn = 2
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
.endc
