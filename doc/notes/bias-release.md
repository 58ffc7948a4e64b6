# Bias start-up that never let go (design review V12): cause, fix and the release bench

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

Every figure below is a schematic run of xschem/bias.sch, with the DCO's real gate load
(281 groups of 20 nfet 1/4 units, drains at 0.35 V) on VBN and 5 pF on VBP.

**Seen (design review V12).** The start-up's sense device MS1 (1/1, gate on the core's vn) barely sank more than
its pull-up MS2 (0.42/4, about 2.8 uA at tt). The sense node vs sat at 0.49 V (tt) and 0.69 V (ff, -40 C), so the
injecting device MS3 fed up to 3.2 uA into vp. At tt, -40 C, 1.89 V VBN read 784.2 mV against 735.5 mV with MS3's
gate grounded, and at fast the core ran a 280 ns relaxation oscillation.

**Cause.** vn is the gate of M1 (20/20) at about 6 uA: weak to moderate inversion, near threshold. A 1/1 device at
that gate voltage has the same current density as M1, W/L 1 against 1: under 6 uA, and less at cold, where MS2's
pull-up is strongest. The start-up then forms a loop with the core that sets vn to MS1's threshold at MS2's
current, instead of letting the core's own resistor set it.

**Fix.** The sense device is a copy of M1 scaled up: MS1 = 20/2, ten times M1's W/L at M1's gate voltage, so it
can sink about ten times the core branch current (58 uA at tt) against MS2's 2.8 uA. Once the core runs MS1 is
in triode and vs sits at 5 to 8 mV. The injecting device is 0.42/4 (long and narrow: its leak at vs = 8 mV, 125 C is
under 1e-6 of the core current), and still gives tens of uA at vs = VDD to kick vp low from the zero-current
state. MS2 stays 0.42/4 (the geometry that runs at every corner, bias-startup-pullup-bin.md).

**The release bench** (maaedgepredictclock/biasbench.py, bench `bias_release`, its rows in
signoff/pll.toml): one .op of the cell as built, and one of a copy of the netlist whose injecting
device has its drain tied to its source (a measurement fixture, written from $SIGNOFF_NETLIST; every device keeps its
place, so a mismatch sample draws the same values in both runs). A second failure was met here: the copy's .op fell
to the multiplier's zero-current solution at 125 C (tt and fast: VBN 0.02 to 0.14 V). The fix is a `.nodeset`
of the copy's inner nodes from the first run's values. Tolerances are reltol 1e-7 and vntol 1e-10, because at the
default reltol the two runs disagreed by up to 2e-3 % with nothing changed.

The table below gives the worst value of each row over the twelve points of a corner (temp -40 and 125 C, vdd 1.71
and 1.89 V), with 4 fixed-seed mismatch samples at each point beside the nominal run. Run:
`signoff sim -j 2 build/bias-d/scratch.toml bias_release --corner tt,slow,fast --at temp=-40,125` (scratch.toml is
signoff/pll.toml with the entries of bias_toml.txt), folder build/bias-final/release, 53 s of CPU for 60 runs (about 0.9 s a run).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| inject_ratio | <= 1e-4 | 5.9e-7 | 4.5e-7 | 8.1e-7 (sample 2, 125 C, 1.89 V) |
| vbn_shift_pct | <= 0.01 % | 0.00023 % | 0.00023 % | 0.00011 % |
| vbp_shift_pct (information) | | 0.00035 % | 0.00032 % | 0.00040 % |
| sense_ratio (nominal) | >= 2 | 9.6 | 8.8 (-40 C, 1.89 V) | 11.0 |

**Start from a supply ramp** (benches/bias_startup.sp, the 0 to vdd ramp in 10 us, EN and BYP following the
supply). The cell starts at every corner and at both extra points. The table below gives t_start_us, from the
ramp's start to VBN at 90 % of its final value.

| tt | slow | fast | slow at -40 C | fast at 125 C |
|---|---|---|---|---|
| 12.0 | 14.2 | 10.6 | 12.2 | 12.8 |

Runs: `signoff sim -j 2 build/bias-d/scratch.toml bias_startup --corner tt,slow,fast` and the two `--at temp=` runs
of `make startup-sweep` (folders build/bias-final/startup, startup_ss_m40, startup_ff_125). `make startup-sweep`
itself was not run, because it writes runs/startup-sweep.txt, which is not among this work's files.

**The planted fault** (tests/faults/bias_startup_wrong_node.patch, MS3's drain on vn) applies to the new cell. The
patched cell does not start at tt, slow, fast, slow -40 C or fast 125 C: VBN stays at 9 to 18 mV and the supply
current is under 0.2 uA (build/bias-d/fault/run1..3 and result.txt, the same bias_startup deck). The dco bench on the
patched cell was not run.
