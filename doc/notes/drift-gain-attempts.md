# drift: three attempts at the loop gain over drift, G_b following K_DCO (design review S1, V8)

*Since the DCO's range fix (doc/notes/dco-range-crossings.md) these rows are met as built: the drift bench at tt
reads no slip and no LOCKED fall, loop gain 0.775 to 1.223 and bandwidth 0.690 to 1.309 MHz (design run
build/d35/E-drift-tt). The attempts below were made on the DCO before that fix.*

**Rows that missed.** drift_gain_low (>= 0.70), drift_gain_high (<= 1.36) and drift_bandwidth_high (<= 2.0 MHz).
The clean-clone CI of commit 483d890 reads 0.616, 1.909 and 2.732 MHz. drift_bandwidth_low reads 0.526 MHz (met)
and drift_hold reads 2 events, both at the DCO's cold top (doc/notes/dco-s1-fine-gain.md).

**How the attempts were run.** Each attempt is a patch to a copy of maaedgepredictclock/model.py (drift_run, M21),
kept in runs/drift-attempts/. It is a design attempt on a copy of the model and is **not built in the RTL**, so the
model's default path still follows rtl/sequencer.sv as built.
- Records: the CI's band records (/work/ci-483d890-signoff/pll/spec/drift/tt/drift_bands.json, copied to
  build/E-base).
- Command: `python3 -m maaedgepredictclock.driftbench --bands drift_bands.json`, about 15 s for each attempt.
- The schematic DCO (the DTC extracted) at tt, -40 C and 1.89 V against 125 C and 1.71 V. These are model figures
  on those band records.
- Runs and command lines: runs/drift-gain-attempts.txt.

## What the records show

On these records the hot DCO is the faster one. Its band centres are 1.39 to 1.54 times their cold values, while
the fine gain K_DCO is 0.40 to 0.67 times its cold value (band 0 0.40, band 12 0.59, band 30 0.67). The frequency
and the fine gain therefore move in opposite directions.

The gain's extremes fall inside the hops' holds, not between hops. The as-built run was split at each hop's start
and at the cycle its measured G_b took over; the split is shown in the table below.

| part of the runs | least gain | largest gain |
|---|---|---|
| between hops | 0.830 | 1.717 |
| in the hops' holds | 0.616 | 1.909 |

During a hold the loop runs on the new band's G_b record, taken at the start extreme, so it is stale by the whole
change in fine gain since then. The 1.717 between hops comes from one run, 17.99 hot to cold, in band 0. There the
hop's measured G_b makes the gain 1.34, and K_DCO then rises by another 28 % before the fine code rails. Band 0's
recorded frequency ratio to band 1 moves between the extremes (0.909 cold against 0.946 hot at fine 224), so the
recorded step that the measurement divides by is off by about 40 %.

## Attempt 1: V8's planned scaling between hops (runs/drift-attempts/a1-v8-scaling.patch)

    every 256 cycles in TRACK between hops:  G_b = G_base * F16(o_now) / F_base   (a new G_b re-bases the filter:
                                             OTW_0 := OTW, S := 0)
    G_base, F_base = SELECT's G_b and T16; a hop's record and T16 in its hold; the measured G_b and F16 at the
                     settled OTW after it

**Result: no gain row met.** The figures are drift_slips 2, gain 0.616 to 1.909, bandwidth 0.526 to 2.732 MHz,
peaking 0.81 dB and a phase of at most 5.13 UI. Between hops the gain widens from 0.830..1.717 to 0.777..1.791.

**Cause.** The scaling follows the band's frequency, which rises hot while K_DCO falls, so it moves G_b the wrong
way. Even with the sign right it would move G_b by the frequency's change, not the fine gain's. Nor does it touch
the holds, where the extremes are.

## Attempt 2: the hop's jump from the G_b in use, carried over the hold (runs/drift-attempts/a2-hop-landing.patch)

    ΔF   = min(floor(|F16b − F16|·T16/F16), 2^18 − 1)       the bands' recorded step at o_now, at the present frequency
    OTW_0 = o_now ± floor(G_b·ΔF/4096)                      (+ when the new band is slower), clamped to 0 … 4095
    G_b   kept through the hold, then measured as built (M20c, within ½ to 2 times the record's)

This is the architecture's form of the hop (the band's recorded step times FCW·fR over the present K̂_DCO). The
G_b in use has been measured at the last hop, so it holds the present fine gain.

**Landing.** The hops land within 3.1 MHz of the frequency before the hop (-8.5 to +0.9 fine LSB). As built they
land -1.2 to -34.9 MHz off (-5.9 to -66.8 LSB), and the error grows along the ramp.

**First form, rejected.** This form kept M20b's landing but used the carried G_b in it. It landed up to -47 MHz off
hot to cold, and LOCKED fell 10 times (drift_slips 13).

**Result.** drift_slips 2, gain 0.840 to 1.720, bandwidth 0.762 to 2.331 MHz, peaking 0.64 dB, phase at most
1.95 UI (5.13 as built).
- Met: drift_gain_low.
- Not met: drift_gain_high and drift_bandwidth_high. Both come from the 17.99 hot-to-cold run in band 0, whose
  measured G_b is off as described above.

## Attempt 3: a two-point pilot and a sign LMS trim of G_b in TRACK (runs/drift-attempts/a3-pilot-trim.patch)

Attempt 3 runs on attempt 2's hop.

    pilot      b_k = ±1 from a 16-bit LFSR (taps 16, 14, 13, 11); c_k = Q·b_k, Q = 128 (2^−16 UI)
    DCO side   OTW_k += G_b·Q·(b_k − b_(k−1))/2^16 UI per cycle (in fine LSB: G_b/16 of that)
    reference  the phase accumulator's phase carries c_(k−L−1), L = LOOP_LATENCY = 3
    mean       m_k = m_(k−1) + (φ_k − m_(k−1))/64
    trim       r_k = b_(k−L−1) + b_(k−L);  when r_k ≠ 0 and φ_k ≠ m_(k−1):
               G_b ← G_b·(1 + 2^−11·sign(φ_k − m_(k−1))·sign(r_k)), G_b kept with 12 more fraction bits;
               in TRACK, LOCKED and between hops only (frozen from a hop's start to its re-base)
    integral   I_k = I_(k−1) + G_b·β·φ_k,  OTW = OTW_0 + G_b·α·φ + I (incremental, so that a new G_b moves no code)
    hop        G_b ← G_b·G_rec,new/G_rec,old with the band; the hop's measured G_b is not used

**How it works.** If G_b is right, the DCO moves by exactly the pilot's phase, and φ does not see it. If G_b is off
by ε, φ_k carries about ε·Q·2^−16·[(1 − t_s/T_R)·b_(k−L−1) + t_s/T_R·b_(k−L)], where t_s/T_R is the sample's lead
into the interval (M6). Correlating with the sum of the two signs reads ε whatever t_s is. Correlating with
b_(k−L−1) alone would settle high by t_s/(T_R − t_s), 8 to 11 % here (from the analysis; not run). The pilot is white, and the loop answers a sign only L + 1 cycles
later, so the loop's own response does not bias the correlation.

**Steps on the way.**
- **The Sigma-Delta's own residue as the pilot** (runs/drift-attempts/a3-first-sd-residue.patch). The known phase
  is −(K_DCO/fR)·a_k of the accumulator a. At the cold extreme the regression of φ on it at lag 4 reads only 0.74 to
  0.76 of K_DCO/fR, and the regression on the fine code reads 0.62 to 0.77. The causes are the first-order
  Sigma-Delta's rotation (a is far from white) and the sampling lead. The trim settles off: drift_slips 2, gain
  0.834 to 1.648, bandwidth 0.755 to 2.170 MHz.
- **A square-wave frequency pilot** at fR/64 sits below the loop's natural frequency. G_b ran away. By analysis,
  the loop's error transfer has the opposite sign there. That run also re-based the filter at every change of G_b.
- **The running mean.** Without it the trim was blind on the ramp. A type-II loop under a frequency ramp holds a
  standing φ of about 0.03 UI (an estimate), several times φ's rms of 0.004 to 0.006 UI, so sign(φ) hardly
  changed. With the trimmed G_b carried over the hops, the least gain fell to 0.385.
- **The hop.** At Q = 256 and a step of 2^-10 the three choices give these largest gains: the hop's measured G_b
  (as attempt 2) 1.376, the trimmed G_b carried with no ratio 1.412, and carried times the records' ratio 1.235.
  The last, at Q = 128 and 2^-11, gives 1.205.

**Result: all four gain and bandwidth rows met in the model.** drift_slips 2, gain 0.899 to 1.205, bandwidth 0.833
to 1.279 MHz, peaking 0.61 dB, phase at most 1.13 UI. The gain is 0.899..1.205 between hops and 0.929..1.188 in the
holds. drift_hold is still 2: the DCO's cold top.

The pilot's amplitude and the trim's step were chosen from the runs below, all on attempt 3's hop; Q = 128 with a
step of 2^-11 is the one kept.

| Q (2^-16 UI) | step | least gain | largest gain | bw max (MHz) |
|---|---|---|---|---|
| 64 | 2^-10 | 0.776 | 1.295 | 1.439 |
| 64 | 2^-11 | 0.829 | 1.371 | 1.582 |
| 128 | 2^-10 | 0.839 | 1.225 | 1.314 |
| **128** | **2^-11** | **0.899** | **1.205** | **1.279** |
| 256 | 2^-10 | 0.899 | 1.235 | 1.331 |

**Cycles it needs.** This was measured at fixed records, cold and hot, on FCW 9.00626, 12.37 and 17.99, with
SELECT's G_b started ×0.75 or ×1.30 (build/E-scratch/conv3.out).
- The 1,024-cycle mean of the gain first comes within 5 % of its final value after 24,000 to 49,000 cycles (0.5 to
  1.0 ms).
- After that the gain wanders with a standard deviation of 2 to 5 %, between 0.93 and 1.15.
- The ramp moves K_DCO by 40 to 60 % over 400,000 cycles, and the trim follows it.

**With noise in the sample.** The ramp has no device noise, so the trim sees only the TDC's and the Sigma-Delta's
quantization. As a check on a scratch copy, white phase noise was added to every sample (seeded, 3, 6 and 12 ps
rms). The results are in the table below, with the noiseless run for comparison; drift_slips is 2 (the cold top)
in every run.

| sample noise (ps rms) | gain | bw (MHz) |
|---|---|---|
| 0 | 0.899 to 1.205 | 0.833 to 1.279 |
| 3 | 0.907 to 1.163 | 0.843 to 1.211 |
| 6 | 0.880 to 1.192 | 0.810 to 1.257 |
| 12 | 0.870 to 1.212 | 0.796 to 1.292 |

The device noise of M12 itself was not run in the ramp.

**Cost: the pilot's residue.**
- **Jitter.** The output carries the pilot's phase, white at ±1.95·10^−3 UI. That is 2.17 ps rms at 899.5 MHz and
  4.3 ps at 450 MHz. RSS with the CI's jitter at tt (8.38 ps) it gives 8.65 ps, against the row's 15 ps. This is an
  estimate: no jitter lane was run with the pilot.
- **Spur.** None beyond the jitter. The 65,535-cycle LFSR spreads the pilot's -38 dBc over lines 763 Hz apart, each
  about -86 dBc.
- **DCO side.** The pilot moves the OTW by up to ±G_b/4,096 fine LSB a cycle (0.5 LSB at G_b = 2,000). That is
  inside the Sigma-Delta's range.

**Why it is not built.** Building it would need all of the following, which do not fit this change:
- the pilot in the phase accumulator (PHRF and R_R's integer part);
- the trim and the running mean;
- the integral path in incremental form, a second per-cycle product against the one-product rule of the logic's
  timing rework (V32), or else a re-base of OTW_0 by ΔG_b·T at each change;
- the hop's products reordered on the shared divider (ΔF before the landing, then G_b·ΔF);
- the model's time-domain lanes (M8, run_loop) and their jitter, spur and LMS figures carrying the pilot, so that
  the model still follows the RTL.

## Not run

- No attempt was run on the RTL or in the logic bench.
- No attempt was run on other band records (slow or fast process).
- No jitter or spur lane was run with attempt 3's pilot.
- The drift bench as a whole was run once at tt, on a copy of the tree with attempt 3's patch
  (runs/drift-gain-attempts.txt).
