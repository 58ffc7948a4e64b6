# maaedgepredictclock

Fractional-N all-digital PLL for SKY130 at 1.8 V: datasheet of the IP as built so far.

## 1. Overview

maaedgepredictclock is the general clock generator of a system on chip: one clock from 450 to 900 MHz in 763 Hz
steps (50 MHz / 2^16) from a 50 MHz reference, into a 0.5 pF clock tree, at 1.8 V ±5 % from −40 to 125 °C. It has
no divider. A counter of oscillator edges gives the integer phase, and **edge prediction** gives the fraction: a
digital-to-time converter (DTC) delays the reference by (1 − PHRF)·K̂ steps so that it lands beside the predicted
oscillator edge, and a clock-gated 8-stage TDC wakes for a short window to measure only the residue. Sign LMS (a
later part) trims K̂ in the background. The technique follows "Edge-prediction DTC and Clock-gating TDC Design for
Ultra Low Power All Digital PLL": section 2-2 (the phase-prediction DTC-assisted snapshot TDC), section 3-4 (the
LMS estimate of the DTC gain) and section 4-3 (clock gating of the TDC).

Leaf cells are xschem schematics (`xschem/`), the levels above them hand-written SPICE (`spice/`), the logic
synthesisable SystemVerilog (`rtl/`), benches plain ngspice decks (`benches/`), and the measurements and the
closed-loop benches Python (`maaedgepredictclock/`). Every figure below is a schematic figure (xschem netlists with
estimated wire loads): no block is drawn yet, and the phase-domain model is a later part.

## 2. Block diagram

```
 REFIN ─▶ ref_buf ─FREF_P─▶ DTC (64-tap line, tap select, 4-slice fine segment, code latch) ─FREF_DLY─▶ snap ─CKG─▶ TDC (8 diff stages, SAFF)
            │                  ▲ code[7:0]                                                   │  └─START──┘   │ tdc_q[7:0]
            └─CLK_REF ──▶ logic│                                                             │               │
 bias ─RC─VBN/VBP─▶ DCO (3-stage starved ring, 5-bit MIM bands, 8-bit current DAC) ─CKV─┬─▶ snap ─STB┘       │
                     ▲ band[4:0] fine[7:0]                                             ├─▶ cnt_tspc (7 b) ─▶ retime ─cnt[6:0], REF_LOST
                     │                                                                  └─▶ out_buf (EN) ─▶ CLKOUT (0.5 pF)
                     └── logic (CLK_REF): phase accumulator + prediction + dither · TDC decode · phase detector
                         (ACQUIRE / TRACK) · PI filter + ΣΔ · test register   [sequencer, band search, DTC calibration,
                         sign LMS, lock detector, APB registers: not built yet]
```

## 3. Results

The table below gives every row of the specification that has a figure, with the run that made it and its kind.
What is not met or not built yet is listed, with its best figure, in `signoff/pending`, which CI prints.

| row (limit) | figure at tt / slow / fast | run that made it | kind |
|---|---|---|---|
| 450 to 900 MHz covered, quarter-band overlap (dco_low ≤ 450, dco_high ≥ 900 MHz, band_overlap ≥ 0.25) | f_low 278.4 / 249.9 / 405.5 MHz, f_high 1097.0 / 1029.6 / 1425.1 MHz, overlap 0.589 / 0.327 / 0.748 band | `dco` bench, design runs of commit 8c75735 at each corner (`signoff sim … dco --corner C --samples 0`) | schematic |
| DTC range (≥ 2222 ps) | 4973.1 / 6216.6 / 3997.3 ps (R11's 3.0 ns at fast met) | `dtc` bench, runs r3-tt, r4-slow8, r3-fast of runs/dtc-redesign.txt | schematic |
| DTC step at slow (≤ 40 ps) | 24.68 ps at slow (19.74 at tt, 15.86 at fast) | `dtc` bench, the same runs | schematic |
| DTC INL at slow, 8 seeds (≤ 15 ps) | 5.94 to 11.57 ps over the 8 fixed-seed samples (8.07, 7.38, 9.95, 11.57, 7.77, 10.45, 5.94, 8.62) | `dtc` bench at slow with `--samples 8`, run r4-slow8 of runs/dtc-redesign.txt | schematic |
| lock at tt (≤ 100 ppm) | **60.4 ppm** at tt (least-squares frequency of CLKOUT over rises 2 to 11, nine cycles after ACQUIRE); phase error 0.0085 UI rms; pilot: 744.7 ppm then −158.6 ppm, preset expected −9.0 ppm | `loop` bench at tt, runs/loop-pilot-runs.txt part 4 (commit ea3d124) | schematic |
| lock at every corner (≤ 100 ppm) | 60.4 / not met 433.7 / not met 1,421.2 ppm | `loop` bench, runs/loop-pilot-runs.txt part 4 | schematic |
| counted edges (0 errors) | 0 of 21 strobes at tt and at slow; 0 of 21 at fast | `loop` bench, the same runs | schematic |
| correction sign (0 wrong cycles) | 0 of 6 at tt; not met at slow, 2 of 6; not met at fast, 6 of 6 (the TDC saturated) (±0.05 UI steps) | `loop` bench, the same runs | schematic |
| power at tt, 900 MHz (≤ 22 mW) | 4.86 mW at tt (4.51 mW at slow) | `loop` bench at tt (analog supply, CLKOUT into 0.6 pF), the same run | schematic |
| settling run (≤ 100 ppm) | not met: 183.4 / 1,694.6 / 335.3 ppm (36 cycles from 0.2 UI end unsettled; 14 count errors at slow) | `settle` bench, runs/settle-first.txt (commit 8c75735) | schematic, behavioural oscillator and counter |
| bandwidth, peaking, jitter, spur, LMS, TDC floor, model agreement | not yet: the phase-domain model is a later part | - | model |
| logic bench, reset, flow | not yet | - | - |

Random jitter and phase noise are not estimated yet, and no figure here comes from a noiseless run as jitter.

![DCO tuning curves at tt](doc/img/dco_tuning_tt.png)

![Lock transient at tt](doc/img/lock_transient.png)

The lock transient is the loop bench's run without steps at tt (runs/loop-pilot-runs.txt part 4, schematic): the
phase error stays within ±0.014 UI; the frequency error of each reference cycle moves by the ΣΔ's fine steps, and
over the nine-cycle window it is 60.4 ppm.

## 4. The loop's equations and timing

### 4.1 Phase accumulator and prediction (rtl/phase_acc.sv)

In cycle k, R_R,k = k·FCW (integer part mod 128) and PHRF_k is its 16-bit fraction. The DTC code and its
residue are

    D_k   = clamp(round((1 − PHRF_k)·K̂) + c_off + d_k, 0, 255)
    rem_k = (1 − PHRF_k)·K̂ − round((1 − PHRF_k)·K̂)            (−0.5 ≤ rem_k < 0.5 steps)

The product is formed from the top 12 bits of PHRF and K̂ to 6 fraction bits (UQ8.6), a 13 × 14 multiplier: the
prediction is then off by less than 2^−12·K̂ + 2^−6 steps (0.07 step at K̂ = 207, about 1 ps), a deterministic
error that the TDC reads like DTC INL; D and rem come from the same product, so rem is exact for the D that was
sent. d_k is seeded pseudo-random dither: a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) advanced
four bits a cycle; mode 1 gives d = b0 − b1 in {−1, 0, +1}, mode 2 gives d = b0 + b1 − b2 − b3 in {−2 … +2}.
The accumulator runs two cycles ahead: after rise j it holds R_R of cycle j+2; stage 1 then holds D, rem, d and
R_R,I of cycle j+1 (dtc_code drives the DTC latch, which takes it in the quiet window before FREF rise j+1), and
stage 2 those of cycle j, whose TDC and count the phase detector captures at rise j+1.

### 4.2 Phase detector (rtl/phase_det.sv)

    ACQUIRE: φ_k = (R_R,I + 1 − R_V,k) + [d_k − rem_k + ρ̂·(n_k − 4)]/K̂
    TRACK:   φ_k = clip([d_k − rem_k + ρ̂·(n_k − 4)]/K̂, ±4ρ̂/K̂)

in UI (oscillator periods). R_V,k is the captured 7-bit count; the integer difference is taken mod 128 as a
signed number (−64 … 63). A later CKV edge gives a larger TDC reading n_k, or in ACQUIRE an edge index R_V one
lower, and so a more positive φ: positive φ means CKV lags. Division by K̂ is a multiplication by the register
inv_k = round(2^21/K̂). The TRACK clip is applied to the numerator in steps before the multiply. On the first
valid capture in ACQUIRE the integer difference e = R_R,I + 1 − R_V is stored, and from then on R_R,I less it
stands for R_R,I: R_R,I is loaded from R_V, so the integer error starts at 0 (design review R6). The capture
registers take cycle k at rise k+1 and φ is registered at rise k+2.

### 4.3 Loop filter, Sigma-Delta and latency (rtl/loop_filter.sv, rtl/sigma_delta.sv)

    OTW_k = OTW_0 + G_b·(α·φ_k + β·S_k),   S_k = S_(k−1) + φ_k
    {carry, acc_k} = acc_(k−1) + OTW_k[3:0],   fine_k = clamp(OTW_k[11:4] + carry, 0, 255)

OTW_0 is the integrator's preload (from the test register now, from the band's measured frequency later); G_b =
fR/K_DCO,b in fine LSB per UI of phase error per cycle. α and β are registers with reset defaults **α = 5/64 and
β = 2^−11**, the plan's gains at the built latency (design review V6). Formats: φ Q7.12 UI, limited in the filter
to ±8 UI; S Q15.12 UI, saturating; α UQ0.6; β = 2^−β_sh; u = α·φ + β·S saturated to Q3.12; G_b·u kept to Q.4;
OTW UQ8.4, clamped to 0 … 255 + 15/16. S holds while the previous OTW sat on a rail and φ pushes further into it.
The loop latency L counts the reference cycles from the sampled edge k to the first sample that a new fine code
moves, beyond the DCO's own one: capture at k+1, φ at k+2 and the fine code at k+3 make **L = 3**, measured by
tests/rtl/tb_loop_latency.sv (`latency_cycles = 3`) against `LOOP_LATENCY` in rtl/pll_pkg.sv.

### 4.4 The test register

The logic's register block (APB3) is a later part; the loop benches set these static inputs of the test register
through the d_cosim wrapper (rtl/pll_cosim.sv, whose header gives every bit).

| field | bits | use |
|---|---|---|
| test_en | in_w0[18] | reset leads straight to ACQUIRE from the register values below (design review R6) |
| test_band, test_fine, test_frac | in_w0[23:19], in_w0[31:24], in_w4[26:23] | band and OTW_0 = test_fine.test_frac (UQ8.4) |
| test_kr, test_k, test_inv_k | in_w2[19:0], in_w3[15:0], in_w3[31:16] | K̂_R (UQ12.8), K̂ (UQ8.8), round(2^21/K̂) |
| rho, c_off, g_b | in_w2[29:20], in_w1[28:21], in_w4[11:0] | ρ̂ (UQ2.8), the code offset (steps), G_b (UQ8.4) |
| test_oen | in_w2[30] | CLKOUT enabled while test_en (benches that run in lock) |
| **test_hold** | in_w2[31] | while test_en: the loop is open, OTW = OTW_0 and S = 0, the Sigma-Delta runs on OTW_0 (design review V2) |

### 4.5 One reference cycle

The timing of one reference cycle at the slow corner is given in the table below (times after the FREF rise).

| event | time | rule |
|---|---|---|
| FREF_P into the DTC | 0, high about 6 ns | a pulse, so the line is quiet early |
| FREF_DLY | t_dtc0 + D·Δ | D ≤ 255 |
| CKG and the TDC sample | ≤ FREF_DLY + t_arm + Tv | before FREF_DLY falls |
| count strobe STB | the CKV fall after CKG | every counter bit settled |
| logic captures tdc_q and cnt of cycle k | next FREF rise, 20 ns | ≥ 10 ns setup; hold ≥ 0.3 ns at fast |
| logic outputs change | CLK_REF + ≤ 2 ns | codes for cycle k+2 |
| DTC code latch open | line quiet to the next FREF_P rise | no tap switches while the select moves |

### 4.6 The DTC (spice/dtc.spice, xschem/dtc_*.sch)

FREF_P runs down a 64-tap line of buffer stages (dtc_line); each tap has its own inverter into two balanced
32:1 transmission-gate trees, re-buffered after levels 2 and 4 (dtc_mux), which pick taps j and j+1 of
code = 4j + k; four tri-state slices on one self-loaded node (dtc_fine) put k/4 of a tap between them and buffer
the result to FREF_DLY. The line is gated in four segments of 16: segment s runs when j ≥ 16s − 4, so the edges
stop in the segment past taps j+1 … j+4 and every tap up to j+4 sees the same load whatever the code. The code
latch (dtc_latch) is closed from FREF_P's rise until LAST = T15 | T31 | T47 | T64 falls (the line is quiet), then
decodes the code into tap, slice and segment selects.

    delay(code) = t_dtc0 + code·step        (codes 252 … 255 all give code 252's delay: there is no tap 64)

The dtc bench (benches/dtc.sp) drives the DTC cycle by cycle as the logic does: one transient at 50 MHz, after a
warm-up cycle; cycle n's FREF_P rise at about 1 ns + (n+1)·20 ns; the code of cycle n set 2 ns after the previous
rise through a kit buf_2 a bit; FREF_P from a 50 Ω source with 200 ps edges, high 6 ns, through a kit buf_2 and
buf_4; FREF_DLY loaded by a kit inv_2 and 10 fF; trap with trtol = 1 under a 400 ps ceiling. The plain run (every
corner) takes codes 0, 255, 0, 32, 64, …, 224, 252; a mismatch sample takes codes 0 … 44, then up to
N = ceil(1111 ps/step) + 1. Its figures:

| figure | definition |
|---|---|
| t_dtc0_ns | delay of code 0 (cycle 0) |
| range_ps | d(252) − d(0) |
| step_ps | least-squares slope of delay against code over the codes run (code 255 left out in the plain run) |
| inl_ps | max over c ≤ n of \|d(c) − d(0) − c·(d(n) − d(0))/n\|, n = ceil(1111 ps/step): one 900 MHz period |
| dnl_ps | max over c < N of \|d(c+1) − d(c) − step\| |
| rep_ps | \|d(0) after 255 − d(0)\| |
| latch_open_ns | least time from LAST falling to the next FREF_P rise, over the cycles run |
| latch_margin_ns | latch_open less the time that the latch and decoder need after LAST, on the 0 → 255 change |
| p_mw | mean power of the DTC's supply over the plain run's cycles |


## 5. Verification

### 5.1 The benches of sign-off

Every row is judged by `signoff run signoff/pll.toml` at every corner that it names. The benches and their CPU
at the slow corner (recorded in `runs/cpu-slow.txt`) are given in the table below.

| bench | made of | rows | CPU a run at slow | budget |
|---|---|---|---|---|
| loop | calibration, two pilots, two main runs side by side | lock_tt, lock_corners, count, correction_sign, power | 3,672 s (tt 4,184 s), 2,478 s wall | 60 min, 35 min wall |
| settle | calibration, a pilot, 36 cycles | settle | 2,527 s (tt 2,823 s, fast 2,989 s) | 25 min: over |
| dtc | 11 range codes a plain run; 48 codes a mismatch sample at slow | dtc_range, dtc_step, dtc_inl | 425 s plain, 577 to 856 s a sample | 5 min: over |
| dco | every band at two fine codes, a supply-ramp start | dco_low, dco_high, band_overlap | 71 s | 3 min |

The faults are reruns too: the bias start-up fault reruns the dco bench at each corner. The model, logic and flow
benches are later parts.

### 5.2 The loop bench

The loop bench (`maaedgepredictclock/loopbench.py loop`) runs the corner's whole transistor deck with the logic
co-simulated (d_cosim, Verilator), started in lock (design review V2):

1. **Calibration at the corner**, on the transistor blocks: the reference buffer and DTC at codes 0 and 192 give
   the step Δ, so K̂_R = T_R/Δ and K̂ = K̂_R/FCW; beside it, the bias and DCO at every band give the band whose fine
   range holds FCW·fR nearest its middle and K_DCO, the DCO settles for 3 µs at the code below the estimate (the
   snapshot every loop deck starts from, doc/notes/loop-dco-drift.md), and the codes around it are measured from
   the snapshot.
2. **Two open-loop pilots**: three reference cycles each of the loop's own deck with the hold bit set. The first,
   from that snapshot, measures the loop deck's frequency at the preset (the loop's deck runs the DCO 700 to
   3,000 ppm away from the DCO's own deck); the DCO is settled for 3 µs again at the code this gives, and the
   second pilot, from the new snapshot, measures CKV's frequency at the preset and its change from cycle to cycle,
   the TDC step τ from its eight stages' crossings, and where the first sample falls. The preset is then set from
   the second pilot's last whole cycle (OTW_0 to 1/16 LSB, within 20 ppm of that reading), ρ̂ = τ/Δ, and the
   reference is shifted so that the first sample's phase, net of its dither and rounding residue, sits in the
   middle of TDC code 4 (the snap bench's middle for the corner, or delta + (4 − n)·τ from a pilot sample that the
   TDC reads inside its range). The bench prints `first_pilot_error_ppm`, `pilot_error_ppm`,
   `pilot_drift_ppm_per_cycle` and `preset_error_ppm`.
3. **Two main runs side by side**, one thread each: 12 reference cycles with no step (ACQUIRE at the first rise
   after the reset, the lock window rises 2 to 11, nine cycles, read by a least-squares fit of CLKOUT's edges:
   `lock_error_ppm`, `power_mw`), and 11 cycles with a +0.05 UI reference step at rise 4 and −0.05 UI back at
   rise 7 (design review V4), whose fine word, less the run without steps, must move the right way in every
   cycle after each step (`sign_errors`). Every strobe of both runs is checked against the counted edges on the
   waveform (`count_errors`).

The settle bench (`loopbench.py settle`) runs the same deck with the oscillator and the counter behavioural,
fitted to the corner's own DCO measurement, from a 0.2 UI phase error, 36 reference cycles, its row read by a
least-squares fit over the last 16. `make loop-full CORNER=…` runs the whole transistor loop from a 0.1 UI phase
error for 60 cycles, recorded in `runs/`.

## 6. Set-up

The machine needs ngspice 45, xschem, Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3.11 with
numpy, scipy, matplotlib and pytest, and **`signoff`**, the project's sign-off tool (`signoff help`). `.ci/run`
installs what it can by name and fails if a tool is missing.

    make loop        # the main job: the closed loop at tt on transistors, started in lock; shows each simulation's
                     # start, end and CPU as it runs, prints the figures, draws doc/img/lock_transient.png
    make check       # the test command: builds everything, runs pytest, then `signoff run signoff/pll.toml` whole

`make check` is what `.ci/run` calls. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off; a last
line of SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.
`make loop` takes about 50 minutes at tt; a missed row is printed as its figure, and a bench that gives no figure
or a plot that is not drawn fails it.

Other targets: `make netlists`, `make cosim`, `make bench-NAME CORNER=tt|slow|fast` (one bench of
`signoff/pll.toml` at one corner, e.g. `bench-dco`, `bench-dtc`, `bench-settle`, `bench-bias_tb`),
`make loop-full CORNER=tt`, `make settle CORNER=tt` and `make startup-sweep` (recorded in `runs/`).

## 7. Layout of the tree

The folders are given in the table below.

| folder | what |
|---|---|
| `xschem/` | leaf cells, one block a file, with symbols |
| `spice/` | the levels above the leaf cells: `dco`, `dtc`, `tdc`, `pll_analog`; `spice/behav/` holds the behavioural oscillator and counter of the settling run |
| `rtl/` | the loop's logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks of every block, and the `make loop` script |
| `maaedgepredictclock/` | measurements, the raw-file reader, the closed-loop benches, the plots |
| `tests/` | pytest; own inputs in `tests/cases/`, planted faults in `tests/faults/`, the logic's Icarus benches in `tests/rtl/` |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `dtc.limits.toml`, `pending` |
| `doc/` | `design_review.rst`, `notes/` (each design failure, its cause and fix), `img/` |
| `runs/` | recorded results of the long make targets and design runs, failures too |
