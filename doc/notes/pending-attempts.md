# Pending rows: each row's limit, its best figure and the attempts on record

*Read from the project's records only (signoff/pending, doc/notes/, runs/, the commit messages, the design review);
nothing was simulated for this note. Figures are quoted as their records give them, with the same schematic,
extracted or model label.*

The rule: a limit still missed after three recorded attempts stays pending with its best figure. An attempt here
is a design change that was run and whose figure is on record; an idea, a diagnostic split or a change named "not
done" is not one. The rows of signoff/pending that are being changed at the same time are left out (tdc_floor,
dco_noise, drift_hold, drift_gain_low, drift_gain_high, drift_bandwidth_high, dco_drift_hold, model_otw0_rounding,
model_wrap_update, spur_channels_both_sides, jitter_budget_datasheet, budget_ci_time).

## 1. Summary

The table below gives, for each of the other 24 keys, how many attempts the records show and the section below
that lists them.

| key | attempts on record | section |
|---|---|---|
| pll:spec:flow_violations | 6 (3 on the present logic) | 2.1 |
| pll:spec:setup_slack | 4 | 2.2 |
| budget_flow_cpu | 9 | 2.3 |
| budget_tdc_step_tt | 4 | 2.4 |
| budget_logic_cells | 4 | 2.5 |
| dco_bandstep_settle | 4 | 2.6 |
| budget_cpu_dco | 4 | 2.7 |
| dco_vsn_slow | 2 | 3.1 |
| dco_step_convergence | 2 | 3.2 |
| dco_dac_drain_settle | 2 (both before design review V27) | 3.3 |
| pll:spec:settle_end_phase | 1 | 3.4 |
| loop_pilot_saturation | 1 | 3.5 |
| budget_dco_dac | none | 4.1 |
| budget_dtc_step_tt | none | 4.2 |
| budget_dtc_power | none | 4.3 |
| budget_bias_power | none | 4.4 |
| model_dtc_transfer | none | 4.6 |
| dco_s1_cold_top | none | 4.7 |
| dco_vbn_memory | none | 4.8 |
| glide_injection_trim | none (part not built) | 4.9 |
| ssc_injection_trim | none (part not built) | 4.9 |
| glide_hop_hold | none (part not built) | 4.9 |
| hop_kdco_injection | none (part not built) | 4.9 |
| ssc_fcw_clamp | none (part not built) | 4.9 |

So 7 rows hold three or more recorded attempts, 5 hold one or two, and 13 hold none.

## 2. Three or more attempts

### 2.1 pll:spec:flow_violations
- Limit: 0 routing, DRC and antenna violations (signoff/pll.limits.toml).
- Best: 0 on the logic before its timing rework (flow-x7, runs/flow-x7.txt, at 2,367 s of CPU); on the present
  logic 17 (design run build/flow-a5, runs/flow-a5.txt, setting not taken) and 18 in the committed form
  (build/flow-a3, runs/flow-a3.txt; the same in the clean-clone CI of commit 483d890, runs/ci-483d890.txt), extracted.
- Attempts (doc/notes/flow-bench.md):
  1. flow-x3: 10,219 after detailed routing's first pass, 7,699 in the second when stopped (runs/flow-x3.txt).
  2. flow-x5, met1 nearly closed to the global router and two access points a pin: 48 left that no pass removed,
     met3 spacing at the die's edge (runs/flow-x5.txt).
  3. flow-x7, core margin 5 um, 16 passes, the antenna repair after routing: 0 (runs/flow-x7.txt).
  4. flow-m2, x7's settings on the merged logic: no figure; stopped after 2,630 s of routing (runs/flow-m2.txt).
  5. flow-a3, one detailed routing (SKIP_ANTENNA_REPAIR_POST_DRT): 18 antenna nets (runs/flow-a3.txt).
  6. flow-a5, a 30 % ratio margin on the global router's antenna repair: 17 (runs/flow-a5.txt).

### 2.2 pll:spec:setup_slack
- Limit: worst setup slack >= 0 ns at the slow and fast Liberty corners, 5 % derate (signoff/pll.limits.toml).
- Best: -3.060 ns at ss_100C_1v60, +1.032 ns at ff_n40C_1v95 (build/flow-a3, runs/flow-a3.txt; the same in the CI
  of commit 483d890), extracted; flow-a5 read -3.029 ns with only its antenna setting changed (runs/flow-a5.txt).
- Attempts (doc/notes/flow-setup-slack.md; design review V32 measured -26.4 ns before any of them):
  1. The logic before its timing rework: -23.992 / -1.143 ns (flow-x7, runs/flow-x7.txt).
  2. The merged timing rework (one product a per-cycle path, codes from flops, serial event products): -5.646 ns
     before routing, placement parasitics; no routed figure (flow-m2, runs/flow-m2.txt).
  3. SELECT's scan in two stages, DTC_CAL's sums a cycle late, the sequencer on REF_LOST's synchroniser: -3.060 /
     +1.032 ns (flow-a3, runs/flow-a3.txt).
  4. Yosys's Booth multipliers and adder trees: -4.837 ns after global routing against -3.938 ns, stopped
     (flow-a4, runs/flow-a4.txt).

### 2.3 budget_flow_cpu
- Limit: 20 CPU-minutes (1,200 s) on one thread (design review V34; the plan's section 7).
- Best: 1,446 s (build/flow-a5, runs/flow-a5.txt, setting not taken); the committed form 1,469 s (build/flow-a3,
  runs/flow-a3.txt) and 1,507 s in the CI of commit 483d890 (runs/ci-483d890.txt).
- Attempts (doc/notes/flow-bench.md):
  1. flow-x1: stopped after about 7.5 CPU-minutes of repair after the tree (runs/flow-x1.txt); fix: repair limits.
  2. flow-x2: over 20 CPU-minutes before routing ended, pin access paid twice (runs/flow-x2.txt).
  3. flow-x3: stopped at about 25 CPU-minutes in routing's second pass (runs/flow-x3.txt).
  4. flow-x5: stopped at about 35 CPU-minutes in the eighth pass (runs/flow-x5.txt).
  5. flow-x6, no adder mapping: 462 s before routing against 309 s, stopped (runs/flow-x6.txt).
  6. flow-x7, core margin 5 um and 16 passes: 2,367 s, complete (runs/flow-x7.txt).
  7. flow-m2 on the merged logic: 3,215 s, not complete (runs/flow-m2.txt).
  8. flow-a3, one detailed routing: 1,469 s (runs/flow-a3.txt).
  9. flow-a5, grt's antenna ratio margin: 1,446 s (runs/flow-a5.txt).

### 2.4 budget_tdc_step_tt
- Limit: a step of about 26 ps at tt (the plan's section 5, tdc_stage row), within 0.1 mW with snap.
- Best: 27.3 ps (drivers 5/2.5 um without the cross pair, a scratch line bench at tt); 27.4 ps in tdc_tb at 4/2 um,
  over the power (0.101 mW with snap); the cell as built reads 29.1 ps (tdc_tb, schematic). The record is
  doc/notes/tdc-stage-step.md; no runs/ file holds these runs.
- Attempts:
  1. Drivers 1.3/0.65 um with a cross pair in every stage: 58.5 ps (73 ps with the pair at L = 0.5 um).
  2. Wider drivers with the pair: 2.6/1.3 um 40 ps, 4/2 um 32.5 ps, 6/3 um 29.7 ps.
  3. No cross pair: 4/2 um 27.9 ps, 5/2.5 um 27.3 ps, 3/1.5 um 29.0 ps.
  4. tdc_tb at 4/2 um: 27.4 ps at 0.066 mW (0.101 mW with snap), so 3/1.5 um (29.1 ps, 0.094 mW) was kept.

### 2.5 budget_logic_cells
- Limit: about 4,000 cells for the whole logic (the earlier plan's estimate that signoff/pending and
  doc/notes/rtl-cell-count.md quote; the present plan's section 5 and design review V34 set measures, not a number).
- Best: 14,565 cells, 141,509 um^2 (commit 3f05231, before the one-product datapath; runs/cells-by-module.txt);
  the present logic 18,359 cells, 170,911 um^2 (build/Mcells, the same file). Yosys and ABC on tt, not the flow.
- Attempts (doc/notes/rtl-cell-count.md, doc/notes/rtl-serial-products.md):
  1. The first cut's five modules with narrower products (PHRF 12 bits, K^ UQ8.6, phi +-8 UI): 6,419 -> 5,212.
  2. lock_det's threshold 3*rho^*inv_k as a serial shift-add: 925 -> 425 cells (the whole logic then 20,345).
  3. The size change of V34 (event products serial, records without reset, one dtc_cal adder): 20,301 -> 14,565
     (runs/cells-by-module.txt).
  4. The band records as N_lo and an 11-bit span: band_search 2,806 against 2,887 cells, not taken (build/S-span).

### 2.6 dco_bandstep_settle
- Limit: a band change settled to 20 ppm within 50 ns (design review V16).
- Best: 154 / 175 / 804 ppm from 50 ns at fast / slow / tt, settled in 130 to 150 ns (dco bench on the rebuilt
  cells, runs/dco-bias-rebuild.txt; the CI of commit 78420f2 the same), schematic.
- Attempts (attempts 1 and 2 on the first-cut cells, whose band change read -2,176 ppm in 50 ns at fast, V16):
  1. A tie PMOS on every bank plate with the start-up sense at 4/1: fast -66 ppm at 0 to 50 ns, -337 at 300 ns; slow
     +2,996 ppm (runs/dco-history.txt, doc/notes/dco-code-history.md); the tie was withdrawn (it opened a gap in the
     band records at slow).
  2. Bias filters at 120 kOhm and 20 pF (trial h3, not committed): slow +847 ppm at 0 to 50 ns against +2,996 (the
     same files).
  3. The rebuilt DCO, plates tied through 50 kOhm to a divider (V16's fix): 166 / 105 / 270 ppm at tt / slow / fast
     with a private bias copy, 518 ppm at tt with the rebuilt bias, 804 / 175 / 154 ppm as landed
     (doc/notes/dco-bandstep-vbn.md, runs/dco-bias-rebuild.txt).
  4. 40 pF more on VBN (split deck at tt): 163 ppm against 233 (doc/notes/dco-bandstep-vbn.md).

### 2.7 budget_cpu_dco
- Limit: the dco bench within 300 s of CPU a corner (the plan's section 7).
- Best at fast: 908 s; tt 213 s and slow 222 s meet it (runs/dco-cpu-fast.txt, runs/dco-bias-rebuild.txt).
- Attempts:
  1. First cut: the ramp run to 6.8 us and 9-period sweep windows: fast 248 s -> 142 s, 193 s on a loaded machine
     (doc/notes/dco-bench-cpu.md).
  2. Rebuilt cells (290 / 321 s at slow / tt): two-period sweeps, the band step at 1/50 of a period, the ramp run at
     reltol 1e-2 under a 2 ns ceiling: 288 s at tt with a 20 us ramp (doc/notes/dco-bench-cpu-v14.md).
  3. The ramp run stops once the bias is up (VBP < 0.6 V, commit 5cb7156): 213 / 222 / 908 s
     (doc/notes/dco-ramp-start-vbp.md, runs/dco-cpu-fast.txt).
  4. The ramp run's solver at fast (KLU, reltol 1e-3, trtol 1, ceilings 0.1 to 1 ns): none under 310,000 Newton
     iterations; those that help fast cost 2 to 4 times more at tt and slow; none taken (runs/dco-cpu-fast.txt,
     doc/notes/dco-bench-cpu-fast-ramp.md).

## 3. One or two attempts

### 3.1 dco_vsn_slow
- Limit: every DAC unit saturated, VDsat <= 0.1 V and VSN >= 0.3 V at slow (design review V15).
- Best: VSN 0.277 V in band 0 at slow, VDsat 0.094 V (dco bench, runs/dco-bias-rebuild.txt; the CI of commit
  78420f2 the same), schematic.
- Attempts (doc/notes/dco-vsn-low-first-cut.md). Two are recorded:
  1. Ring widths and current four times the first cut's: VSN 0.21 to 0.28 V at slow (quick runs, build/d/q1_*).
  2. Widths six times the first cut's at the same 2.8 mA: 0.30 to 0.39 V in the quick band 0 / 31 runs
     (build/d/q2_*), 0.277 V at band 0 in the dco bench.
- Met since the DCO's range fix (doc/notes/dco-range-crossings.md): the least VSN at slow is 0.322 V and a DAC
  unit's VDsat 0.096 V (make dco-crossings, runs/dco-crossings.txt, schematic), so the row is out of signoff/pending.

### 3.2 dco_step_convergence
- Limit: halving the time step moves the DCO by under 20 ppm at every corner (design review V24).
- Best: +30.3 ppm at slow; -383.8 ppm at tt and +121.4 ppm at fast (10 ps against 20 ps; dco_convergence bench,
  runs/dco-convergence.txt), schematic.
- Attempts (doc/notes/dco-convergence-trap.md). Two are recorded; signoff/pending counts the first alone:
  1. The method built (trap, KLU, default tolerances, a 20 ps ceiling): the figures above.
  2. reltol 1e-4 at tt (1 us runs only): +697 ppm, worse (runs/dco-convergence-diagnostics.txt).
- VBN and VBP held at fast (+247 ppm) was a diagnostic split, not a design change.

### 3.3 dco_dac_drain_settle
- Limit: the DAC's dump node within 1 mV of VSN at every code, a fine-code step settled to 20 ppm within 10 ns
  (design review V27).
- Best: the dump node 12 mV below VSN at fast, drains settling over 40 to 70 ns (design review V27's runs,
  schematic).
- Attempts. Two are recorded, both on the DAC's settling before V27 set these numbers:
  1. First cut: idle units steered to VDD and an 8x reference: settled by 100 ns in place of about 200 ns
     (doc/notes/dco-dac-vbd-settling.md, commit f8ee5ae).
  2. The rebuilt DAC, units steered to a dump node held at VSN's level (commit 698c88b): V27's 12 mV and 40 to 70 ns.
- The benches' start at each unit's own level (loopbench.dac_levels) is a bench change, not the cell's fix.

### 3.4 pll:spec:settle_end_phase
- Limit: the largest |phase| over the settling run's last 8 cycles <= 1 TDC step (signoff/pll.toml).
- Best: 2.21 steps at slow (the CI of commit 483d890, runs/ci-483d890.txt); 2.94 / 3.31 at tt / fast there, 2.68 at
  tt in the CI of commit 8896df8 (runs/ci-8896df8.txt); the behavioural oscillator and counter, the DTC extracted.
- Attempts. One is recorded:
  1. The start's phase error on the standing error's side (design review V43, commit f9cea38): 2.37 steps at slow
     (runs/settle-v43-slow.txt).
- The logic's timing rework moved the figures since (design runs build/D-settle-tt, build/M-settle-slow and
  build/M-settle-fast) but did not aim at the row. The model gives 2.09 / 2.37 / 2.90 steps after 36 cycles
  (doc/notes/loop-sigma-delta-phase.md); the integrator preload and the gear it names are not built.

### 3.5 loop_pilot_saturation
- Limit: the main run starts only from an in-window sample, a full-scale pilot sample moving the placement (design
  review V44; the plan's section 7).
- Best: both pilot samples still read full scale at slow (n = 0) and fast (n = 8), and no corner places from a pilot
  sample (tdc_middle_from_pilot = 0 in the CI of commit 483d890); the main runs start in the window at n = 5 / 6 / 4,
  at slow at +0.0566 UI (runs/ci-483d890.txt).
- Attempts. One is recorded:
  1. A full-scale sample bounds the TDC middle half the window from it, and the bench fails on a full-scale first
     sample (tdc_middle, commit f9cea38; doc/notes/loop-sigma-delta-phase.md, the CIs of commits bbf49ec and 8896df8).

## 4. No attempt on record

### 4.1 budget_dco_dac
- Limit: a fine LSB of 584 kHz near 900 MHz, 3.7 ps of DCO quantization (the plan's section 6).
- Best: 719 kHz at tt, 4.57 ps at tt (2.08 / 3.86 ps at slow / fast), model on the rebuilt cells
  (runs/dco-bias-rebuild.txt; the CI of commit 78420f2 the same).
- No attempt at the LSB is recorded. The DAC's share was raised twice for the band overlap (12 % to 23 % of the
  starving current on the first cut, doc/notes/dco-fine-range-slow.md; 34 % of the array on the rebuilt cells), each
  time widening the LSB. The plan's fallback, the Sigma-Delta clocked at CKV/8, is not built.

### 4.2 budget_dtc_step_tt
- Limit: a DTC step of 17 ps at tt (the plan's section 5).
- Best: 19.29 ps on the first cut (doc/notes/dtc-bench-cpu.md, schematic); the redesign reads 19.735 ps (run r3-tt,
  runs/dtc-redesign.txt, schematic) and the drawn cell 19.71 ps in the loop bench's DTC calibration (the CI of commit
  483d890, extracted).
- No attempt is recorded: the fix in doc/notes/dtc-step-tt.md (MN2/MP2 of dtc_line about 15 % wider) was not run;
  the redesign and the drawing changed the cell for mismatch and layout, not for the step.

### 4.3 budget_dtc_power
- Limit: 0.3 mW (the plan's section 5).
- Best: 0.287 / 0.264 / 0.309 mW at tt / slow / fast on the first cut (doc/notes/dtc-power-redesign.md); the
  redesign 0.435 / 0.414 / 0.465 mW (runs/dtc-redesign.txt, schematic). The drawn cell reads more at slow: 0.566 mW as
  first drawn (runs/dtc-layout.txt) and 0.615 mW with the spine inverters at inv_4 (design run build/E-pll-dtc-slow,
  runs/dtc-spine-drivers.txt), extracted.
- No attempt at the power is recorded: the smaller line and own-inverter sizes (0.30 to 0.34 mW) are an estimate,
  not a run.

### 4.4 budget_bias_power
- Limit: 0.1 mW (the plan's section 5, bias row).
- Best: 0.130 / 0.130 / 0.136 mW at tt / slow / fast (bias_tb, build/bias-final/tb; doc/notes/bias-filter-bypass.md),
  schematic.
- No attempt is recorded: 0.35 uA a starving unit (about 0.10 mW) is an estimate, and it moves the DCO's array.

### 4.5 count_strobe_margin
- No longer pending: the counter steps on the CKV fall, the edge that starts STB, and the project's rows
  count_capture and count_margin (at least 100 ps) hold it on the transistor DCO at every corner and at ss -40 C and
  ff 125 C (doc/notes/count-capture-strobe.md, runs/count-path.txt).

### 4.6 model_dtc_transfer
- Limit: no row of the limits or of the plan; found by the block measurement, within the model bench's 900 s (the
  plan's section 7) and the block measurement's 8 CPU-minutes at slow.
- Best: under 4 ps from the measured codes on the nominal schematic; up to 19.1 ps under the coarse-tap fault
  (design run build/blocks/fchk-slow; doc/notes/blocks-measurements.md, items 5 and 11).
- No attempt is recorded: code 4j at every coarse tap (about 240 s more at slow) is not built.

### 4.7 dco_s1_cold_top
- Limit: 900 MHz covered at S1's cold extreme, -40 C and 1.89 V (design review S1).
- Best: 236 to 835 MHz there on the rebuilt cells (build/d/s1_cold; doc/notes/dco-s1-fine-gain.md), schematic. The
  first cut reached 952 MHz in band 6 at the same extreme (S1).
- No attempt is recorded: the band plan and current named in the note are not done.
- Met since the DCO's range fix (doc/notes/dco-range-crossings.md): 232.0 to 1,204.1 MHz at -40 C, 1.89 V, tt
  (make dco-crossings, runs/dco-crossings.txt, schematic), so the row is out of signoff/pending.

### 4.8 dco_vbn_memory
- Limit: a fine-code step's kick on VBN moves f by under 0.5 % of the step, over at least 200 ns (design review V25).
- Best: +22 uV, +91 ppm, 3.5 % of a 3-LSB step at fast (the review's runs, schematic).
- No attempt at V25's fix (a cascode or a follower at the DCO) is recorded. Attempts 2 and 4 of section 2.6 change
  the same path for the band step.

### 4.9 The modes' rows: glide_injection_trim, ssc_injection_trim, glide_hop_hold, hop_kdco_injection, ssc_fcw_clamp
- Limits: design review M1 to M5 (the plan's section 9): the injection trimmed to eps <= 2 % (M1, M2), the slew
  paused until a hop's hold ends (M3), K_DCO from the hop's jump and the PI output alone (M4), the clamp on FCW_0
  (M5).
- Figures: the review's arithmetic only (293 ps at 10 % injection error against the +-76 ps window, M1; 37.7 ps, M2;
  K_DCO 26 to 34 % high, M4; 381 ps at FCW 9.0, M5).
- Not built: the spread-spectrum and glide modes themselves, so no attempt was made. V48's hold rule is built for
  the band hop only (doc/notes/hop-acquire-hold.md).

## 5. The rows changed with the model's, the DCO noise's and the drift's work

These rows were left out above while their figures moved; their attempts are listed here with the figures that now
stand.

### 5.1 dco_noise
- Limit: L(1 MHz) <= -99 dBc/Hz at 900 MHz with a flicker corner <= 100 kHz at every corner (the plan's DCO row,
  design review V14).
- Best: -97.47 / -99.05 / -96.03 dBc/Hz at tt / slow / fast, the DCO's four noise paths summed, each path from its
  own .noise and each shared device counted once (design runs build/B-model-tt, -slow, -fast, runs/dco-noise-paths.txt,
  schematic blocks with the drawn DTC extracted); the flicker corner is above 1 MHz at every corner.
- Attempts:
  1. The first cut's ring: -93.2 / -96.1 / -94.0 dBc/Hz, a flicker corner near 295 kHz (design review V14).
  2. The rebuilt bias and DCO (the ring's current and widths about four times, a degenerated starving array):
     -100.05 / -102.19 / -98.90 dBc/Hz with one ring figure, N1's current times 3 (runs/model-rebuilt-isf.txt,
     doc/notes/dco-ring-flicker-v14.md); the same cells read -97.47 / -99.05 / -96.03 with the noise split by path,
     a measurement change, not a design attempt (doc/notes/dco-noise-paths.md).
- Two design attempts are recorded. The fine DAC's reference chain at >= 400 um^2 with gm*Rs >= 1 (design review V26)
  and quieter ring inverters are not built.

### 5.2 pll:spec:drift_hold
- Limit: 0 slips or LOCKED falls over the S1 ramps both ways (the project's own row, drift bench at tt).
- Best: 2 events, both from the DCO's cold top (band 0 below 899.5 MHz at -40 C and 1.89 V), none from the hops
  (the clean-clone CI of commit 483d890, runs/ci-483d890.txt; design run build/E-drift-tt), model on schematic band
  records.
- Attempts:
  1. The hop's ACQUIRE form held until 64 readings with |phi| < 3 steps, the integer rule at +-6 (design review V48):
     52 -> 2 events (runs/drift-hop-hold.txt, doc/notes/hop-acquire-hold.md).
  2. The integer rule at +-4, +-5 and +-8 beside it: 10, 5 and 2 events (runs/drift-hop-hold.txt).
  3. The three attempts on G_b below: 2 events in each (runs/drift-gain-attempts.txt).
- What is left needs the DCO (its cold top at 899.5 MHz with margin to fine 240, doc/notes/dco-s1-fine-gain.md);
  no attempt at the DCO is recorded.
- Met since the DCO's range fix (doc/notes/dco-range-crossings.md): the drift bench at tt reads no slip and no
  LOCKED fall, loop gain 0.775 to 1.223 and bandwidth 0.690 to 1.309 MHz as built (design run build/d35/E-drift-tt,
  model on schematic band records), so the rows are out of signoff/pending.

### 5.3 pll:spec:drift_gain_low, drift_gain_high, drift_bandwidth_high
- Limits: loop gain 0.70 to 1.36 and bandwidth 0.5 to 2.0 MHz over the S1 ramps (the project's own rows).
- Best as built: gain 0.616 to 1.909, bandwidth 0.526 to 2.732 MHz (CI of commit 483d890); best in an attempt: 0.899
  to 1.205 and 0.833 to 1.279 MHz, met, on a copy of the model only (attempt 3).
- Attempts, each on the CI's band records through the model's ramp on a patched copy (runs/drift-gain-attempts.txt,
  patches in runs/drift-attempts/, doc/notes/drift-gain-attempts.md):
  1. V8's planned scaling of G_b between hops: 0.616 to 1.909, 0.526 to 2.732 MHz (no change: it follows the band's
     frequency, not the fine gain).
  2. The hop's jump from the G_b in use, carried over the hold: 0.840 to 1.720, 0.762 to 2.331 MHz.
  3. A two-point pilot with a sign-LMS trim of G_b: 0.899 to 1.205, 0.833 to 1.279 MHz (design run build/E-drift-tt
     on a copy with its patch); about 2.2 ps rms of added jitter, an estimate.
- Three attempts are recorded. None is built in the RTL: attempt 3 needs the pilot in the phase path, the trim, an
  incremental integral path and the model's time-domain lanes carrying the pilot.
- Met since the DCO's range fix (doc/notes/dco-range-crossings.md): the drift bench at tt reads no slip and no
  LOCKED fall, loop gain 0.775 to 1.223 and bandwidth 0.690 to 1.309 MHz as built (design run build/d35/E-drift-tt,
  model on schematic band records), so the rows are out of signoff/pending.

### 5.4 budget_ci_time
- Limit: the specification's 30 minutes for CI on 8 cores (the plan's budget is 80 minutes and 36,000 s of CPU).
- Best: 3,586 s (59.8 min) in the clean-clone CI of commit 6fc6edc (runs/ci-6fc6edc.txt).
- Attempts: nine are in doc/notes/ci-time.md (the one-pilot loop bench, pytest on the cores, the benches' order and
  one ngspice a bench); since then the CIs of commits 483d890, e5e3437 and 6fc6edc read 4,423, 4,183 and 3,586 s on
  the same benches, a spread of this machine's speed, not of the design.
- Since the count path bench and the DCO's range fix: 6,200 s, 4,710 s and 4,822 s in the clean-clone CIs of commits
  c39b853, 3893ce8 and 7c845f3 (runs/ci-c39b853.txt, runs/ci-3893ce8.txt, runs/ci-7c845f3.txt), whose figures agree
  to the digit: the same spread again.

### 5.5 pll:spec:settle_windows
- Limit: the settling run's last two 8-cycle windows agree within 20 ppm (the project's own row, settle bench).
- Best since the DCO's range fix: 26.34 ppm at tt; 2.73 ppm at slow and 17.01 ppm at fast, met (design runs
  build/d35/E-settle-*, behavioural oscillator and counter fitted at the corner, the rest as transistors). Before the
  fix: 16.24 / 4.66 / 6.61 ppm (the clean-clone CI of commit c93e260).
- Attempts (doc/notes/dco-range-crossings.md). Two are recorded:
  1. The fix without the bank divider's change: 26.58 ppm at tt, 41.06 ppm at slow (build/d35/D-settle-*).
  2. The fix: 26.34 ppm at tt.
- The ripple's cause at tt is not found; a smaller fine DAC share is not tried.
