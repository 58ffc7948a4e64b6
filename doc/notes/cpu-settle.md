# settle: 63 s of CPU a reference cycle, too few cycles to settle, and the count lost at slow

**Seen.** The settling run took 2,527 to 2,989 s of CPU for 36 cycles, against a 25-minute budget, and it ended
unsettled at tt and fast (settle-not-settled.md). At slow it also lost counts. In the CI's deck at slow a
reference cycle costs about 64 s. That is about 1,145 accepted time points, 3.8 Newton iterations each, at about
10 ms an iteration, and the matrix load is 75 % of it (runs/cpu-levers-6.txt, section 2).

**Cause of the cost.** The XSPICE parts (the logic, the bridges, the behavioural oscillator and counter) make
ngspice force trtol = 1 on the whole deck. The DTC and the TDC need that: at trtol = 7 FREF_DLY moves by 26 to
64 ps. Under it the step stays at 15 to 20 ps for the whole cycle, including where the DTC and the TDC are quiet.
There CKV, the counter's outputs and the retime's master latches, which follow the count while STB is low, switch
every few hundred ps. All of the deck's ~1,500 devices are evaluated at every one of those points. So a cycle costs
the CKV-rate edges times the whole deck's devices, whichever block is active.

**Levers measured** (a 5-cycle copy of the CI's slow deck; the timing is compared with the deck as committed):
- Looser reltol, abstol and vntol: 1.30x fewer iterations, but FREF_DLY moves by up to 7 ps. Rejected.
- xtrtol = 7: 1.77x, but FREF_DLY moves by up to 64 ps. Rejected.
- Gear: slower than trap. Rejected.
- Device bypass: 1.16x (320 to 277 s), with the same time points. FREF_DLY moves by 0.54 ps at most and the TDC
  step by 0.05 ps, and the operating point was right at slow and tt. It was taken for the 56-cycle runs at slow
  and tt (about 1.2x a cycle against the CI's runs). At fast its operating point is false: the dynamic gmin
  stepping fails, the true one lands on a state that draws 0.73 A from VDD with CLK_REF at mid-rail, and the pilot
  reads the wrong cycle and stops. The DTC bench met the same (dtc-bench-cpu.md). Fix: bypass withdrawn, and the
  settle mode keeps the loop decks' options.

**Cycles.** At the built gains the TDC stays saturated for about 16 cycles from 0.2 UI. The phase then reaches
0.01 UI by cycle 32 at tt and is still at 0.03 UI at cycle 35 at fast. The main run is therefore 56 cycles
(`SETTLE_CYCLES`) in these design runs, and its row is read over the last 16. The committed bench keeps 36: at
about 3,900 s of CPU a corner, 56 cycles would put CI, whose faults rerun at its end, near its 120-minute landing
limit (so chosen for this landing, recorded in signoff/pending under settle and budget_cpu_settle). At tt the 56-cycle run with bypass reads 19.3 ppm, which
meets the row (183.4 ppm in 36 cycles). Its first 36 cycles have the same phase errors as the CI's run without
bypass, so bypass changed no TDC decision. The phase stays within 0.02 UI from cycle 36 on. No 56-cycle run without
bypass, and none at fast, was made.

**Count lost at slow (not fixed here).** At slow STB rises 16 ps before the next CKV rise. The behavioural
counter's first outputs then change 71 and 75 ps after STB, through its 5 ps flip-flops and 30 ps bridges, and the
retime's master latches close only 105 ps (STBN) and 239 ps (STBP) after STB. So the retime captures a count that
is part old and part new: 3 errors in 4 strobes on the profile deck, 14 in 35 in the CI run, and 22 in 55 in the
56-cycle run (which reads 123.4 ppm, not a settling figure). With the transistor
counter (cnt_tspc) in the same deck there are no errors in 4 strobes, at 1.32x the CPU. The behavioural counter
needs the transistor counter's clock-to-output delay at the corner, and its bridge at the corner's supply. It is
spice/behav/cnt_beh.spice, which this task does not own.

**Still open.** The budget. With bypass and 56 cycles the run cost 3,347 s at slow (246 s of calibration, 160 s
of pilot, 52.5 s a cycle) and 3,668 s at tt. Without it, at the CI's 63 s a cycle, 56 cycles cost about 3,900 s,
against 1,500 s (runs/cpu-levers-6.txt). The solver gives no more at the timing that the DTC and TDC need. What is
left is fewer devices evaluated at the CKV-rate points, for instance a DTC that is not solved while it is quiet.
That is a method change, not yet made.
