# The loop bench read the Sigma-Delta, not the loop; the settling run ended on a transient

Benches `loop` and `settle` (maaedgepredictclock/loopbench.py), design review V41 to V45. The figures below
name their runs; the model figures are model.step_response / model.run_loop on the registers rebuilt from the
calibration that the clean-clone CI of commit 081c736 printed (runs/ci-081c736.txt), schematic blocks.

## 1. model_agreement could not tell an opened loop from a live one (V41, V44)

**Failure.** With +0.05 UI at rise 7 and -0.05 UI back at rise 11 the model's own response over rises 7 to 15
is one fine carry (0.015 UI), so a loop that corrects nothing read 14.56 % at tt on transistors
(runs/loop_open-tt.txt), inside the row's 20 %; a live loop read 9.5 to 13.3 %. The Sigma-Delta's own phase
(+-0.006 UI before the step) was on the transistors' side only, and the model ran with the DCO deck's gain
(765.8 / 741.7 kHz a code) where the loop deck's own was 706 / 784 kHz at tt / fast.

**Cause.** The step back came too soon after the first, so the model's response stayed small, and the
difference held the Sigma-Delta's quantization, which is as large as the loop's answer over a few cycles.

**Fix.**
- `sigma_delta_phase`: the Sigma-Delta's own phase from the F and OTW words that the run saves,
  K_DCO x (fine - OTW) integrated over the code intervals (from 0.6 ns after each CLK_REF rise, rise 1 on: at
  rise 0 the OTW still holds its reset value). A code more than one LSB from its word (a garbled or misread
  word), a missing or non-finite value, or a word that is no multiple of 1/16 fails the bench. It is removed
  from every CLKOUT edge before the lock figure and the output phase are read.
- The model's side: `model.run_loop` records the word of each interval (`otw`) and `model.step_response`
  returns `response_sd_free_ui`, the stepped run less the unstepped one, each without its own Sigma-Delta phase.
- The schedule: -0.05 UI at rise 4, +0.05 UI back at rise 11. The latency is 3, so the first step reaches the
  DCO's code after rise 7: the lock window stays rises 1 to 7 (no interval there carries a stepped sample) and
  model_agreement reads rises 7 to 15, still 18 full-deck cycles with the pilot.
- K_DCO for the model and for the Sigma-Delta's phase is the deck's own fine-code step: the least-squares
  slope of CKV's frequency in each code interval of the main run on the code, with a common linear trend
  (`code_figures`, printed as kdco_deck_khz). Where a run holds one code (a held loop at a whole preset) the near
  codes' slope stands in, and the bench says so.
- On the CI's calibration the model alone now gives a dead loop 37.7 / 41.4 / 36.2 % at tt / slow / fast with the
  raw response, and 36.9 / 41.1 / 36.4 % without its Sigma-Delta (K_DCO 706 / 463 / 784 kHz), the plan's 35 to
  41 % (tests/test_loopbench.py::test_model_step_response_without_its_sigma_delta holds the tt case). Whether
  the transistors' opened loop reads as much is the open-loop record's to show (runs/loop_open-tt.txt).

## 2. The lock figure read the Sigma-Delta's start (V42)

**Failure.** In rises 1 to 7 the fine code sat at 121 in two of six cycles where 9/16 were due, so the lock figure
(84.7 ppm at tt, 151.9 ppm by the end points) was the Sigma-Delta's start.

**Fix.** The lock figure is the least-squares frequency of CLKOUT over the lock window with the Sigma-Delta's
phase removed (`figures_of`, `sd`); the raw figure is printed beside it (lock_error_raw_ppm). An opened loop
then reads the preset's own error (within about 25 ppm), as the plan's V42 says: the lock rows read the loop's
frequency error, and a dead loop is caught by correction_sign and settle, not by lock.

## 3. The first sample at fast was placed from the prior (V44)

**Failure.** Both pilot samples at fast read n = 8 (CKV 1,022.6 and 1,036.5 ps after FREF_DLY, a CKV period
beyond the window), so the placement came from the typed prior.

**Fix (`tdc_middle`).** A sample at full scale carries only a bound half the TDC window from it (n = 8: the middle
at most delta - 4 tau; n = 0: at least delta + 4 tau); the prior moves onto such a bound where it lies beyond it.
Bounds that contradict (n = 8 at 137 ps and n = 0 at 161 ps in the settle pilot of runs/settle_open-tt.txt, the
snap's arming edge, where the reading wraps) are not used. At fast the bound (930 ps) does not move the prior
(296 ps), which put the main run's first sample at n = 4 (308 ps) in CI: the -0.0147 UI start there is the
first sample's d - rem (-1.02 DTC steps, -0.0145 UI) read at n = 4, a TDC quantum, not a misplacement. The loop
bench now exits non-zero, after its figures, when the main run's first sample reads the TDC at full scale.

## 4. Nothing showed a drift (V45)

**Fix.** VBN and VBP are saved in every loop deck (vbn_v, vbp_v, and their drift a cycle, `bias_figures`). The
per-code frequency trend is printed by group of (code, previous code), because a code step kicks VBN for some
70 ns (V25), and code_trend_ppm, the largest |trend| over the groups of at least 3 cycles, is the project's row
loop_code_trend (at most 3 ppm a cycle at every corner).

## 5. The settling run ended on a transient (V43)

**Failure.** At tt the 16-cycle windows fell 124.4, 103.1, 86.4, 74.5, 58.6 ppm over the run's last windows; at
slow the phase held +0.06 to +0.10 UI (2 to 3 TDC steps). The 2-cycle pilot's placement was unused at every
corner (tdc_middle_from_pilot = 0).

**Fix in the bench.**
- No pilot. The oscillator is dco_beh, a line f0 + kf x fine, so the preset is the line's, moved 300 ppm off
  (`settle_start`), and the CKV phase is known: one deck of dco_beh alone (0.5 s) gives its first rise from t = 0,
  and the run's CKV rises follow from the Sigma-Delta's codes; FREF_DLY at rise 2 from the DTC's calibration
  (REFIN to FREF_DLY at code 0 plus the code's steps) at the first code that the logic sets (round(K^) + c_off
  + the dither's first value, -1); the TDC middle is the corner's prior, as the pilot gave it at every corner.
  rho^ is the corner's prior TDC step (29.5 / 37.6 / 23.2 ps, the loop bench's pilots in CI of 081c736) over the
  calibrated DTC step; the main run prints its own step (tdc_step_ps). On a tt header the line held to 0.001 ppm.
- The start's phase error lies on the side of the standing error: -0.05 UI of phi for a preset +300 ppm (tt,
  fast), +0.05 UI for -300 ppm (slow) (`settle_phase0`).
- Two project rows at every corner: settle_windows (the last two 8-cycle windows' frequency errors, the
  Sigma-Delta's phase removed with kf, agree within 20 ppm) and settle_end_phase (the largest |phi| of the last 8
  cycles within 1 TDC step, the run's own step). The locked settle row keeps its raw 16-cycle figure
  (lock_error_sd_free_ppm is printed beside it).

**What the model says the loop can do (not a fix).** The loop filter at its defaults (alpha = 5/64, beta =
2^-11, latency 3) is overdamped: its slow pole lies near beta / alpha = 1/160 a cycle. A preset 300 ppm off
(270 kHz) holds a standing phase error of 270 kHz / (alpha fR) = 0.069 UI, 2.6 / 2.0 / 3.3 TDC steps at tt / slow
/ fast, and that error decays over the slow pole. model.run_loop from either start at each corner's settle
calibration of CI 081c736 gives the last 8 cycles' largest |phi| as 2.09 / 2.37 / 2.90 TDC steps after 36 cycles,
1.91 / 1.80 / 2.13 after 100 and 1.18 / 0.95 / 1.03 after 200. So within 36 cycles settle_end_phase cannot
hold on this loop: the frequency settles (the proportional path meets the offset within about 13 cycles, which is
why the start on the standing error's side helps settle_windows), the phase does not. What would: an integrator
preloaded with the preset's error before TRACK (the sequencer's ACQUIRE preload does this from the band's
frequency, the test register's start does not), a gear with a larger beta while settling, or a run of some 200
cycles (about 5 hours of CPU at 85 s a cycle, over the bench's budget). None is built; the rows are as the plan
sets them.

## Met on the way

1. The first smoke of the settling run without its pilot (the bench's code path on a tt header and the 16 leaf
   netlists, 18 cycles set from the smoke's own script, build/C-smoke, not a figure) placed its first sample
   133 ps early: n = 0 at 220 ps where 353 ps was aimed. The DTC calibration's delays start at REFIN's VDD/2
   crossing, which the 250 ps source ramp and its 50 ohm put 128 ps after the rise's start that the placement
   counted from. Fix: the calibration returns that offset (t_in) and the placement adds it; dco_beh's first rise
   in the loop deck was 3.5 ps from the one-deck prediction (685.3 against 688.8 ps).
2. On the same run's raw file the Sigma-Delta's phase removed with kf left each code interval's frequency at its
   word's line with the same residual as the raw interval at its code's line (within 0.2 ppm), so sign, scale
   and interval timing hold on simulator output; the residual itself (-12 to +31 ppm an interval) is the
   behavioural deck's edge interpolation under its 100 ps step ceiling, and is why the pilot read dco_beh 7 to
   44 ppm off its exact line (pilot_offset_ppm in CI of 081c736).
3. With the drawn DTC in every bench (main's 0d807ed, merged here with the redrawn select drivers and five-row
   latch), every closed-loop deck stopped at its operating point: loop_open at tt and loop at fast in their pilot,
   settle_open at tt and settle at slow in their main run, each with "singular matrix" warnings at the extracted
   cell's nets and bodies (xpll.xdtc.en3, m.xpll.xdtc.x145...#body) and "Transient op failed, timestep too small"
   (build/C-*-drawn-failed.txt, 2026-12-22 11:47 UTC). These decks go straight to ngspice's transient operating
   point (LOOP_OPTIONS: noopiter, gminsteps=0, srcsteps=0, doc/notes/loop-op-ic-cost.md); the DTC's own
   calibration deck, with gmin stepping, found its operating point on the same extraction (dtc step 24.99 ps at
   slow). The same decks on the merged tree's schematic DTC (a scratch copy of signoff/pll.toml without the dtc
   cell's layout key, build/C-sch/pll.toml: spice/dtc.spice over the redrawn leaf netlists and the new
   spice/dtc_wires.spice) failed the same way at tt (loop_open's pilot, settle_open's main run) and at fast (the
   loop bench's pilot, after 9 min of CPU in the transient operating point), with the trouble at the line's
   and the latch's device bodies (xpll.xdtc.xline.xmp2[36], xpll.xdtc.xlatch.xdso[0]); the settling run at slow
   found its operating point there. So the cause is in main's DTC change (the five-row latch and select drivers,
   or their wire loads) under the loop decks' direct transient operating point, not in the extraction alone. Not
   fixed here (the DTC and its wire loads are not this change's): the tt open-loop records and the loop bench at
   fast were made from an export of this change's last commit before the merge (d5bea8c, build/C-old: the DTC
   as its four earlier leaf schematics, as CI of 081c736 had it), and each record says which tree and DTC it ran.

## Runs of this change (schematic DTC, an export of commit d5bea8c unless said)

- Loop opened at tt (runs/loop_open-tt.txt): model_agreement 36.86 % and correction_sign 9 of 9 (no move) fail as
  they must; lock 36.1 ppm (73.3 ppm with the Sigma-Delta's phase left in); the corrected output moved at most
  0.0007 UI over rises 7 to 15. Settling run opened at tt (runs/settle_open-tt.txt): 297.3 ppm, fails.
- Loop bench at fast (runs/loop-v41-fast.txt): lock 40.0 ppm, count 0, correction_sign 0 of 9, model_agreement
  15.02 % (met, but above the plan's 3.4 to 11.8 % for a live loop: by rise 15 the transistors' corrected output
  is at -0.0373 UI where the model's is at -0.0254, the loop on transistors answering about 45 % more with the
  deck's own code step, 781.9 kHz, in the model), loop_code_trend 1.34 ppm a cycle.
- Settling run at slow on the merged tree's schematic DTC (build/C-settle-slow-sch), voided by the bench on a
  singular-matrix warning at the mux's sob[2] and read again from its raw file with its inputs taken from its
  printed calibration (build/C-settle-slow-sch-reread.txt, evidence only): settle 32.9 ppm, settle_windows 2.2
  ppm, settle_end_phase 2.37 TDC steps (the model's 2.37 above).
- Settling run at slow (runs/settle-v43-slow.txt): settle 22.67 ppm (met), settle_windows 1.84 ppm (met),
  settle_end_phase 2.37 TDC steps (missed, as section 5 says it must on this loop filter); count 0 of 35.
