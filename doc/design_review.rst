Design review of maaedgepredictclock
====================================

One round of review of the plan before any circuit: reviewers who had no part in it read the requirements and
the plan side by side and worked concrete cases through it by hand (no circuit was simulated in the review).
Each finding below is a failing case that they showed; the plan carries its fix. No requirement was eased.
The last column names the test or run that covers the finding, and says plainly which of them have been run
(and at which corner) and which are still to come. Figures are schematic figures unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - R1
     - blocker
     - Fast, 450 MHz, K^ = 1.3 K: the prediction residue swings +-333 ps against a +-60 ps TDC window; early
       edges slip and read -1 UI, 86 % of cycles saturate and sign LMS needs 28,000 to 67,000 cycles.
     - TRACK clips phi to the TDC window; TDC stages loaded to >= 19 ps at fast (+-76 ps); dither +-1;
       test steps of +-0.02 UI.
     - Model ``lms`` row (model bench on the block measurement at each corner, design runs build/blocks/last-C,
       schematic blocks): from +-30 % within 3 % in 4,905 / 5,227 / 4,594 cycles at tt / slow / fast (<= 20,000,
       met). The logic bench's lms_plus30 and lms_minus30 at the fast corner's K (run build/logic/r23): within 3 %
       from cycle 2,112 / 2,912 of TRACK. The slip in TRACK reads full scale on its own side (rtl/phase_det.sv,
       slip_sign; doc/notes/rtl-lms-slip-sign.md). The TDC step at each corner: ``tdc_tb`` 29.1 / 37.1 / 23.1 ps.
       The loop bench's steps are +-0.05 UI (V4).
   * - R2
     - serious
     - Slow, 450 MHz, 45 % reference duty: the count strobe lands inside the guard of a logic clock on the
       FREF fall; in the band search R_V can be off by up to 64.
     - The logic clocks on the FREF rise and takes cycle k's TDC and count at k+1 (>= 10 ns setup); DTC codes
       two cycles ahead; D = 0 in the band search.
     - A snap + counter + retime bench at slow and fast with FREF_DLY and the CKV phase swept, 45 % duty:
       benches/r2_timing.sp, run at slow and fast (schematic, REFIN at 45 % duty, FREF_DLY over the DTC's range, CKV at 443.75 and 268.75 MHz over 8 phases): setup margin 4.31 ns at slow, 9.16 ns at fast (>= 1.5); hold margin 3.01 ns at slow, 2.51 ns at fast (>= 0.3); 0 count errors. Not run at tt in full. The logic bench's R_V check: to come.
   * - R3
     - blocker
     - K^ from a typical-corner register is 76 % high at slow and 34 % low at fast; ACQUIRE never reaches TRACK.
     - DTC_CAL state (D alternating 0 and 192 for 4096 cycles).
     - Logic bench (run build/logic/r23, RTL against the cycle model): cold start to LOCKED at tt, slow and fast
       with K^ +0.05 / +0.03 / +0.83 %, and dtc_step_spread with DTC steps of 30 ps and 11.3 ps from the reset
       registers: K^ +0.10 / +0.03 %; met.
   * - R4
     - blocker
     - The crossover was taken for the -3 dB bandwidth, and 0.6 cycles of latency cannot be built: 2.3 to
       2.9 MHz at gain 1.36.
     - alpha = 3/32, beta = 2^-10, the latency counted in registers and carried by the model; after V6 the
       defaults are alpha = 5/64 and beta = 2^-11 at the built latency of 3.
     - Model ``bandwidth_*`` and ``peaking`` rows with the RTL latency read from rtl/pll_pkg.sv (design runs
       build/blocks/last-C): 0.575 to 1.569 MHz, peaking <= 0.76 dB over gains 0.70 to 1.36 at every corner (met).
       The latency: tests/rtl/tb_loop_latency ``latency_cycles = 3`` against LOOP_LATENCY, and the logic bench's
       loop_latency case: 3.
   * - R5
     - serious
     - Near-integer channels: sign LMS takes 38,000 to 67,000 cycles at fraction 0.01, and walks off at 2^-16.
     - mu gear-shifted (2^-6, then 2^-8); LMS held while min(f, 1 - f) < 2^-7.
     - Model ``lms`` and ``spur`` rows over N in {9, 17} x f in {2^-16, 1/64, 0.3, 1/2 - 2^-16, 1 - 1/64}: spur
       -35.9 / -41.4 / -42.1 dBc (met, the DTC's schematic transfer); the LMS held while min(f, 1 - f) < 2^-7
       (rtl/dtc_lms.sv); the step is K^_R >> 13, then >> 15 (a share of K^_R: 2^-6 ran away, doc/notes/rtl-lms-
       step.md). The logic bench's fcw_write_locked (12.37 -> 12 + 2^-16): relocked in 343 cycles through SELECT
       and ACQUIRE. The 200,000-cycle model runs at 2^-16 and 2^-10: not run.
   * - R6
     - blocker
     - On entering ACQUIRE after the band search, R_R,I and the counter are unrelated: phi is uniform over
       +-64 UI.
     - ACQUIRE loads R_R,I from R_V and preloads the integrator; a test register starts in ACQUIRE.
     - The loop bench shows ACQUIRE within 2 cycles of reset (acquire_cycles = 1 in every loop run). The logic
       bench's acquire_offsets_64 (run build/logic/r23): 64 of 64 FCW writes with random counter offsets relocked
       in 283 to 375 cycles after one band search; met.
   * - R7
     - serious
     - An 8-bit DAC over 12 % gives 422 kHz a step: a -95.3 dBc/Hz quantization floor.
     - First-order Sigma-Delta at fR on 4 fraction bits of the PI output.
     - Model ``jitter`` row with the quantized fine code at gains 0.70, 1.00 and 1.36: the Sigma-Delta's share 1.6
       ps at slow (M14). The row is not met, for the bias line (see R8).
   * - R8
     - serious
     - A 0.1 mW beta multiplier feeding the starving devices directly: -88 dBc/Hz at 1 MHz, 15.9 ps at slow.
     - RC filter <= 50 kHz on VBN/VBP, reference devices >= 400 um^2, WAIT_BIAS 2048 cycles.
     - ``bias_tb`` settling within WAIT_BIAS at slow and fast: 37.0 us at slow, 24.3 us at fast (< 40.96 us); the
       filter's corner about 60 kHz at fast (``budget_bias_filter``; gone with the rebuilt bias of V13). The ``.noise`` of bias and filter with the
       DCO's measured df/dVBN, in the model bench (design runs build/blocks/last-C): the bias line gives 71.8 /
       36.7 / 99.4 ps of the model's 73.6 / 38.4 / 100.6 ps at tt / slow / fast against 15 ps (not met: VBN's noise
       at tens of kHz, above the integral path's zero near 50 kHz; doc/notes/model-bias-jitter.md; pending).
   * - R9
     - blocker
     - CPU: the full transistor loop is 45 min to 3 h a corner; CI would take ~170 min.
     - The two-run scheme at every corner; the full loop is a recorded make target; a CPU budget per bench.
     - The CPU time of every bench at slow, recorded in runs/: runs/cpu-slow.txt lists the CPU of every block bench at slow (from the design runs): from 2 s (bias) to 13 min (r2_timing), the dtc bench 40 min (its INL sweep), the loop bench 47 min of ngspice CPU at slow (runs/loop-second-try.txt); run, over the plan's budgets in several places.
   * - R10
     - serious
     - A fault of one fine slice at twice its width moves model.spur by < 0.1 dB under dither.
     - The model-row fault is one coarse DTC tap with doubled fan-out.
     - tests/faults/dtc_tap_fanout.patch (tap T6 with a second copy of its load), aimed at spec:spur: at slow the
       block measurement's transfer moves 45 to 47 ps from code 28 on and the model's spur goes from -41.4 to -22.5
       dBc (fails the -27 dBc row; runs build/blocks/last-fault-slow, schematic). Run in CI as a [[fault]] at every
       corner until the benches took the drawn DTC, whose netlist the patch no longer reaches; the model-row fault is
       now tests/faults/bias_filter_bypassed.patch on the project's row jitter_slow (runs/fault-bias-filter.txt).
   * - R11
     - lesser
     - At fast, 450 MHz, 1.3 K + c_off + dither passes 255 codes with 2.9 ns.
     - 256 codes >= 3.0 ns at fast, D clamped.
     - ``dtc_range`` row (``dtc`` bench at fast): dtc bench at fast (design run, schematic): range 3,936 ps over codes 0 to 252 (>= 3.0 ns and the row's 2222 ps); t_dtc0 0.76 ns; run.
   * - R12
     - lesser
     - The slow corner's last DTC tap falls at 16.1 to 16.7 ns, not 15.7.
     - Timing table corrected; latch window >= 3 ns.
     - The DTC bench prints the latch-window margin: dtc bench (design runs, schematic): latch margin 6.63 ns at slow, 8.39 ns at tt, 9.58 ns at fast (>= 3 ns); the last tap falls 12.4 ns after the rise at slow; run.
   * - R13
     - lesser
     - A beta-multiplier current swings ~2.2x with temperature and the fine DAC's gain shrinks the overlap.
     - The tt range is set from the measured corner spread, with eta measured.
     - ``dco`` rows at every corner: dco bench (schematic), run at every corner: f_low 278 / 250 / 405 MHz, f_high 1097 / 1030 / 1425 MHz, overlap 0.589 / 0.327 / 0.746 band at tt / slow / fast; the fine DAC's gain eta 0.70 / 0.45 / 0.72; the DAC is 23 % of the starving current (not 12 %) so that slow still overlaps by a quarter band.
   * - R14
     - lesser
     - CLKOUT runs during band search; a stopped reference freezes the logic with LOCKED high.
     - CLKOUT gated until LOCKED; REF_LOST from the counter.
     - retime_tb with STB stopped: REF_LOST after 245 / 246 / 245 CKV edges. The logic bench: CLKOUT gated until
       LOCKED in every cold start, ref_stop (LOCKED low and CLKOUT gated 1 ps after REF_LOST, with no clock edge)
       and no_band (CAL_FAIL, CLKOUT gated); met.
   * - R15
     - lesser
     - Bias start-up at ss and -40 C is no corner; the binary DAC's worst DNL is at code 128.
     - ``make startup-sweep`` (ss at -40 C, ff at 125 C), recorded; the DAC monotonic under the 8 seeds.
     - ``make startup-sweep``: recorded in runs/startup-sweep.txt (schematic): the bias starts at ss -40 C (17.9 us from the ramp) and at ff 125 C (12.1 us). The DAC's monotonicity under the 8 seeds: not run yet.

Second review of the plan
-------------------------

A second reading of the plan and the specification (no circuit simulated by the reviewers) gave four more cases.
Each was taken to the shortest simulation that shows it where the part exists; for the parts not built yet the
rule is written into the part's row in signoff/pending, so that it is built with the part.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - S1
     - serious
     - Lock at -40 C and 1.89 V, then drift to 125 C and 1.71 V (all within the specification): the selected
       band's fine range cannot follow, the fine code rails, the sequencer re-selects and the clock is lost.
     - The loop tracks the drift across bands in TRACK (V7) and G_b follows K_DCO (V8), as the revised plan's
       section 3 says; a row of the project's own configuration selects at one extreme and holds lock at the other.
     - Band tracking in TRACK is built (rtl/sequencer.sv; V7) and the logic bench's band_hop_slower and
       band_hop_faster cases (+-12 % DCO drift over 96,000 cycles, run build/logic/r23) keep LOCKED and CLKOUT in
       every cycle with one band a hop. dco bench at tt at the two extremes (schematic): band 6 807 to 952 MHz at
       -40 C / 1.89 V and 757 to 836 MHz at 125 C / 1.71 V. The project's own rows run in the ``drift`` bench (the
       transistor DCO's band records at both extremes, then the model's ramp both ways, M19 to M22; design run
       build/drift-h/tt3, runs/drift-first.txt, model on schematic band records): not met, 7 LOCKED falls in 9 hops
       (net slips 0), loop gain 0.501 to 1.981, bandwidth 0.420 to 2.887 MHz, peaking 0.95 dB (met): the fine gain
       drifts 40 to 57 % against the bands' 6 to 12 %, so a hop lands off and G_b goes stale
       (doc/notes/drift-hop-fine-gain.md; ``drift_hold`` and the gain and bandwidth rows, ``dco_drift_hold``,
       ``gb_range`` in signoff/pending).
   * - S2
     - serious
     - DTC_CAL near an integer channel (FCW = 10 + 2^-16): a free DCO within 12 kHz of 500 MHz moves less than a
       period in 4096 cycles, every cycle pair reads the same whole number and K is 20 to 60 % wrong.
     - During DTC_CAL the fine code ramps over several LSBs, so the DCO's phase sweeps many whole periods at any
       channel; the logic bench tests it at and near integer channels.
     - dtc_cal steps the fine code over 8 codes during DTC_CAL (rtl/dtc_cal.sv; a literal ramp left one code
       unswept, doc/notes/rtl-dtc-cal-sweep.md). The logic bench's dtc_cal_integer_channels: K^_R -0.00 / +0.07 /
       +0.10 % at FCW 10, 10 + 2^-16 and 12.37 (met).
   * - S3
     - serious
     - Near-integer channels hold the running LMS; DTC drift after lock (supply, warming: 10 % of the buffer delay)
       leaves K^_R stale, a 0.1 UI sawtooth at 763 Hz and a -20 dBc spur.
     - On these channels K^_R is updated at each PHRF wrap from the sign of the step in phi (the wrap's direction
       allowed for); a model case drifts the DTC gain after lock.
     - The wrap update in rtl/dtc_lms.sv (a 4-against-4 mean of phi, half the step). The logic bench's
       dtc_drift_held (FCW 12 + 2^-8, DTC gain +10 % after lock): K^_R +0.46 %, LOCKED kept. The model's drift case
       (M18, FCW 17 + 2^-10, +-10 %): K^ within 1.0 to 1.5 % (doc/notes/model-wrap-update.md; the step's size is
       still open: ``model_wrap_update``).
   * - S4
     - serious
     - The reference stops while LOCKED: REF_LOST comes from the counter, but the lock detector runs on CLK_REF,
       which has stopped, so LOCKED stays high on a drifting clock.
     - REF_LOST clears LOCKED asynchronously, its release synchronised to CLK_REF, and REF_LOST is a status pin;
       the logic bench stops the reference while LOCKED.
     - rtl/lock_det.sv: REF_LOST clears LOCKED asynchronously, its release through a synchroniser on CLK_REF;
       REF_LOST is a status pin of pll_top. The logic bench's ref_stop: LOCKED low 1 ps after REF_LOST, CLKOUT
       gated, held 2 us, RESET and WAIT_BIAS after the reference returns (met).

Review of the first loop (V1 to V11)
------------------------------------

The first loop's netlists, benches, runs and CI record were read against the plan (V1 to V6), and a reviewer then
read the revised plan (V7 to V11), by hand calculation and the plan's own loop equations. Each case below was
measured or computed there; the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - V1
     - blocker
     - CI took 6,688 s of the 7,200 s landing limit with the settling run left out; the loop bench cost 6,757 s
       of CPU at tt, a DTC mismatch sample 2,378 s.
     - CPU budgets per bench with the faults' reruns counted, CI within 60 min on 8 cores; the levers of the
       plan's section 7, each counted once measured.
     - CPU of every bench at slow against the budget in runs/cpu-slow.txt: loop 3,726 s (60 min: over; 4,349 s at
       tt, 4,937 s at fast), settle 2,765 s (25 min: over), a dtc plain run 216 to 274 s and a sample 457 to 637 s
       under KLU (5 min: a sample over), model 309 s, dco 71 s, logic 122 s. Levers measured and recorded: trap on
       the loop's decks 1.38x (runs/loop-solver-levers.txt), the DTC line gated beyond the selected tap, the pilots
       in place of the placing runs, KLU in the DTC bench 1.45 to 1.87x (runs/cpu-levers-6.txt); rejected with
       their reasons there: device bypass, looser tolerances, xtrtol, Gear. CI on a clean clone of commit 9c2c366:
       4,832 s (80.5 min) on 8 cores; on a clean clone of commit 0b78142: 4,826 s (80.4 min) (loop 3,628 s of CPU at slow,
       settle 2,601 s; the model bench's decks side by side, an analog behavioural oscillator and the behavioural
       counter's levers measured, doc/notes/ci-time.md), against the 60 minutes (not met; ``budget_cpu_loop``,
       ``budget_cpu_settle``, ``budget_cpu_dtc``).
   * - V2
     - serious
     - lock_tt read 160.6 ppm: the preset, from a run of bias and DCO alone, ran 200 to 300 ppm fast in the
       loop's deck, and the nine-cycle window read the pull-in of that error.
     - A three-cycle pilot of the loop's own deck with the fine code held (the test register's hold bit): the
       preset set for the lock window, its drift measured, the first sample in the middle of a TDC code.
     - The hold bit (rtl/pll_ctrl.sv, tests/rtl/tb_pll_hold.sv) and the pilots (maaedgepredictclock/loopbench.py,
       doc/notes/loop-pilot.md), design runs of commit ea3d124 (runs/loop-pilot-runs.txt part 4, schematic):
       tt lock_error_ppm 60.4 (met; pilots 744.7 then -158.6 ppm, preset expected -9.0 ppm, first sample n = 5,
       phase error 0.0085 UI rms); slow 433.7 ppm (not met: the DCO moved another 2,660 ppm when settled at the
       pilot's code, so the main run started 6 codes from its snapshot); fast 1,421.2 ppm (not met: the DCO ran 14,662 ppm fast and rising after the second settling run).
   * - V3
     - serious
     - dtc_inl read 68.8 to 92.2 ps over the eight seeds at slow: each tap's own select path carried tens of ps
       of mismatch.
     - Each tap's own path <= 3 ps rms and each line stage <= 1.5 ps rms at slow (V11): short, re-buffered, well
       above minimum area.
     - The tap path redesigned (xschem/dtc_mux.sch: each tap's own inverter 2.0/4.0 into two TG levels of 1.5 and a
       re-buffer shared by four taps, then TG 3.0 with a re-buffer after level 4; line stages 1.68/3.36): tap to A
       3.0 ps rms, line stage 0.89 ps rms at slow in the tap-path mismatch bench (seeds 1 and 2, runs/dtc-redesign.txt).
       dtc_inl at slow over the 8 samples 5.94 to 11.57 ps (run r4-slow8, schematic): met on the schematic. Range and
       step hold at every corner. Not met: the DTC's 0.3 mW (0.41 to 0.47 mW, ``budget_dtc_power``).
   * - V4
     - serious
     - correction_sign read 1 of 6 at slow: the +-0.02 UI step (22 ps) is smaller than the slow TDC step (37 ps).
     - +-0.05 UI steps.
     - The loop bench's steps are +-0.05 UI (maaedgepredictclock/loopbench.py, STEP_UI). Design runs of commit ea3d124 (runs/loop-pilot-runs.txt part 4): 0 of 6 cycles wrong at tt (met), 2 of 6
       at slow (not met: the run drifts, see V2), 6 of 6 at fast (the TDC saturated).
   * - V5
     - serious
     - The settle row had no figure: its bench was named settle_run so that CI would not run it.
     - The settle bench runs in CI at every corner under its own name, within 25 CPU-min.
     - The bench is ``settle`` in signoff/pll.toml, 36 cycles with its row read over the last 16, run in CI at
       every corner (CI of commit 9c2c366, schematic): 183.4 / 1,694.6 / 335.3 ppm at tt / slow / fast, not met. A
       56-cycle design run settles at tt to 19.3 ppm but costs about 3,900 s a corner (doc/notes/cpu-settle.md);
       the slow corner's count errors come from the behavioural counter's timing (signoff/pending, settle).
   * - V6
     - serious
     - The RTL captures at k+1, forms phi at k+2 and registers the fine code at k+3: a latency of 3, at which
       alpha = 3/32 and beta = 2^-10 reach 2.2 MHz at loop gain 1.36.
     - alpha = 5/64 and beta = 2^-11 at L = 3 (0.61 to 1.58 MHz, <= 0.74 dB in the plan's calculation).
     - Reset defaults in rtl/pll_pkg.sv; the latency measured by tests/rtl/tb_loop_latency: 3. The model's
       bandwidth rows at that latency (design runs build/blocks/last-C): 0.575 to 1.569 MHz, peaking <= 0.76 dB
       (met).
   * - V7
     - blocker
     - Fine span = one band step + the drift covers half the drift: the direction is unknown at SELECT.
     - Band tracking in TRACK: a hop by one band at 1/16 or 15/16 of the span, the OTW compensated by the band's
       frequency ratio, the ACQUIRE form for 64 cycles.
     - Band tracking built (rtl/sequencer.sv: a hop at fine > 240 or < 16 for 256 cycles, the OTW re-based on the
       band records, the ACQUIRE form until the TDC reads in range for 64 cycles); the logic bench's band_hop cases
       pass. The project's drift row: not built (``dco_drift_hold``).
   * - V8
     - serious
     - G_b from the band search goes stale under drift: the loop gain falls to 0.55 or rises to 1.84.
     - G_b rewritten at each hop from the measured K_DCO and scaled between hops.
     - G_b re-measured from each hop's settled OTW change (rtl/sequencer.sv, kept within 1/2 to 2 times the
       record's; logic bench: 2,453 against 2,488 true after a 12 % drift). Not built: G_b scaled between hops, and
       the model's ramp (``dco_drift_hold``).
   * - V9
     - serious
     - At FCW = N + 2^-16 the running LMS is held and PHRF wraps every 65,536 cycles: no update in 20,000.
     - The wrap update moves K^_R by half the measured step; the lms row is judged where the running LMS works.
     - rtl/dtc_lms.sv holds the running LMS where min(f, 1 - f) < 2^-7 and applies the wrap update there; the
       model's lms row is judged on the eight channels where the running LMS works (4,594 to 5,227 cycles, met) and
       the held channels by the spur row (met).
   * - V10
     - blocker
     - The CPU table rested on speed-ups never measured: about 1,200 CPU-min and 150 min of CI.
     - Each bench planned as its measured seconds a cycle times its cycles; a lever counted once measured on the
       first loop's decks and recorded.
     - runs/loop-solver-levers.txt (the solver's levers on the first loop's deck), runs/cpu-slow.txt.Each bench's CPU is now planned from its measured seconds a cycle: the
       loop's main runs about 100 s a cycle at slow under trap beside other runs, the settle deck about 70 s, a DTC
       INL cycle about 17 s (doc/notes/dtc-bench-cpu.md).
   * - V11
     - serious
     - A DTC built to 4 ps rms a tap path and 2 ps a line stage fails one of the eight seeds in more than half of
       such designs.
     - 3 ps rms a tap path, 1.5 ps a line stage.
     - See V3.

Review of the logic, model and corners landings (V12 to V23)
------------------------------------------------------------

Three landings added the rest of the logic, the model, its block measurement and the S1 drift bench; their
netlists, benches, model and records were read, the bias cell's operating point rerun at -40 C and 1.89 V, and the
model recomputed from CI's block measurements. Each case below was measured or computed there; the plan carries its
fix. The fixes of V12 to V16 were built and measured in design runs (build/d/*, `signoff sim signoff/pll.toml BENCH
--corner C`, schematic, commits 40a1ddf to 5cb7156) and held back while the whole loop deck's operating point at fast
did not converge; with that found (the snapshot's `.ic`, doc/notes/loop-op-ic-cost.md) they landed with commit
78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md). The figures in the last column are
those of the clean-clone CI of commit 78420f2 (runs/ci-78420f2.txt) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - V12
     - blocker
     - The bias start-up never lets go: MS1 (1/1) barely sinks MS2's pull-up, MS3 injects up to 3.2 uA into vp,
       VBN reads 784.2 mV against 735.5 mV without it at tt, -40 C, 1.89 V; at fast the core runs a 280 ns
       relaxation oscillation.
     - A sense device that sinks at least twice its pull-up at every corner: MS1 = 20/2 (ten times M1's W/L at
       M1's gate), MS3 = 0.42/4 (doc/notes/bias-release.md).
     - The ``bias_release`` bench and its three rows of the project's own, at every corner, -40 and 125 C, 1.71 and
       1.89 V, 4 fixed seeds: the injecting device's current at most 4.8e-7 of the core's (<= 1e-4), VBN within
       0.00023 % of its value without the start-up (<= 0.01 %), the sense at least 8.8 times its pull-up (>= 2);
       met. ``make startup-sweep``: started at ss, -40 C (12.2 us) and ff, 125 C (12.8 us), runs/startup-sweep.txt.
       In CI of commit 78420f2 the bench's 44 operating points read at most 6.4e-7, 0.00023 % and at least 8.8.
       The start-up fault (tests/faults/bias_startup_wrong_node.patch) rewritten for the new cell. In CI of
       78420f2 it failed dco_high at tt and slow, but at fast the dco bench stopped on an ngspice error (a division
       by band 16's frequencies, 0 with the fault) and gave no value, so the fault did not count as caught; the
       bench now skips its band step when the sweep finds no oscillation (doc/notes/dco-bench-fault-divide.md).
   * - V13
     - blocker
     - The bias line gave 86 / 47 / 112 ps of jitter against 3 ps: the filter resistor's own 4kTR, a 2 um^2 VBN
       diode and the start-up's sense, through df/dVBN of about 7.2 GHz/V.
     - Filters at 0.43 to 0.65 kHz (VBN) and 0.88 to 1.30 kHz (VBP): 2 and 3 MOhm of res_xhigh_po, 20 pF MIM over
       a MOS capacitor, a transmission gate bypassing each resistor while BYP (the logic's BIAS_BYP, WAIT_BIAS only)
       is high; every device on the lines' noise paths >= 400 um^2; the starving array and its mirror degenerated
       (gm*Rs 1.4 to 1.9).
     - Model bench: the bias line 0.98 / 0.79 / 1.18 ps at tt / slow / fast (<= 3 ps, met), df/dVBN 2,964 /
       1,774 / 3,729 MHz/V (model bench, design runs of runs/model-rebuilt-isf.txt, schematic). bias_tb: VBN and VBP within 0.1 % 20 to 28 us after EN with BYP high, moved by under
       0.001 % and 0.008 % when BYP falls. tb_pll_top: BIAS_BYP high in WAIT_BIAS and nowhere else.
   * - V14
     - blocker
     - The ring gave 16.2 / 11.0 / 15.2 ps: L(1 MHz) of -93.2 / -96.1 / -94.0 dBc/Hz with a flicker corner near
       295 kHz.
     - About 3.6 times the current (2.5 mA) and 6 times the widths, the bank scaled to match, a degenerated
       starving array of 20,000 um^2.
     - Model bench (model bench, design runs of runs/model-rebuilt-isf.txt, schematic): L(1 MHz) -100.05 / -102.19 / -98.90 dBc/Hz at tt / slow / fast (the level
       met at tt and slow, 0.1 dB short at fast), the flicker part above the thermal one at 1 MHz at every corner
       (the corner not met: the ring's own inverters, doc/notes/dco-ring-flicker-v14.md); the ring's jitter 6.62 /
       5.07 / 7.49 ps. The first fit at fast failed (rms 47.6) because every ISF kick fell on one of three phases;
       the kicks are now placed at the held-bias deck's own frequency in a bit-reversed order
       (doc/notes/model-isf-kick-phases.md, tests/test_blocks.py). signoff/pending: dco_noise, jitter.
   * - V15
     - serious
     - The fine DAC's units ran in triode: the fine gain fell to 0.43 to 0.60 of its cold value while the bands
       fell 6 to 12 %; G_b saturated at 4,095 on the hot records.
     - DAC units of 16/2 in moderate inversion steered between VSN and a dump node held near VSN's level; the
       DAC's reference four groups of the starving unit.
     - dco bench: the units' VDsat 0.094 V at slow (<= 0.1 V, met), VSN 0.277 V (>= 0.3 V: not met,
       dco_vsn_slow). At S1's extremes the fine span's share of f is 0.245 to 0.257 cold and 0.147 to 0.175 hot, a
       ratio of 0.60 to 0.68 (not met); G_b still saturates on the hot records of bands 25 to 27 (gb_range); the
       drift rows stay pending (drift bench, build/d/drift2-tt).
   * - V16
     - serious
     - The bank's off plates floated and drifted after a band change; a PMOS tie opened a 5.3 MHz gap at slow.
     - Each off plate tied through 50 kOhm and a 0.42/0.15 switch to a divider node near 1.0 V; the band plan set
       again from the corners.
     - dco bench: dco_low 298.4 / 283.3 / 331.1 MHz, dco_high 1,013.2 / 965.8 / 1,035.8 MHz, band_overlap 0.79 /
       0.588 / 0.830 (met); f(b, 32) < f(b + 1, 224) by at least 35.6 MHz at slow. A band change settles to 20 ppm
       in 130 to 150 ns, not 50 ns (dco_bandstep_settle).
   * - V17
     - serious
     - model_agreement, settle and lock passed a loop that corrected nothing.
     - The step at rise 2 (and back at rise 8) in 14-cycle runs; the settle run from a preset 300 ppm off (+ at tt
       and fast, - at slow); the pilot's drift printed beside the lock figure.
     - Landed on the first-cut cells (commits eb281ef, 16e2b6b): one pilot, the step at rise 2 and back at rise 8
       in 14-cycle runs, the settle run 300 ppm off, `pilot_drift_ppm_per_cycle` printed with the lock figure, the
       records' benches loop_open and settle_open (`make open-loop`). On the rebuilt cells (CI of commit 78420f2),
       closed, at tt / slow / fast: model_agreement 17.12 / 9.64 / 18.27 % (met), correction_sign 0 / 0 / 1 of 11
       (not met at fast), lock 10.3 / 26.4 / 117.1 ppm (not met at fast; pilot drift -18.0 / +1.7 / -57.3 ppm a
       cycle, doc/notes/loop-snapshot-restart-dac.md), settle 56.3 / 21.7 / 56.1 ppm. Opened (hold bit), on the
       first-cut cells: at slow correction_sign 11 of 11 wrong and model_agreement 25.4 % (both fail, as they must;
       lock 70.5 ppm, the window measuring the preset, runs/loop-open-slow.txt); at tt settle 285.2 ppm (fails, as
       it must; that record of commit eb281ef is in git history, runs/settle_open-tt.txt now holds the rebuilt
       cells'). Since V33 the steps are at rises 7 and 11 of one 16-cycle main run (lock 84.8 /
       9.4 / 53.4 ppm, correction_sign 0 of 6 at every corner, model_agreement 13.34 / 10.41 / 8.97 %: met, CI of commit
       453cb9d, runs/ci-453cb9d.txt). That form opened at tt, on the rebuilt cells (runs/loop_open-tt.txt,
       runs/settle_open-tt.txt): the settling run 302.8 ppm (fails, as it must); no move in 6 of 6 judged cycles,
       which correction_sign now counts (6 of 6, fails; it counted wrong moves only, 0); model_agreement 14.56 % and
       lock 84.8 ppm pass, not failed as they must be (a dead loop reads the model's own response, which the step
       back at rise 11 holds to 0.015 UI; the lock window comes before the first step). Closed by V41's schedule:
       on it the opened loop at tt fails model_agreement (36.86 %) and correction_sign (9 of 9 cycles with no move),
       and settle_open reads 297.3 ppm (runs/loop_open-tt.txt, runs/settle_open-tt.txt, on an export before the
       drawn DTC); the lock row reads the corrected phase by design (V42).
   * - V18
     - serious
     - The model's wrap update is not the RTL's (one cycle's difference against the mean of four against four).
     - The model carries the RTL's update; held lanes read over two or more wraps.
     - Not yet built (signoff/pending: model_wrap_update).
   * - V19
     - serious
     - The jitter row came from a linear model used outside its range: 3 sigma_e was 2.3 / 0.99 / 3.7 times the
       TDC's half-window, and the time-domain lane read 815 and 1,694 ps.
     - The model prints sigma_e, the clip share and the lane; the linear figure stands only where 3 sigma_e is
       inside the half-window and the lane agrees within 1 dB (M23); otherwise no jitter_ps is printed.
     - Landed. tests/test_model.py (the rule both ways, garbled inputs). Model bench on the landed cells (build/m1):
       slow 48.67 ps stands (0.78 of the half-window, -0.34 dB) and misses 15 ps; at tt and fast no figure stands
       (2.47 and 6.36 times the half-window, the lane 815.5 and 1,694 ps). On the rebuilt cells (model bench, design runs of runs/model-rebuilt-isf.txt, schematic): slow
       5.97 ps and fast 8.65 ps stand (0.40 and 0.47 of the half-window, the lane +0.92 and +0.56 dB), tt 8.27 ps
       does not (0.44 of the half-window, the lane +1.07 dB). pending: jitter.
   * - V20
     - serious
     - The TDC-floor row does not test the formula: it carries the in-loop lane's clipping and the noiseless
       pattern.
     - Judged on a known step with a white in-window input through the model's quantiser and loop.
     - Not yet built; the row reads 0.06 / 1.09 / 0.60 dB on the rebuilt cells (model bench, design runs of runs/model-rebuilt-isf.txt, schematic) (pending:
       tdc_floor).
   * - V21
     - serious
     - signoff starts the benches in the order of the locked rows; the loop and settle benches began 24.6 min into
       CI, behind the DTC's mismatch samples, and CI took 80 min.
     - The lock lists the closed-loop rows first (copied again); every bench runs one ngspice at a time, so that
       signoff's eight workers never run more than eight processes.
     - The drift bench and the loop and settle benches' DCO calibration and pilot run one ngspice at a time
       (tests/test_drift.py); the loop bench's two main runs still run side by side, since in turn they would add
       about 36 min to each loop bench; the DTC calibration runs beside the DCO's, and the model bench runs more
       than one deck only while fewer than eight ngspice run on the machine (tests/test_blocks.py), since CI of
       f884512 took 7,514 s (pending: budget_ci_processes; doc/notes/ci-time.md; the submission of commit 71c4b8a
       did not finish within 120 minutes). The landing of commit 3af9cc6's change took 6,824 s; the loop decks'
       snapshot is held by B-sources at the operating point in place of `.ic` (tests/test_loopbench.py,
       hold_at_op; the fast operating point 128 s to 40 s, doc/notes/loop-op-ic-cost.md). The loop and settle
       benches' shared calibration decks run once a corner (loopbench.deck_key, tests/test_loopbench.py). CI is
       still over 60 minutes (pending: budget_ci_time; doc/notes/ci-time.md). Since V33 and V35 (commit c802f36) every bench runs one
       ngspice at a time and the share is gone, so CI holds at most eight processes.
   * - V22
     - minor
     - A reset released in the same step as a CLK_REF rise reads as a lost reference.
     - One more cycle of arm mask, or the set released through the reset synchroniser.
     - Built: an arm mask of three rises (rtl/lock_det.sv; doc/notes/logic-reset-at-rise.md). logic_reset releases
       the reset at a rise, both orders: lost_reference_reads 0, unknown_outputs 0, 618 checks; 2 and 2 with the
       2-bit mask (design runs, runs/drift-hop-hold.txt section 4).
   * - V23
     - serious
     - Under the LMS-sign fault LOCKED stays high with 87 % of the TDC readings saturated.
     - Loss of lock when at least 32 of the last 64 readings are saturated, on either side.
     - Built: a 64-reading window in rtl/lock_det.sv ends TRACK at 32 saturated (doc/notes/logic-locked-with-k-off.md).
       The logic bench's k_far_off (K^_R walked to 4 K_R): LOCKED falls 827 cycles into the walk and is high in
       0.0 % of the held cycles (design run build/M4-logic on the merged logic of its timing rework); the LMS-sign fault
       still fails the bench (failures = 9, build/R-logic-fault).

Review of the rebuilt bias and DCO landings (V24 to V36)
--------------------------------------------------------

Three landings rebuilt the bias and the DCO and brought the loop bench to one pilot; their netlists, benches and
records were read, the DCO rerun at fast under both of the loop bench's integration methods, the bias line, ring
and DAC recomputed from `.noise` and operating points, one reference cycle of the loop and settle decks profiled,
and the logic taken through the stock flow to global routing. The rows below give each case, its fix in the plan,
and what covers it now. V24, V28, V31, V33 and V35 are built by the change that adds this section; V25 to V27,
V29, V30, V32, V34 and V36 belong to later work, which builds them, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - V24
     - blocker
     - The loop bench calibrated the DCO and made its snapshot under Gear and ran the pilot and loop under trap:
       at fast the two read the same DCO 1,390 to 1,711 ppm apart, so the loop started from no steady state.
     - One method and step rule for every DCO, calibration, snapshot and loop deck; halving the step moves the
       DCO by under 20 ppm at every corner, recorded.
     - Built: trap, KLU, default tolerances, a 20 ps ceiling for every such deck (loopbench.DCO_OPTIONS,
       LOOP_OPTIONS, TRAN_MAX); the start held and let go over 50 ps, since an `.ic` start stopped trap at once at
       slow (doc/notes/dco-trap-start.md). The step test (`dco_convergence`, `make dco-convergence`, runs/dco-convergence.txt): 10 ps against 20 ps moves the DCO
       -383.8 / +30.3 / +121.4 ppm at tt / slow / fast, not met (numerical charge in the filtered bias nodes and the ring's
       own discretisation, doc/notes/dco-convergence-trap.md; signoff/pending: dco_step_convergence). The pilot's offset from the DCO deck's
       calibration -136.6 / +110.5 / +130.5 ppm and its two-window drift -44.7 / +41.3 / +22.1 ppm a cycle (noise, not a
       drift: the settle bench's behavioural DCO, which cannot drift, reads +40.6 / +8.1 / +122.0 on it); the DCO deck's
       own drift at the snapshot +11.0 / +2.2 / +1.8 ppm a cycle (`snapshot_drift_ppm_per_cycle`, CI), design runs
       build/L4-loop-C (runs/loop-cycle-budget.txt). With it lock_corners 84.8 / 9.4 / 53.4 ppm and correction_sign 0 of
       7 at every corner: met (fast read 117.1 ppm and 1 of 11 before).
   * - V25
     - serious
     - VBN has a memory of about 0.3 ms; a 3-LSB code step kicks it by +22 uV (+91 ppm) within 70 ns.
     - VBN held at low impedance at the DCO; the kick measured over at least 200 ns.
     - Not built (the cell is later work; signoff/pending: dco_vbn_memory). The loop bench settles the DCO a second
       time at the near codes' estimate, so the loop decks start within a code of the snapshot's
       (loopbench.choose_band, T_RESETTLE).
   * - V26
     - serious
     - The fine DAC's reference chain sets the DCO's flicker (-98.7 dBc/Hz at 1 MHz from the DAC path at fast).
     - Every device whose noise reaches the DCO's current >= 400 um^2 with gm*Rs >= 1; the model's DCO noise split
       by path.
     - Not built (later work; signoff/pending: dco_noise).
   * - V27
     - moderate
     - The DAC's drains move on every code change (12 mV at fast) and settle over 40 to 70 ns; the loop's snapshot
       left them out.
     - The dump node within 1 mV of VSN; a fine-code step settled to 20 ppm in 10 ns; the benches hold each unit's
       drain at its own code's level.
     - The benches' part built: each DAC unit's drain and bit inverter start at the level that the snapshot's units
       of the same bit held (loopbench.dac_levels, dac_values; tests/test_loopbench.py). The cell's part is later
       work (signoff/pending: dco_dac_drain_settle).
   * - V28
     - serious
     - M23 compared the lane's phase at the reference rises with the continuous phase: +1.07 dB at tt, no jitter
       figure.
     - One quantity on both sides; a known-answer test on a lane with Sigma-Delta noise alone.
     - Built (M14s at the rises, M14t the filter's truncation; doc/notes/model-m23-rises.md; tests/test_model.py).
       The jitter row reads 8.52 / 6.25 / 8.82 ps at tt / slow / fast, the lane +0.40 / +0.44 / +0.11 dB, 3 sigma_e
       0.45 / 0.40 / 0.48 of the half-window (runs/model-m23.txt, model on schematic blocks). Met.
   * - V29
     - serious
     - The loop filter's truncations below OTW's Q.4 are unshaped: 1.16 ps at gain 0.70.
     - The dropped bits carried into the Sigma-Delta's accumulator; the model follows the RTL.
     - Built: the filter's 12 fraction bits reach the Sigma-Delta's accumulator, which is the PI adder's fourth
       term (rtl/loop_filter.sv, rtl/sigma_delta.sv; doc/notes/rtl-loop-datapath.md); what is still dropped is
       about 0.003 fine LSB against the 1/16 before (a scaled figure, not a run), and the model's M8h and M14t
       follow the new datapath.
   * - V30
     - minor
     - The spur row's channels miss the near-integer fraction from the upper side (-34.8 dBc at tt).
     - The channel set holds the near-integer fraction from both sides at each integer end and one in between.
     - Not built (later work; signoff/pending: spur_channels_both_sides).
   * - V31
     - minor
     - The model bench wrote the ring's frequency as 900 MHz where it ran at 889.88 MHz.
     - The measured frequency is written.
     - Built (blocks.noise_at_ring; doc/notes/model-ring-frequency.md; tests/test_blocks.py): 889.10 / 876.78 /
       912.14 MHz (runs/model-m23.txt).
   * - V32
     - blocker
     - The logic misses 50 MHz at the slow corner (setup slack -26.4 ns).
     - One product on the per-cycle path; every code that faces the analog from a flop.
     - Built in the RTL (A = (alpha + beta) G_b and T = S >>> beta_sh registered, two products from flops into one
       adder; the phase detector's decode and x0 inv_k ahead of the capture; every analog-facing code from a flop;
       latency still 3; doc/notes/rtl-datapath-timing.md, doc/notes/rtl-codes-from-flops.md), and the flow bench
       (flow/, make flow) routes and times the whole logic. Setup is not met at ss_100C_1v60: the figures and
       attempts are in doc/notes/flow-setup-slack.md and signoff/pending (setup_slack).
   * - V33
     - blocker
     - CI's cost is cycles: 31 full-deck cycles a loop corner, 54,031 s of CPU and 7,932 s of CI.
     - At most 20 full-deck cycles a loop corner with the pilot and 36 a settling run; CI within 36,000 s and
       80 minutes.
     - Built: a 2-cycle pilot and one main run, 17 cycles, then 16 (doc/notes/loop-cycle-budget.md;
       tests/test_loopbench.py); the settle bench's pilot 2 cycles; the coarse sweep at 3 bands in place of 9. The
       clean-clone CI of commit c802f36 (runs/ci-c802f36.txt, 17 cycles): loop 3,771 / 3,264 / 4,378 s and settle 4,233
       / 3,761 / 4,627 s of ngspice CPU, CI 5,527 s and 37,065 s of CPU. That of commit 453cb9d (runs/ci-453cb9d.txt, 16
       cycles, where the same decks cost 8 to 14 % more a point): loop 3,951 / 3,414 / 4,452 s, settle 4,554 / 4,097 /
       4,950 s, CI 5,864 s and 39,133 s; the loop at fast 3,553 s in a design run beside two others
       (runs/loop-16-cycles.txt). Over the plan's 80 minutes and 36,000 s, and the loop at fast and the settle bench
       over 4,000 s (signoff/pending: budget_ci_time, budget_cpu_loop, budget_cpu_settle).
   * - V34
     - serious
     - The logic is 19,207 cells and its flow slow.
     - Products that change once an event share one serial multiplier; the band records reset-less.
     - Built: the divider's adder serves as a shift-add multiplier for every event product, the records have no
       reset, G_b is UQ10.4 (doc/notes/rtl-serial-products.md; runs/cells-by-module.txt): 20,301 cells before,
       14,565 after the size change alone, 18,359 with the one-product datapath (make cells, Yosys and ABC at tt);
       the flow bench's CPU is in signoff/pending (flow_violations, budget_logic_cells).
   * - V35
     - serious
     - The loop and settle benches shared calibration results through build/cal-share/.
     - The share removed; each bench runs its own calibration.
     - Built: loopbench.deck_key and the share are gone; each bench runs and simulates its own calibration.
   * - V36
     - serious
     - The DTC cannot be drawn and checked as it stands (ideal wire loads, unlabelled probed nets, no well taps).
     - Wire loads in a file that LVS does not read, every probed net labelled, well taps within 15 um.
     - Built: the 279 wire loads are in spice/dtc_wires.spice, which the decks holding the schematic DTC include
       beside it (tests/test_loopbench.py); the DTC is drawn (layout/dtc.tcl, make layout) with every probed net
       labelled and well taps within 15 um, and signoff/dtc.toml signs it off alone (Magic's and KLayout's rules,
       LVS, capacitance-only extraction, range_drawn at every corner, extracted). As first drawn the extracted
       cell's first code-0 cycle after a code-255 cycle was 13.97 ps faster at slow (design run build/signoff/dtc,
       runs/dtc-layout.txt), so the benches kept the schematic DTC until V37 to V40 were built. In the change that
       builds them, the extracted step and repeatability were checked before the loop took the layout: at slow the
       loop's dtc bench on the extracted cell reads step 24.977 ps, INL 8.115 and 8.276 ps in samples 1 and 2 and
       repeatability 1.71 ps (design run build/E-pll-dtc-slow, runs/dtc-spine-drivers.txt), and the history row 0.33 /
       0.33 / 0.45 ps at tt / slow / fast (design run build/M-dtc, extracted); the step at tt is 19.80 ps over codes
       20 to 28 (build/E-dtc), over the budget's 17 ps as the schematic's was (signoff/pending: budget_dtc_step_tt).
       signoff/pll.toml then lists the drawn cell dtc with its layout key in place of its four leaf cells, so every
       bench that holds the DTC simulates its extraction, and spice/dtc_wires.spice is included only where a netlist
       holds the leaf cells. The whole benches on the extracted cell ran in the clean-clone CI of commit bbf49ec
       (runs/ci-bbf49ec.txt, the other blocks schematic): signoff/dtc.toml SIGNOFF PASS; in signoff/pll.toml every
       DTC row met (dtc_range 4,966.62 / 6,295.23 / 3,956.79 ps, dtc_step 24.977 ps at slow, dtc_inl 5.96 to 8.28 ps
       over 8 samples), and every loop and settle deck found its operating point; the verdict SIGNOFF FAIL on rows of
       V41 and V43 and on the model bench's stop at fast (its DTC deck found no operating point at code 252; fixed
       by a code-0 warm-up cycle, commit 8896df8, design run build/M-model-fast (runs/model-fast-8896df8.txt)).

Review of the drawn DTC and the one-solver landings (V37 to V47)
----------------------------------------------------------------

Three landings made every DCO and loop deck use one method (trap), cut the loop bench to 18 full-deck cycles,
removed the calibration share, aimed the faults at short rows, and drew the DTC. The reviewers ran CI on a clean
clone of b81f926 with nothing beside it (every one of its 122 figures equal to the record of CI 081c736,
runs/ci-081c736.txt), read the DTC's extraction net by net and reran its DNL bench at slow, once as drawn and once
with the odd tree's excess capacitance added to the even tree, reran the loop and settle benches' analysis on that
CI's raw files and against the model, and checked the documents figure by figure against the runs they name. The
rows below give each case, its fix in the plan, and its test or run and state. V37 to V47 are built by the change
that brought the drawn DTC into every bench of signoff/pll.toml (the commits on top of b81f926). Each state names the
design run that gave its figures (extracted, schematic or model, as marked); the whole benches' figures on this
change are those of its clean-clone CI, the clean-clone CI of commit bbf49ec (runs/ci-bbf49ec.txt: exit 2, SIGNOFF
PASS for signoff/dtc.toml, SIGNOFF FAIL for signoff/pll.toml, 23 of 41 spec items and 3 of 3 faults), and the
model's at fast those of design run build/M-model-fast, since that CI's model bench stopped at fast.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - V37
     - serious
     - The tap select's two trees are not drawn alike: O3 8.02 fF against E3 6.87, O4 10.51 against 8.65, B 44.2
       against A 41.6. The odd path is 15.75 ps late at slow, the tap intervals alternate 85.8 / 117.1 ps, and about
       7.8 ps of INL sits in every mismatch sample (sample 2 16.44 ps against 15). With the excess added to the even
       tree the intervals read 102.4 / 100.2 ps and the DNL 5.69 ps (from 8.51).
     - Both trees' level-3 to level-5 tracks in identical surroundings, each between VSS shields; every node of a
       level within 0.05 fF of its mirror; A and B of equal length with a shield between them (under 1 fF).
     - Built (commit 2bf2fe6; doc/notes/dtc-select-rebalance.md, dtc-select-odd-fringe.md, dtc-ab-rise-drc.md): both
       trees' level-3 to level-5 tracks on met3 over the p row between met3 VSS shields, two met1 VSS lines in the
       n-p gap mirroring the p-gate select tracks, risers of one length; A and B on met4 in shielded channels, 181.13
       um each, a shield between their rises. Extracted (runs/dtc-select-balance.txt; the same on the inv_4 spine,
       runs/dtc-spine-drivers.txt): level 3 within 0.004 fF of its mirror, level 4 within 0.007 fF, A 74.38 and B
       75.06 fF in the cell, A to B 0.715 fF. The tap-step row (V40) 1.17 / 0.88 / 0.085 ps at tt / slow / fast
       (design run build/M-dtc of this change, extracted); DNL over codes 20 to 28 1.329 / 1.807 / 1.277 ps (design
       run build/E-dtc, extracted). dtc_inl on the extracted cell at slow: samples 1 and 2 8.115 and 8.276 ps (design
       run build/E-pll-dtc-slow, runs/dtc-spine-drivers.txt); all 8 samples 5.96 to 8.28 ps and tap_step 1.17 / 0.88
       / 0.085 ps in the clean-clone CI of commit bbf49ec (runs/ci-bbf49ec.txt, extracted). Met.
   * - V38
     - serious
     - The selects are driven weakly into long wires (108 to 201 fF with the gates, SE to SO 55 fF): after a
       code-255 cycle SOB0 sits at 1.49 V when FREF_P rises, so a code-0 cycle after code 255 is 13.7 ps faster
       than one from rest; spice/dtc_wires.spice holds no estimate for any select wire.
     - Select drivers sized for the wire, the pairs spaced or shielded, the decode before the latch where slow needs
       it: every select within 5 % of its rail 1 ns before the next FREF_P rise in both directions, and the history
       effect under 1 ps at every corner.
     - Built: the decode before the latch, 17 latches, kit buf_4 on SE and SO, LE from a dfrtp_4, the latch in five
       rows (commit baaf68a; runs/dtc-select-drivers.txt); the tap select's spine inverters kit inv_4 for SEB and
       SOB, SE and SO shielded (2.4 to 3.6 fF from 55), SEB and SOB side by side once (27.4 to 29.6 fF from 54)
       (commit 5e5b7f1; doc/notes/dtc-spine-drivers.md); the select wires' estimates in spice/dtc_wires.spice. The
       history row of signoff/dtc.toml (a code-0 cycle after code 255 against one after code 0, at most 1 ps at
       every corner): 0.33 / 0.33 / 0.45 ps at tt / slow / fast under benches/dtc_drawn.sp's 100 ps step ceiling
       (design run build/M-dtc of this change, extracted); 0.67 / 0.71 / 0.93 ps under the former 400 ps ceiling
       (build/E-dtc, runs/dtc-spine-drivers.txt; doc/notes/dtc-history-step.md). At slow every select is within 5 %
       of its rail 3.15 ns after LAST at the latest (SOB0, 255 to 0; build/E-dtc). Met; the clean-clone CI of commit
       bbf49ec read history 0.33 / 0.33 / 0.45 ps (runs/ci-bbf49ec.txt, extracted).
   * - V39
     - serious
     - The dtc bench reads the latch margin on the first crossing of three selects (SA0, SO4, EN3) on 0 to 255
       only; the 95 % settle is 7.2 ns after LAST on 0 to 255 and 8.1 ns on 255 to 0, so the margin is -0.4 ns at
       90 %, not the +1.41 ns printed.
     - The margin is the last of all 26 selects' 95 % settling, in both directions, to the next FREF_P rise.
     - Built: benches/dtc.sp and benches/dtc_drawn.sp read the margin from the last of the 31 selects (SE, SO, SEB,
       SOB, SA, SAB, EN) to come within 5 % of its rail after LAST falls to the next FREF_P rise, over every window
       (0 to 255 and 255 to 0 among them); the row latch_margin of signoff/dtc.toml, at least 1 ns at every corner:
       5.913 / 3.241 / 7.698 ns at tt / slow / fast (design run build/M-dtc of this change, extracted). The loop's
       dtc bench at slow reads 3.252 ns (build/E-pll-dtc-slow, extracted). Met; the clean-clone CI of commit bbf49ec
       read latch_margin 5.913 / 3.241 / 7.698 ns and the loop's dtc bench 3.252 ns at slow (runs/ci-bbf49ec.txt,
       extracted).
   * - V40
     - serious
     - The planned layout fault (a detour of T6, 2 x 100 um of met3, 2.74 to 18.25 fF) cannot be caught by a DNL
       row: the least-squares DNL over codes 20 to 28 spreads it (5.69 ps rebalanced, 6.8 to 8.2 detoured).
     - A tap-step row of the project's own: the largest \|tap interval - mean\| over codes 20, 24 and 28, at most
       5 ps at every corner; the layout fault aimed at it.
     - Built: the row tap_step on the dnl bench (benches/dtc_dnl.sp) and the fault dtc_tap_wire
       (tests/faults/dtc_tap_wire.patch, fails = spec:tap_step) in signoff/dtc.toml (commit 2bf2fe6). The patched
       cell passes both rule decks and LVS, T6 13.40 fF from 2.75, and tap_step reads 18.125 / 23.27 / 15.455 ps at
       tt / slow / fast: caught at every corner (design run build/E-dtc, runs/dtc-spine-drivers.txt, extracted;
       build/M-dtc 18.125 and 23.27 ps at tt and slow). In the loop's dtc deck at slow it moved the INL of samples 1
       and 2 to 26.07 and 23.58 ps (build/F-xdtc-slow, runs/dtc-select-balance.txt, on the balanced select before
       the driver redraw). In the clean-clone CI of commit bbf49ec the fault was caught at every corner, 18.125 /
       23.27 / 15.455 ps (runs/ci-bbf49ec.txt, extracted).
   * - V41
     - serious
     - model_agreement cannot tell an opened loop from a live one: a dead loop reads 20.4 / 20.5 / 17.1 % from the
       model alone and 14.56 % on transistors at tt (runs/loop_open-tt.txt), against 13.04 / 11.01 / 9.47 % live
       (CI 081c736).
     - The Sigma-Delta's phase removed from the output phase with the F and OTW words the run saves; the
       comparison on the model's response to the same words; steps -0.05 UI at rise 4, +0.05 UI at rise 11, read
       over rises 7 to 15 (a dead loop 35 to 41 %, a live one 3.4 to 11.8 %, computed on the CI's raw files).
     - Built (commit f9cea38; doc/notes/loop-sigma-delta-phase.md): sigma_delta_phase from the saved words, the
       model's response_sd_free_ui on the same registers with the deck's own code step, the schedule -0.05 UI at
       rise 4 and +0.05 UI at rise 11, model_agreement over rises 7 to 15, dead_loop_pct printed. The model alone on
       the calibration of CI 081c736 gives a dead loop 36.9 / 41.1 / 36.4 % at tt / slow / fast (model;
       tests/test_loopbench.py holds the tt case). model_agreement on transistors 9.55 / 20.62 / 3.91 % at tt /
       slow / fast, the dead loop 33.5 / 38.7 / 34.8 % (the clean-clone CI of commit bbf49ec, runs/ci-bbf49ec.txt,
       the DTC extracted, the other blocks schematic): met at tt and fast, **not met at slow**, where both pilot
       samples read the TDC at zero, the main run started at +0.057 UI and its output carries the loop's correction
       of that start (signoff/pending: model_agreement, loop_pilot_saturation). The opened loop on the new schedule
       reads 36.86 % at tt and fails the row (runs/loop_open-tt.txt, the schematic DTC, an export of d5bea8c).
   * - V42
     - serious
     - The lock rows read the Sigma-Delta's start, not the loop: in rises 1 to 7 the fine code sits at 121 in two of
       six cycles where 9/16 are due; the least-squares 84.7 ppm at tt is 151.9 ppm by the end points of the same
       edges (CI 081c736).
     - The lock figure read after the Sigma-Delta's known phase is removed; dead-loop detection stays with
       correction_sign and settle.
     - Built (commit f9cea38): lock_error_ppm is the least-squares frequency of CLKOUT over rises 1 to 7 with the
       Sigma-Delta's phase removed, lock_error_raw_ppm printed beside it. lock_tt and lock_corners 15.0 / 75.95 /
       15.9 ppm at tt / slow / fast, raw 75.0 / 0.27 / 63.0 ppm (the clean-clone CI of commit bbf49ec,
       runs/ci-bbf49ec.txt, the DTC extracted, the other blocks schematic), met; 84.7 / 6.3 / 61.1 ppm on the old
       reading (CI 081c736, schematic DTC).
   * - V43
     - serious
     - The settle row passes on a transient still falling: at tt the 16-cycle windows fall 124.4, 103.1, 86.4, 74.5,
       58.6 ppm over the run's last windows; the 2-cycle pilot's placement is unused at every corner.
     - The run ends settled within its 36 cycles: the last two 8-cycle windows within 20 ppm and the last 8 cycles'
       phase within +-1 TDC step; the pilot goes where it is unused; the start's phase error on the side of the
       standing error.
     - Built (commits f9cea38, d5bea8c): the settling run without its pilot, placed from the behavioural line, the
       DTC's calibration and the corner's prior; the start's phase error on the standing error's side; the project's
       rows settle_windows (at most 20 ppm) and settle_end_phase (at most 1 TDC step) at every corner. settle,
       settle_windows and settle_end_phase in the clean-clone CI of commit bbf49ec (runs/ci-bbf49ec.txt; behavioural
       oscillator and counter, the DTC extracted): settle 13.74 / 22.77 / 21.03 ppm at tt / slow / fast, met;
       settle_windows 56.94 / 2.65 / 35.68 ppm, met at slow only; settle_end_phase 2.68 / 2.21 / 2.94 TDC steps,
       missed at every corner; both now in signoff/pending. 58.6 / 21.4 / 32.2 ppm on the old reading (CI 081c736).
       The model alone gives the last 8 cycles' largest \|phi\| 2.09 / 2.37 / 2.90 TDC steps after 36 cycles on this
       loop filter (doc/notes/loop-sigma-delta-phase.md, model), so settle_end_phase was not expected to be met;
       what would meet it (an integrator preloaded with the preset's error, a settling gear, some 200 cycles) is not
       built.
   * - V44
     - serious
     - At fast the loop bench's main run does not start in lock: both pilot samples read the TDC at full scale, the
       run starts at -0.0147 UI and OTW moves before the step; the model's K_DCO is not the deck's (765.8 / 741.7 kHz
       against 706 / 784 kHz at tt / fast).
     - A saturated pilot sample moves the placement by half the TDC window; model_agreement uses the deck's own code
       step.
     - Built (commit f9cea38): a full-scale pilot sample bounds the TDC's middle half the window from it and moves
       the prior onto the bound where it lies beyond it (tdc_middle); the bench exits non-zero after its figures when
       the main run's first sample reads full scale; K_DCO for the model and the Sigma-Delta's phase is the deck's
       own (kdco_deck_khz). On CI 081c736's fast run the bound (930 ps) would not move the prior (296 ps), and the
       -0.0147 UI start was the first sample's d - rem read at n = 4, a TDC quantum (doc/notes/loop-sigma-delta-phase.md).
       In the clean-clone CI of commit bbf49ec model_agreement read 3.91 % and correction_sign 0 of 9 at fast, met,
       but both pilot samples read the TDC at full scale at slow (n = 0) and at fast (n = 8), so the pilot placed
       the main run from no in-window sample there; the main runs started at n = 5 / 6 / 4 at tt / slow / fast
       (runs/ci-bbf49ec.txt). Not built: a pilot that gives an in-window sample at every corner (signoff/pending:
       loop_pilot_saturation).
   * - V45
     - moderate
     - Nothing in the loop run shows the bias or a drift: VBN and VBP are not saved, the pilot's drift figure is
       noise, and +11 ppm a cycle of drift would make an opened loop read 10 to 25 % on the built schedule.
     - VBN and VBP saved; the per-code frequency trend printed, grouped by the previous code; a row of the project's
       own at 3 ppm a cycle.
     - Built (commit f9cea38): VBN and VBP saved in every loop deck (vbn_v, vbp_v, their drift a cycle); the trend
       printed by group of code and previous code; the project's row loop_code_trend (at most 3 ppm a cycle at every
       corner) in signoff/pll.toml. In the clean-clone CI of commit bbf49ec loop_code_trend read 1.77 / 0.26 / 2.76
       ppm a cycle at tt / slow / fast, met, and VBN drifted 0.33 / 1.87 / 0.38 uV a cycle (runs/ci-bbf49ec.txt, the
       DTC extracted, the other blocks schematic).
   * - V46
     - serious
     - The bias release's inject and vbn rows carry samples and name no corners, so signoff runs them at tt only
       (16 values each, CI 081c736); ff at 125 C, the leakiest case, is never judged.
     - The two rows judged at every corner, at both temperature and supply ends.
     - Built: twin rows bias_release_inject_corners and bias_release_vbn_corners in signoff/pll.toml, at every corner
       and both temperature and supply ends, without samples. ``signoff sim signoff/pll.toml bias_release`` (design
       run build/M-biasrel, runs/bias-release-corners.txt, schematic): inject at most 7.52e-7 of the core current
       (fast, 125 C, 1.89 V), VBN within 0.00023 % (tt, 125 C, 1.89 V), 12 values each; met. The clean-clone CI of
       commit bbf49ec read the same (runs/ci-bbf49ec.txt).
   * - V47
     - moderate
     - The documents mix runs: README's section 4.9 gave the schematic range and INL of CI 453cb9d under the name of
       CI 081c736; the jitter table by source is an offline model rerun on an older tree; "77 checks in 17 cases" was
       in no record; the lock transient comes from a run that stopped on an error, read by a script not committed;
       the DTC rows read met on the schematic; pending lacked V25, V27, V29, V30; there was no ``make help``.
     - Every figure from the run it names; the DTC rows "schematic only" until the benches take the drawn cell;
       every unbuilt finding in pending; a ``make help`` with each target's need and time.
     - Built in two passes. The first (commit 40eee01): README checked figure by figure against the runs it names
       (section 4.9 from CI 081c736, the jitter table and the lock transient labelled as what they are, the 77
       checks sourced as tests/logic/cases.py's plan, the DTC rows schematic only); ``make help`` with times from
       runs/; ``make test`` on the netlists and the d_cosim model only; every unbuilt finding in pending (commit
       56dae88). The second, with the drawn DTC in every bench: README's sections 3, 4.7, 4.9, 5.1 and 5.2 for the
       cell as it now is and the new analysis, the "schematic only" marker gone, the DTC rows kind extracted, each
       figure naming its design run, and the figures of this change's clean-clone CI, of commit bbf49ec
       (runs/ci-bbf49ec.txt), in every place its run gave one, the model's at fast from design run
       build/M-model-fast. Not built: the datasheet generator (signoff/pending: jitter_budget_datasheet).

Review of the modes' plan and the hop rule (V48, M1 to M5)
----------------------------------------------------------

Section 9 of the plan (spread spectrum and glitch-free retuning) was given with the requirements and the whole plan
to one reviewer, who worked its cases through the discrete loop of section 3 (latency 3) by arithmetic, with no
simulator. The plan carries the fixes. None of these is built yet; the last column names the part that will cover
each. V48 is a fault of the hop rule that the drift rows already use.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it, and its state
   * - V48
     - serious
     - A hop's OTW jump uses the present K^_DCO, so a 10 % error leaves 10 % of the band's step (4.5 MHz at 900 MHz);
       after the fixed 64 cycles of the ACQUIRE form the phase error is still 1.86 UI, and TRACK slips 103 cycles.
     - The ACQUIRE form held after a hop until \|phi\| < 3 TDC steps for 64 cycles, the integer rule widened to +-4
       meanwhile.
     - Built, with the integer rule at +-6 in the hold, not +-4: on S1's band records the held phase peaks at 5.1
       UI, and +-4 / +-5 / +-6 read 10 / 5 / 2 drift events in the model (runs/drift-hop-hold.txt,
       doc/notes/hop-acquire-hold.md). The drift bench at tt: 2 events (0 net slips, 2 LOCKED falls, both at the
       DCO's cold top), from 52 (design run build/M2-drift-tt; drift_hold stays pending). The logic bench's hop
       cases with K_DCO 13 % off the records: 0 cycles without LOCKED.
   * - M1
     - blocker
     - A glide at 0.25 %/us with the injection 10 % off stands at 293 ps against the +-76 ps window at fast: TRACK
       saturates, slips and LOCKED falls; at 2 % still 59 ps.
     - The injection step trimmed by sign LMS while FCW moves, frozen while a hop settles, to eps <= 2 %; the slew's
       step 10 fraction LSB a cycle.
     - Not built yet. The part: glitch-free retuning (the slew and its two-point injection in the logic), judged by
       the model's glide rows (signoff/pending: glide_injection_trim).
   * - M2
     - serious
     - The spread-spectrum error used the -3 dB bandwidth as omega_c; at g = 0.70 it is 0.435 MHz, so 10 %
       injection error stands at 37.7 ps, over the 38 ps half-window at fast with section 6's 27 ps of 3 sigma.
     - The same trim to eps <= 2 % (7.4 ps); the section's numbers corrected.
     - Not built yet. The part: spread spectrum (the triangle and its injection), judged by the model's
       spread-spectrum phase-error row (signoff/pending: ssc_injection_trim).
   * - M3
     - serious
     - Every glide hop slipped under the fixed 64-cycle ACQUIRE form, as V48.
     - The hold rule of V48, with the slew paused until it ends.
     - Not built yet. The part: glitch-free retuning with V48's hop rule, judged by the model's glide rows
       (signoff/pending: glide_hop_hold).
   * - M4
     - serious
     - A hop measured K_DCO from the settled change of OTW, which holds the injection: at 0.25 %/us K_DCO reads 26
       to 34 % high, the loop gain 0.52 to 0.56 and the bandwidth 0.44 to 0.47 MHz.
     - K_DCO from the hop's jump and the change of the PI output alone, never the injection's accumulator.
     - Not built yet. The part: the hop's G_b measurement in rtl/sequencer.sv and the model's M20 with the modes,
       judged by the bandwidth rows after a glide (model; signoff/pending: hop_kdco_injection).
   * - M5
     - moderate
     - At FCW_0 = 9.0 a down-spread asks for 8.955; clamped at 9.0 the loop alone follows the ramp: 381 ps, a slip.
       Minor numbers of section 9 were off (the delta grid, the glide time, the band count, K^ staleness, the
       injection's bits).
     - The register clamp on FCW_0 alone, the triangle below it; delta up to 20/4096; the numbers corrected; the
       divider back to back while FCW moves.
     - Not built yet. The part: spread spectrum's registers and clamp, judged by the spread-spectrum rows at FCW 9.0
       (model; signoff/pending: ssc_fcw_clamp).
