# maaedgepredictclock

Fractional-N all-digital PLL for SKY130 at 1.8 V: datasheet of the IP as built so far.

## 1. Overview

maaedgepredictclock is the general clock generator of a system on chip: one clock from 450 to 900 MHz in 763 Hz
steps (50 MHz / 2^16) from a 50 MHz reference, into a 0.5 pF clock tree, at 1.8 V ±5 % from −40 to 125 °C. It has
no divider. A counter of oscillator edges gives the integer phase, and **edge prediction** gives the fraction: a
digital-to-time converter (DTC) delays the reference by (1 − PHRF)·K̂ steps so that it lands beside the predicted
oscillator edge, and a clock-gated 8-stage TDC wakes for a short window to measure only the residue. Sign LMS
trims K̂ in the background. The technique follows "Edge-prediction DTC and Clock-gating TDC Design for
Ultra Low Power All Digital PLL": section 2-2 (the phase-prediction DTC-assisted snapshot TDC), section 3-4 (the
LMS estimate of the DTC gain) and section 4-3 (clock gating of the TDC).

Leaf cells are xschem schematics (`xschem/`), the levels above them hand-written SPICE (`spice/`), the logic
synthesisable SystemVerilog (`rtl/`), benches plain ngspice decks (`benches/`), and the measurements and the
closed-loop benches, the phase-domain model and the logic bench's cycle model Python (`maaedgepredictclock/`).
The DTC is drawn (`layout/`, section 4.9) and signed off alone by `signoff/dtc.toml` on its extraction; every bench
of `signoff/pll.toml` that holds the DTC simulates that extraction too, the other blocks their schematics (xschem
netlists with estimated wire loads). Section 3's figures are those of the session's last clean-clone CI, named there,
and the datasheet (doc/datasheet.md) is generated from its run. The model's figures rest on block measurements of
those netlists at each corner.

## 2. Block diagram

```
 REFIN ─▶ ref_buf ─FREF_P─▶ DTC (64-tap line, tap select, 4-slice fine segment, code latch) ─FREF_DLY─▶ snap ─CKG─▶ TDC (8 diff stages, SAFF)
            │                  ▲ code[7:0]                                                   │  └─START──┘   │ tdc_q[7:0]
            └─CLK_REF ──▶ logic│                                                             │               │
 bias ─RC─VBN/VBP─▶ DCO (3-stage starved ring, 5-bit MIM bands, 8-bit current DAC) ─CKV─┬─▶ snap ─STB┘       │
                     ▲ band[4:0] fine[7:0]                                             ├─▶ cnt_tspc (7 b) ─▶ retime ─cnt[6:0], REF_LOST
                     │                                                                  └─▶ out_buf (EN) ─▶ CLKOUT (0.5 pF)
                     └── logic (CLK_REF): phase accumulator + prediction + dither · TDC decode · phase detector
                         (ACQUIRE / TRACK) · PI filter + ΣΔ · sequencer · band search · DTC calibration · sign LMS ·
                         serial divider · lock detector · APB3 registers (test register with the hold bit)
```

## 3. Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row of `signoff/pll.toml` and `signoff/dtc.toml`
at every corner. Each figure there is marked model, schematic or extracted and names its bench folder and the run's
commit, and the register table, the pins, the jitter budget by source, the unmet list and the plots are in it too.
`make datasheet` generated it from the whole sign-off run of the clean-clone CI of commit 7c845f3 (runs/ci-7c845f3.txt), which
also wrote the four plots below; the generator refuses a partial run or one of another commit. That CI gave SIGNOFF
PASS for signoff/dtc.toml and SIGNOFF OPEN for signoff/pll.toml: 49 of 53 spec items passed, every failing row is on
the pending list, and the faults were caught 3 of 3. Only a last line of SIGNOFF PASS is signed off; what is not met
or not built yet is listed, with its best figure, in `signoff/pending`, which CI prints, and each row's attempts are
in doc/notes/pending-attempts.md.

The specification's binding rows read as in the table below in that run (worst corner first; tt / slow / fast where
the row runs at every corner). "Schematic" means the blocks' xschem netlists with the drawn DTC's extraction in
every bench that holds the DTC; the model's figures rest on block measurements of the same netlists at each corner.

| row (limit) | figure | kind |
|---|---|---|
| 450 to 900 MHz covered, quarter-band overlap | f_low 258.6 / 232.3 / 288.8 MHz (≤ 450), f_high 1,314.2 / 1,213.8 / 1,357.1 MHz (≥ 900), overlap 0.713 / 0.638 / 0.756 band (≥ 0.25); at ss, −40 °C (1.71 / 1.89 V) f_high 1,032.6 / 1,074.0 MHz, at ff, 125 °C f_low 351.8 / 349.2 MHz, overlap at least 0.598 | schematic (dco bench) |
| bandwidth 0.5 to 2 MHz, peaking ≤ 1.5 dB, at 450 and 900 MHz | 0.608 / 0.607 / 0.608 to 1.554 / 1.556 / 1.561 MHz; peaking 0.737 / 0.736 / 0.737 dB | model |
| random jitter 10 kHz to 25 MHz at 900 MHz ≤ 15 ps (stretch 12) | 11.22 / 10.74 / 11.27 ps, an estimate from `.noise` and the ring's impulse sensitivity | model |
| worst fractional spur after DTC gain calibration ≤ −27 dBc (stretch −32) | −35.83 / −34.59 / −36.61 dBc, on the extracted DTC's transfer | model |
| DTC range ≥ one period at 450 MHz (2,222 ps) | 4,966.6 / 6,295.2 / 3,956.8 ps | extracted DTC (dtc bench) |
| DTC step at slow ≤ 40 ps | 24.98 ps | extracted DTC |
| DTC INL at slow, 8 fixed-seed mismatch samples, ≤ 15 ps | 5.96 to 8.28 ps | extracted DTC |
| LMS from ±30 % to within 3 % in ≤ 20,000 cycles | 4,939 / 5,179 / 4,531 cycles | model |
| power at tt, 900 MHz, ≤ 22 mW | 11.17 mW (analog, CLKOUT into 0.5 pF) | schematic (loop bench) |
| lock on transistors at every corner ≤ 100 ppm | 28.27 / 33.82 / 10.94 ppm; the settling run 1.44 / 42.93 / 25.01 ppm | schematic (loop and settle benches) |
| model against transistors on a phase step ≤ 20 % | 4.52 / 6.76 / 4.59 % | schematic against model |
| TDC quantization floor against (2π)²/12·(Δt/Tv)²/fR on a known step ≤ 0.5 dB | 0.0016 / 0.0016 / 0.0021 dB, the mean over the 18 spur channels (at most 0.23 dB a channel); the in-loop floor, an information figure, +0.35 / +0.68 / −0.27 dB | model |

The jitter by source at 900 MHz (FCW 17.99) and loop gain 0.70, 10 kHz to 25 MHz, is given in the table below (ps
rms), as the model bench printed it in that run. The DCO's noise is split by path, each path from its own `.noise`
and each shared device counted once (section 5.4, doc/notes/dco-noise-paths.md); the linear figure stands at every
corner (M23: 3σ of the in-loop error inside the TDC's half-window, the time-domain lane within 0.25 / 0.22 / 0.10 dB).

| source | tt | slow | fast |
|---|---|---|---|
| DCO ring inverters (random, estimate from .noise and ISF) | 8.28 | 8.09 | 8.42 |
| DCO starving array and tail (random, estimate from .noise) | 1.33 | 1.22 | 1.35 |
| DCO fine DAC (random, estimate from .noise) | 6.07 | 6.02 | 5.78 |
| DCO bias line (random, estimate from .noise) | 0.97 | 0.71 | 1.11 |
| reference buffer and DTC (random, estimate from .noise) | 0.09 | 0.11 | 0.09 |
| TDC quantization (model) | 1.62 | 2.09 | 1.25 |
| DCO quantization with the Sigma-Delta (model) | 3.79 | 2.58 | 4.16 |
| loop filter's truncation below the Sigma-Delta's Q.12 (model) | 0.02 | 0.02 | 0.02 |
| LMS wander (model) | 0.80 | 0.80 | 0.86 |
| dither residue (model) | 0.09 | 0.07 | 0.12 |
| the DCO, RSS of its four paths | 10.40 | 10.18 | 10.36 |
| RSS (linear) | 11.22 | 10.74 | 11.27 |

The DCO's paths' shares of its own noise power are given in the table below (the same run).

| DCO path | tt | slow | fast |
|---|---|---|---|
| DCO ring inverters | 63.4 % | 63.1 % | 66.0 % |
| DCO starving array and tail | 1.6 % | 1.4 % | 1.7 % |
| DCO fine DAC | 34.1 % | 35.0 % | 31.2 % |
| DCO bias line | 0.9 % | 0.5 % | 1.2 % |

Each path's L(1 MHz) free-running, at the ring's measured frequency near 900 MHz, is −99.4 / −99.6 / −99.3 dBc/Hz
for the ring inverters, −99.5 / −99.4 / −100.2 for the fine DAC, −112.3 / −112.9 / −112.3 for the starving array and
tail and −120.8 / −123.0 / −120.5 for the bias line, so the DCO reads −96.2 / −96.2 / −96.5 dBc/Hz in that run and
misses the plan's −99 dBc/Hz at every corner, and the ring inverters' flicker part is above their thermal part at
1 MHz at every corner (signoff/pending: dco_noise). The DCO's range fix cost 1.3 to 2.8 dB at tt and slow and 0.4 dB
at fast against the DCO before it (doc/notes/dco-range-crossings.md). The ring inverters' own devices' noise into VSN
is not counted by the per-node split.

![Phase noise by source at 900 MHz, tt](doc/img/phase_noise.png)

![DCO tuning curves at tt](doc/img/dco_tuning_tt.png)

![Lock transient at tt](doc/img/lock_transient.png)

![The drawn DTC](doc/img/dtc_layout.png)

The four plots are the datasheet generator's, from the same run: the model's phase noise by source at tt on the
run's block measurement (model), the dco bench's tuning curves at tt (schematic), the loop bench's main run at tt
(schematic, the drawn DTC extracted; its steps of +0.05 UI at rise 4 and −0.05 UI at rise 11, section 5.2) and the
drawn DTC (layout).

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
The accumulator runs two cycles ahead, one register stage for each cycle of look-ahead: after rise j it holds R_R
of cycle j+2 (and 1 − PHRF, registered with R_R from the accumulator's next value, so that the product is the one
product of its stage); stage 1 then holds D, rem, d and R_R,I of cycle j+1 (dtc_code drives the DTC latch, which
takes it in the quiet window before FREF rise j+1), and stage 2 those of cycle j, whose TDC and count the phase
detector captures at rise j+1. D is clamped but rem and d are not corrected for a clamp: the DTC range (R11) keeps a
valid configuration off the clamp. Out of ACQUIRE and TRACK the dtc_code flop takes the sequence's code instead
(DTC_CAL's alternation, else 0; doc/notes/rtl-codes-from-flops.md).

### 4.2 Phase detector (rtl/phase_det.sv)

    ACQUIRE: φ_k = (R_R,I + 1 − R_V,k) + [d_k − rem_k + ρ̂·(n_k − 4)]/K̂
    TRACK:   φ_k = clip([d_k − rem_k + ρ̂·(n_k − 4)]/K̂, ±4ρ̂/K̂),   or ±4ρ̂/K̂ on the side of the slip when the
             integer part e_k = R_R,I + 1 − R_V,k is not 0 (design review R1; not in the plain test mode)

in UI (oscillator periods). R_V,k is the captured 7-bit count; the integer difference is taken mod 128 as a
signed number (−64 … 63). A later CKV edge gives a larger TDC reading n_k, or in ACQUIRE an edge index R_V one
lower, and so a more positive φ: positive φ means CKV lags. Division by K̂ is a multiplication by the register
inv_k = round(2^21/K̂). The TRACK clip is applied to the numerator in steps before the multiply. On the first
valid capture in ACQUIRE the integer difference e = R_R,I + 1 − R_V is stored, and from then on R_R,I less it
stands for R_R,I: R_R,I is loaded from R_V, so the integer error starts at 0 (design review R6). The capture
registers take cycle k at rise k+1 and φ is registered at rise k+2. With slip_sign in TRACK an integer part other
than 0 reads full scale on its own side (R1).

Each path holds one product: x·inv_k = (d·256 − rem)·inv_k + (n − 4)·(ρ̂·inv_k), x = d − rem + ρ̂·(n − 4) in DTC
steps, bit for bit the product of the first loop. The stages are these.

- At the capture (rise k+1) the register takes the raw words, the TDC count n decoded from the thermometer (the input
  is stable 10 ns before the rise; rtl/tdc_decode.sv counts the ones, so a bubble moves n by its own weight only),
  x0 = d·256 − rem and the first product p0 = x0·inv_k (rem and d come from phase_acc's stage-2 flops).
- ρ̂·inv_k is registered every cycle (ρ̂ and inv_k are static: the product of a change is in use one rise later, with
  the same inv_k as p0), and 3ρ̂·inv_k, the sum of it and its double, one rise after it.
- At rise k+2, (n − 4)·ρ̂·inv_k is a choice of 0 to 4 times ρ̂·inv_k (two of them shifts, one the registered triple),
  added to or taken from p0 (Q.29 UI). The TRACK clip is decided on x = x0 + (n − 4)·ρ̂ itself, in DTC steps
  (14 bits), beside that sum, and selects ±4ρ̂·inv_k; clip(x)·inv_k = clip(x·inv_k) as inv_k > 0.
- φ is Q7.12 (the sum >>> 17); phi_lf, the loop filter's input, is φ limited to ±8 UI (Q3.12) and 0 when the cycle
  is not valid, registered in the same flop stage.

### 4.3 Loop filter, Sigma-Delta and latency (rtl/loop_filter.sv, rtl/sigma_delta.sv)

    OTW_k = OTW_0 + G_b·(α·φ_k + β·S_k) = OTW_0 + A·φ_k + G_b·T_k,   A = (α + β)·G_b,   T_k = β·S_(k−1)
    {carry, acc_k} = acc_(k−1) + OTW_k[11:0],   fine_k = min(OTW_k[19:12] + carry, 255)

OTW_0 is the integrator's preload (from the test register now, from the band's measured frequency later); G_b =
fR/K_DCO,b in fine LSB per UI of phase error per cycle. α and β are registers with reset defaults **α = 5/64 and
β = 2^−11**, the plan's gains at the built latency (design review V6). Since the logic's timing rework (V32, V29) each per-cycle path
holds one product: A (UQ11.12) and the filter's copy of G_b (UQ10.4) are registered every cycle, T = S >>> β_sh
(Q3.16 UI, limited to ±8 UI) with S, and A·φ + G_b·T from flops go into one adder. Formats: φ Q3.12 UI (limited to
±8 UI by the phase detector); S Q15.12 UI, saturating; α UQ0.6; β = 2^−β_sh; OTW UQ8.12, clamped to 0 … 255 +
4095/4096, all 12 fraction bits into the Sigma-Delta (what is still dropped is under 0.003 LSB at G_b = 118 against
the 1/16 LSB before). S holds while the previous OTW sat on a rail and φ pushes further into it. The filter's words
are given in the table below.

| word | format | formed |
|---|---|---|
| φ (phi_lf) | Q3.12 UI, 16 b | phase_det's flop |
| G_b | UQ10.4, 14 b | register (test mode) or the sequencer; copied into the filter every cycle |
| A | UQ11.12, 23 b | (α·G_b)·4 + (G_b·2^8) >> β_sh, registered every cycle (a 6 × 14 product) |
| S | Q15.12 UI, 28 b, saturating | S_k = S_(k−1) + φ_k, held on the rails (anti-windup) |
| T | Q3.16 UI, 20 b, limited to ±8 UI | S_k >>> β_sh, registered with S_k |
| OTW | UQ8.12, 20 b | OTW_0·2^8 + (A·φ) >>> 12 + (G_b·T) >>> 8, clamped to 0 … 255 + 4095/4096 |

The capture is at rise k+1, φ at rise k+2, and A·φ_k + G_b·T_k, the clamp and the Sigma-Delta lie between rise k+2
and rise k+3, where the fine flop takes the code; a change of α, β or G_b reaches A and the filter's G_b one rise
later. What is dropped, in fine LSB: in A, β·G_b below 2^−12 LSB/UI (β_sh > 8), under 2^−12·|φ| ≤ 0.002 LSB on the
proportional term only; in T, S·β below 2^−16 UI, under G_b·2^−16 (0.0018 LSB at G_b = 118, 0.0156 LSB at the
register's 1024); the two products to Q.12, under 2·2^−12 = 0.0005 LSB. By the same scaling as V29's 1.16 ps at gain
0.70 for the 1/16 LSB dropped before, the 0.003 LSB is about 0.05 ps (an estimate, not a run). The arithmetic differs
from the first loop's only on the rails or below 2^−12 LSB: the limit of ±8 UI is on T and on φ, not on their sum;
on a rail with φ pushing outward S holds while A still carries β·φ_k; the rail is at 255 + 4095/4096 rather than
255 + 15/16.

The Sigma-Delta is first order at fR: the mean of fine is OTW for OTW below 255, and only the first-order shaped
error reaches the DCO. The loop filter adds acc_(k−1) into its own sum as a fourth term (sd_sum = OTW_k + acc_(k−1)),
so the carry is that sum's bit 12 and fine its bits 19:12, with no adder after the clamp; on a rail fine is 255 or 0
and acc takes acc + 4095 or acc (the clamped OTW's fraction). The preload clears acc and gives OTW_0's integer part;
the hold bit (loop open) runs the Sigma-Delta on OTW_0. The fine flop is the code that faces the DCO. Each stage's
worst setup path at ss_100C_1v60 before and after the timing rework (Yosys and ABC, OpenROAD's sizing, no wires, 5 %
derate) is in runs/rtl-timing-estimate.txt.

The loop latency L counts the reference cycles from the sampled edge k to the first sample that a new fine code
moves, beyond the DCO's own one: capture at k+1, φ at k+2 and the fine code at k+3 make **L = 3**, measured by
tests/rtl/tb_loop_latency.sv (`latency_cycles = 3`) against `LOOP_LATENCY` in rtl/pll_pkg.sv.

### 4.4 Registers (rtl/pll_regs.sv, APB3)

The register block is an APB3 slave on CLK_REF with no wait states (so the registers stop with the reference).
PSLVERR answers an unmapped or misaligned address and a write to a read-only register (CODES, KR, KHAT,
GB), which changes nothing; PREADY is always 1. Fields not listed read 0.
The registers are given in the table below.

| addr | register | field | bits | reset | access |
|---|---|---|---|---|---|
| 0x00 | CTRL | RESTART | [0] | 0 | W, self-clearing, reads 0 |
| 0x04 | FCW | FCW, UQ5.16 | [20:0] | 0x0C0000 (12.0) | RW; outside 9.0 … 18.0 clamped and flagged; every write relocks through SELECT and ACQUIRE |
| 0x08 | GAIN | ALPHA (UQ0.6) / BETA_SH (β = 2^−BETA_SH) | [5:0] / [11:8] | 5 / 11 | RW |
| 0x0C | DITHER | MODE (0 off, 1 ±1, 2 ±2 steps, 3 off) | [1:0] | 1 | RW |
| 0x10 | C_OFF | code offset, Q7.0 steps | [7:0] | 8 | RW |
| 0x14 | RHO | ρ̂ = TDC step / DTC step, UQ2.8 | [9:0] | 392 (1.53) | RW |
| 0x18 | TEST | TEST_EN, TEST_OEN, TEST_HOLD, TEST_LMS, BAND, FINE, FRAC | [0], [1], [2], [3], [8:4], [16:9], [20:17] | 0, 0, 0, 0, 16, 128, 0 | RW |
| 0x1C | TEST_KR | K̂_R, UQ12.8 | [19:0] | 301056 (1176.0 steps) | RW |
| 0x20 | TEST_K | K̂ (UQ8.8) / INV_K = round(2^21/K̂) | [15:0] / [31:16] | 25088 (98.0 = 1176/12) / 21400 | RW |
| 0x24 | TEST_GB | G_b, UQ10.4 | [13:0] | 1888 (118 fine LSB per UI per cycle) | RW |
| 0x28 | STATUS | LOCKED, CAL_FAIL, REF_LOST, FCW_CLAMPED, REF_LOST_SEEN, STATE | [0], [1], [2], [3], [4], [10:8] | 0 | R; bit 4 sticky, write 1 to clear |
| 0x2C | CODES | BAND, FINE, OTW | [4:0], [15:8], [27:16] | 16, 128, 2048 | R |
| 0x30 | KR | K̂_R in use | [19:0] | 0 | R |
| 0x34 | KHAT | K̂ / inv_k in use | [15:0] / [31:16] | 0 | R |
| 0x38 | GB | G_b in use, UQ10.4 | [13:0] | 0 | R |

TEST_EN starts the loop in ACQUIRE from the test register's band, OTW_0 = FINE.FRAC (UQ8.4), K̂_R, K̂, inv_k and G_b
(design review R6); write TEST, then RESTART. TEST_OEN enables CLKOUT in the test mode (benches that run in lock).
TEST_HOLD, while TEST_EN, opens the loop: OTW = OTW_0, S = 0, the Sigma-Delta running on OTW_0 (V2). TEST_LMS turns
on the LMS, the divider and the slip-sign TRACK form in the test mode; with it at 0 the test mode is the first
loop's logic (tests/rtl/tb_ctrl_identity.sv: 36,036 comparisons of every output against commit 96d4954, no
difference, before the logic's timing rework; since then fine and OTW differ below the first loop's truncations and the codes come
from flops: doc/notes/rtl-codes-from-flops.md). The loop benches set these fields through the d_cosim wrapper (rtl/pll_cosim.sv, whose header gives
every bit of its words), which drives pll_ctrl with the register values and leaves the APB block out.

### 4.5 One reference cycle

The timing of one reference cycle at the slow corner is given in the table below (times after the FREF rise).

| event | time | rule |
|---|---|---|
| FREF_P into the DTC | 0, high about 6 ns | a pulse, so the line is quiet early |
| FREF_DLY | t_dtc0 + D·Δ | D ≤ 255 |
| CKG and the TDC sample | ≤ FREF_DLY + t_arm + Tv | before FREF_DLY falls |
| count strobe STB | the CKV fall after CKG, through snap's flop and buffer (0.65 ns after that fall at slow, at the top of band 0) | after the counter's step at that fall, a CKV period before its next step (count_margin) |
| logic captures tdc_q and cnt of cycle k | next FREF rise, 20 ns | ≥ 10 ns setup; hold ≥ 0.3 ns at fast |
| logic outputs change | CLK_REF + ≤ 2 ns | codes for cycle k+2 |
| DTC code latch open | line quiet to the next FREF_P rise | no tap switches while the select moves |

**The count path.** cnt_tspc (xschem/cnt_tspc.sch) counts CKV falls mod 128 in seven true-single-phase-clock bits
on one clock CK, the inverse of CKV through three inverters, so that every bit changes one clock-to-Q after the CKV
fall, with no ripple. snap's STB starts at the same fall, the fall after CKG, and reaches retime through a nor2, a
kit flop and a buf_2; retime's masters close about 0.24 ns later at slow. That path is longer than the counter's
clock-to-Q at every corner and shorter than a CKV period plus it, so the capture falls between two steps of the
count whatever the CKV rate: it trails the last step and leads the next by the margins of the count path bench
(below, rows count_margin). The captured count is the R_V of section 4.2, as on rises: the fall after CKG follows
CKG's rise, so two strobes see as many falls as rises between them. The next state of bit i is
D_i = T_i ? QB_i : Q_i, with T_0 = 1 and
T_i = Q_0 ∧ … ∧ Q_(i−1) from a two-level carry:

    TB2 = nand(Q0, Q1),  TB3 = nand(Q0, Q1, Q2),  T4 = nor(TB2, nand(Q2, Q3)),
    T5 = nor(TB3, nand(Q3, Q4)),  T6 = nor(TB3, nand(Q3, Q4, Q5))

It has no reset: all 128 states are legal and every dynamic node is rewritten each cycle, so no power-up state locks
it up (the logic takes count differences). retime (xschem/retime.sch) takes the count at the STB rise in seven
static master-slave flip-flops and holds Q[6:0] to the next STB, at least 10 ns before the logic reads it at the next
reference rise. Its watchdog (design review R14) is a ripple counter of kit flip-flops clocked by count bit 3 (one rise
every 16 CKV edges) and cleared by CLRB = nor(STBP, STBD), which lasts the STB pulse plus a four-inverter delay (about
0.5 ns at tt and 0.8 ns at slow from the inverters' sizes, not measured alone), longer than the kit flops' least reset
pulse (0.48 ns at ss) whatever the STB width: its 16th rise sets REF_LOST, 241 to 256 CKV edges after the last STB (16
more if a rise falls inside the clear), and the next STB clears it. Each is one flat leaf cell (xschem/cnt_tspc.sch,
xschem/retime.sch): the seven bits drawn as one leaf instanced seven times gave the same netlist device for device, but
not the same loop and settle figures (the solver's order changes, doc/notes/leaf-cells-loop-order.md), so it is not
built.

The counter's and retime's benches (benches/cnt_tb.sp and retime_tb.sp, schematic, no row; design review R14 reads
retime_tb's figures) are defined in the table below. CKV comes from a kit buf_4 fed by a pulse source with edges of T/10, STB
from a kit buf_2 fed by pulse sources timed on CKV falls (cnt_tb's a set delay after the fall, 360 / 240 / 170 ps at
slow / tt / fast, so that STB lands where the count path bench finds snap's); the retimed Q[6:0] and REF_LOST each load a
kit buf_1 input, and the counter's outputs load retime. cnt_tb starts the count at 94 (`.ic` on each bit's node S =
not Q), so that every carry, 127 → 0 included, comes within 40 cycles of the start of every run.

| bench | run | figure | definition |
|---|---|---|---|
| cnt_tb | run 1: 900 MHz, 11 strobes 20 ns apart (10 count differences), the last read 10 ns after it | count_errors | strobes whose retimed count difference (mod 128) differs from the CKV rises at the counter input between the same strobes |
| cnt_tb | run 1 | settle_margin_ps | least time from the last counter-bit settling (last crossing of 10 % or 90 % of VDD by any of Q0 … Q6) after a CKV fall to the next CKV fall, over every CKV cycle of the counting section, and to STB at each strobe |
| cnt_tb | run 1 | p_mw | mean supply power of cnt_tspc and retime over the counting section, strobes included |
| cnt_tb | runs 2 …: 1400, 1900, 2400, 2900 MHz, 44 CKV cycles each from the count 94, until one fails | f_max_ok_mhz | the highest rate, climbing, that counted right: every cycle's count (sampled at each CKV fall, before the step) one more than the last, mod 128, and each strobe difference that fits the run right; 900 if 1400 fails |
| retime_tb | 900 MHz; strobes 0.4 ns wide (short as a self-clearing strobe flop makes them): two 20 ns apart, none for 300 ns (270 CKV edges), then one more | ref_lost_edges | CKV rises at the counter input from the last strobe before the stop to the REF_LOST rise; −1 if REF_LOST rose while strobes still came, 0 if it never rose |
| retime_tb | the same run | ref_lost_clears | 1 if REF_LOST was high 0.2 ns before the next strobe and low 2 ns after it |

The stopped reference is a bench of its own because its 256 CKV edges at 50 steps a cycle would double cnt_tb's CPU.

**The other blocks' benches.** The benches of the other blocks of the reference cycle and of the oscillator path
(plain ngspice decks at one corner, schematic; `make bench-NAME CORNER=C`) are given in the table below, with their
stimulus, loads and figures; edges are taken at VDD/2, interpolated between time points. dco is a sign-off bench
(rows dco_low, dco_high, band_overlap, and the project's own twins of the three at ss, −40 °C and at ff, 125 °C, each
at 1.71 and 1.89 V), and so is count_path (the project's own rows count_capture and count_margin
at every corner, and their twins at ss, 1.71 V, −40 °C and at ff, 1.89 V, 125 °C, where process and temperature add
up); the others have no row (design reviews R2, R8, R12, R14 and R15 read the block benches' figures).

| bench | stimulus and loads | figures |
|---|---|---|
| ref_buf_tb (benches/ref_buf_tb.sp) | the 50 MHz reference from 50 Ω with 200 ps (10-90 %) edges, at 45 % and at 55 % duty, each into its own ref_buf with its own supply; FREF_P loads a kit inv_2 input and 10 fF, CLK_REF a kit clkbuf_4 input and 20 fF; EN from a kit buf_2, low from 115 ns (after the sixth reference cycle) for the last two | fref_p_width_ns (45 % first, then 55 %); t_fref_p_ns and t_clk_ref_ns, from the REFIN rise at 50 % to the output rise at 50 % (45 % duty); p_mw (45 % duty, three cycles); en_low_max_mv, the highest FREF_P or CLK_REF of either ref_buf while EN is low |
| snap_tb (benches/snap_tb.sp) | two snaps, CKV at 903.1 MHz (18 + 1/16 times 50 MHz) and at 453.1 MHz (9 + 1/16), so that the CKV phase against FREF_DLY moves by 1/16 of a period a reference cycle and 16 cycles sweep the phases 69 ps and 138 ps apart; the first of 17 cycles clears the state that the operating point left in the flops and is not counted; FREF_DLY at 50 MHz, high 5 ns, from a kit buf_2, CKV from a kit buf_4, both fed by pulses with 100 ps edges; START and CKG into tdc_align (10 fF on SP and SN, 40 fF on CKI), STB into a kit buf_4 and 10 fF; a supply each | ckg_per_cycle_min, ckg_per_cycle_max (CKG rises in each reference cycle, both snaps); t_arm_ps, the least delay from the FREF_DLY rise to the CKV rise that CKG took (its phase-step bracket echoed as text); t_stb_ns, the longest FREF_DLY rise to STB rise; p_mw, the higher snap supply power over the run |
| tdc_tb (benches/tdc_tb.sp) | START and CKG each from a kit buf_2 fed by a pulse with 100 ps edges, CKG's period 4 ps longer, so that the START-to-CKG delay D (between the two buf_2 inputs) grows by 4 ps a cycle from −120 ps to +316 ps; one cycle a 20 ns reference period; each Q loads a kit buf_1 input; decoded 12 ns after each START rise | step_ps, the least-squares slope of the 8 code transitions against code; window_ps, first to last transition plus one step; bubbles, codes that are not 1…10…0; offset_ps, D at the centre of code 4; p_mw, the TDC supply averaged over the sweep |
| count_path (benches/count_path.sp) | the count path on the transistor DCO, as pll_analog wires and loads it: the bias through its filters (BYP low) into the DCO; band and fine bits, EN, BYP and OEN through kit buf_2; CKV into snap, cnt_tspc, retime and out_buf with its 15 fF wire, CLKOUT into 0.5 pF and 0.1 pF; snap's CKG and START into the TDC; each retimed bit, REF_LOST and TDC output into a kit buf_1 input; pll_analog's other wire estimates; FREF_DLY from a kit buf_2 fed by a PWL with 100 ps edges, high 6 ns. Short runs of 16 ns with FREF_DLY low pick two sets of codes, near 900 MHz (the first band at or below 900 MHz at fine 0, found by every fourth band and then back down, and its fine code by two secant steps from fine 0 and 255) and the top of band 0 (fine 255), each with its period from the CKV rises after 9 ns. Each set then gets one run of 10 strobes 20 ns apart, FREF_DLY's rise k moved by less than a period so that it meets CKV at the phase k/8; the first strobe clears the operating point's state and is not counted. Where a run's phases leave a gap over a quarter of a period (the ring drifts by up to 1 % over its first tens of ns, so the short run's period can be off), it is made once more on the period between its own strobes, and only that attempt counts; where band 0's top is below 900 MHz the two sets are one run. The ring starts with one node low; 1 TΩ from every node to ground (rshunt) gives the DAC's switched-off nodes and the counter's dynamic nodes a DC path, without which the operating point fails at −40 °C (the frequency at slow is the same to six digits with it) | count_errors, strobes 2 … 9 of each run whose retimed count difference, mod 128, differs from the CKV rises between the two strobes' CKG rises (the CKV rise whose index the count gives; a CKV rise can lie within picoseconds of STB, so the STB rises are no reference), plus reference cycles with other than one STB rise; capture_margin_ps, the least of margin_before_ps (retime's STBP rise at VDD/2, where its masters close, less the last crossing of 10 % or 90 % of VDD by any counter bit before it) and margin_after_ps (the first such crossing after that rise, less it), over strobes 1 … 9 of each run, −1 where a counted run's phases leave a gap over a quarter of a period; phase_gap, the largest gap as a share of the period; stb_after_fall_ps, the latest STB rise after the CKV fall before it; f_near_900_mhz and f_top_mhz, CKV between the CKG rises of strobes 1 and 9 |
| r2_timing (benches/r2_timing.sp) | count capture from the reference to the logic's capture registers (design review R2): REFIN at 45 % duty into ref_buf; CLK_REF through a kit clkbuf_4 to seven kit dfxtp_1 for the capture registers; FREF_DLY from a kit buf_2 fed by a PWL a set delay after each REFIN rise, high 6 ns: cycle 0 settles the flops and is not measured, cycles 1 … 16 alternate the two ends of the DTC's range at the corner (slow 1.0 to 9.5 ns, fast 0.8 to 5.0 ns, tt 0.9 to 6.5 ns), cycle 17 takes its middle; CKV from a kit buf_4 with 100 ps edges in two runs, 443.75 MHz (50 MHz · (9 − 1/8)) and 268.75 MHz (50 MHz · (5 + 3/8), the band search's lowest band), each sweeping one CKV period in 8 cycles; snap, cnt_tspc, retime and tdc_align as transistors, each retimed bit through a kit buf_1 into a dfxtp_1, wire estimates as in pll_analog plus 5 fF on each count bit and 10 fF on the capture clock | setup_margin_ns, the least time from the last change of a count bit at a flop's D to the next CLK_REF rise at its CLK (against 1.5 ns); hold_margin_ns, the least time from a CLK_REF rise to the first change after it (against 0.3 ns); count_errors, cycles 2 … 17 whose captured count difference, mod 128, differs from the CKV rises between the two cycles' strobes, plus cycles with other than one STB rise; stb_after_fref_ns, the latest STB rise after its cycle's REFIN rise; worst over both runs and every measured cycle, each found to within a CKV eighth (0.28 ns at 443.75 MHz, 0.47 ns at 268.75 MHz); not modelled: the logic's clock tree, the DTC itself, the DCO's jitter |
| out_buf_tb (benches/out_buf_tb.sp) | CKV from a kit buf_2 fed by a 50 % pulse with 80 ps edges, at 900 and at 450 MHz, each into its own out_buf with its own supply; CLKOUT loads 0.5 pF (the clock tree) and 0.1 pF (its wire); EN from a kit buf_2, low at 24 ns | duty_900_pct, duty_450_pct (the high time of one cycle at 50 % over the mean period of four); t_rise_ps, CLKOUT 10-90 % at 900 MHz; p_mw, out_buf's supply at 900 MHz over eight cycles; en_low_max_mv, the highest CLKOUT of either out_buf from 1.5 ns after EN falls |
| dco (benches/dco.sp) | the bias cell feeds the DCO through its RC filters (BYP low); every band at fine codes 255 and 0, one band step (15 → 16 at fine 128) timed to 150 ns, then one start from a supply ramp (BYP high, as in WAIT_BIAS); band and fine bits, EN and BYP through kit buf_2; CKV loads a kit inv_4 input and 20 fF; the sweep runs start from the operating point, with one ring node held low at t = 0 as the ring's kick and the rails where the previous run ended; frequency from CKV rises 2 to 4, the step at most 1/50 of the previous, faster run's period | f_bBB_f255_mhz, f_bBB_f000_mhz and kdco_bBB_khz a band; f_low_mhz, f_high_mhz, overlap_min; p_mw (the DCO's supply at the run nearest 900 MHz) with f_p_mhz; bandstep_f_mhz, bandstep_drift_ppm, bandstep_settle_ns, vsn_min_v, dac_vdsat_v, dac_vbd_v (no rows); ramp_started, ramp_t_start_us; a band or ramp start that does not oscillate prints f_high_mhz = 0, f_low_mhz = 99999 and overlap_min = 0 |

### 4.6 Sequence and calibration (rtl/sequencer.sv, band_search.sv, dtc_cal.sv, kr_divider.sv, dtc_lms.sv, lock_det.sv)

The sequence runs on CLK_REF. Its states and cycle counts are given in the table below; the last column is the
cycle at which each state began in tests/rtl/tb_pll_top.sv (behavioural analog stand-in), 0.48 ms from reset to
LOCKED, as that bench prints it in its `sequence:` line under pytest (RTL; no record of its output is kept in
runs/).

| state | what it does | cycles | entered at |
|---|---|---|---|
| RESET | one cycle | 1 | 0 |
| WAIT_BIAS | the bias filter settles to 0.1 % (R8) | 2,048 | 2 |
| BAND_SEARCH | D = 0, CLKOUT gated; every band at fine 32 and 224: 16 to settle, 256 counted | 17,408 | 2,050 |
| SELECT | the band whose [N_lo, N_hi] holds T = FCW·256 nearest its middle; G_b and OTW_0 by the divider | about 72 | 19,460 |
| DTC_CAL | D alternating 0 and 192, the fine code on one of 8 codes a pair, drawn by a seeded LFSR; K̂_R, then K̂ and inv_k | 4,113 + 130 | 19,534 |
| ACQUIRE | R_R,I loaded from R_V, the integrator preloaded with OTW_0; left after 64 captures with integer error 0 | ≥ 64 | 23,780 |
| TRACK | LMS on; LOCKED after 64 cycles with \|φ\| < 3 TDC steps, then CLKOUT | - | 23,847 (LOCKED 23,911) |
| CAL_FAIL | no band holds the target, or DTC_CAL gives K̂_R of 0 or at saturation: fine 128, D 0, CLKOUT gated, STATUS.CAL_FAIL | left by reset, RESTART or an FCW write | - |

The rules out of the states are these. In ACQUIRE, a fine code on a rail for 16 cycles goes to SELECT with the
neighbouring band (a fault path), and 16,384 cycles without TRACK start the band search again (a second such
time-out in a row is CAL_FAIL). In TRACK, an integer error of 2 or more, or 32 of the last 64 TDC readings at 0 or 8
(either side; the window emptied at each entry into TRACK, design review V23), goes back to ACQUIRE with K̂_R kept.
A band hop (design review S1, V7) moves the band by one towards the centre when the fine code has stayed above 240
or below 16 for 256 cycles: the OTW is re-based to the new band's recorded frequency at the present one, and the
phase detector takes its ACQUIRE form, which keeps the count, until |φ| < 3 TDC steps (the lock detector's
threshold) for 64 readings in a row; from 1,024 cycles on, the first reading with integer part 0 and the TDC inside
its range also ends it (V48). Meanwhile LOCKED and CLKOUT stay up, the saturation window counts nothing, and the
integer rule is widened to an integer part of ±6. G_b is then re-measured from the hop (kept within ½ to 2 times the
record's). An FCW write in SELECT or later goes to SELECT (and skips DTC_CAL when K̂_R is valid). REF_LOST (no
strobe for 256 CKV edges) clears LOCKED asynchronously and gates CLKOUT at once; LOCKED is released through a
synchroniser on CLK_REF, and the sequence restarts from RESET when the reference returns (S4). No sequence waits
without a count: CAL_FAIL is a defined end state, left by reset, RESTART or a new FCW.

The arithmetic of each part is given below; N counts CKV edges over 256 reference cycles as the sum of the mod-128
differences of R_V.

    band search:  N_lo(b), N_hi(b) at fine 32 and 224;  K_DCO,b = (N_hi − N_lo)·fR/(256·192)
                  G_b = min(floor(786432/(N_hi − N_lo)), 16383)  (UQ10.4, fine LSB per UI per cycle, = fR/K_DCO,b)
    SELECT:       OTW_0 = 512 + floor((T16 − 16·N_lo)·G_b/4096),  T16 = floor(FCW·4096), clamped to 0 … 4095
    DTC_CAL:      E = R_V difference; A = ΣE over cycles with D = 0, B = ΣE over D = 192 (2,048 each)
                  K̂_R = round(49152·(A + B)/|A − B|)              (UQ12.8: 192·(A + B)/(|A − B|)·256/2)
    divider:      K̂ = round(K̂_R·2^16/FCW),  inv_k = round(2^29/K̂)  (restoring, 37 cycles a division, 22 for G_b)
    products:     on the divider's adder, shift-add, a multiplier bit a cycle: OTW_0 (14 steps), a hop's recorded
                  frequency (17 + 28), K̂_R's dividend 49152·(A + B) + floor(|A − B|/2) (17), a hop's ΔF16·T16 (17)
    sign LMS:     K̂_R ← K̂_R ± (K̂_R >> 13) for the first 16,384 cycles, then >> 15; the sign is sign(φ)·s,
                  s = +1 for PHRF < ½, where min(f, 1 − f) ≥ 2^−7 (f the FCW's fraction)
    wrap update:  on held channels, at each PHRF wrap, Δφ = mean of φ over the wrap cycle and the 3 after less the
                  mean of the 4 before; K̂_R ← K̂_R ± Δφ·K̂_R/2 (+ on the low side, − on the high side) (S3, V9)
    lock:         threshold = floor(3·ρ̂·inv_k/2^17) (3 TDC steps in Q.12 UI); LOCKED after 64 valid |φ| below it

The LMS step is a share of K̂_R: a step of K̂_R >> 6, as first planned, made K̂ random-walk behind the 73-cycle
divider and lose lock (doc/notes/rtl-lms-step.md, model-lms-step.md, logic-lms-step-walk.md).

### 4.7 The DTC (spice/dtc.spice, xschem/dtc_*.sch)

FREF_P runs down a 64-tap line of buffer stages (dtc_line); each tap has its own inverter into two 32:1
transmission-gate trees, even and odd, re-buffered after levels 2 and 4 (dtc_mux), which pick taps j and j+1 of
code = 4j + k; four tri-state slices on one self-loaded node (dtc_fine) put k/4 of a tap between them and buffer
the result to FREF_DLY. The line is gated in four segments of 16: segment s runs when j ≥ 16s − 4, so the edges
stop in the segment past taps j+1 … j+4 and every tap up to j+4 sees the same load whatever the code.

The code latch (dtc_latch) decodes the code before it latches it (design review V38): a ripple of kit ha_1 and the
slice and segment logic work on the code inputs, and 17 latches hold the result: ten dlxtp_1 for the tree selects
SE0 … SE4 and SO0 … SO4, four dlxbp_1 for the slice selects SA0 … SA3 with their complements SAB0 … SAB3, and three
dlxtp_1 for the segment enables EN1 … EN3; LE comes from a dfrtp_4 (48 kit cells in all). The latch is closed from
FREF_P's rise until LAST = T15 | T31 | T47 | T64 falls (the line is quiet) and open from then to the next rise. Kit
buf_4 drive SE and SO into their 233 µm tracks, and the tap select's spine makes their complements SEB0 … SEB4 and
SOB0 … SOB4 with kit inv_4, sized for their wires (91 to 117 fF extracted) and 32 gates each (doc/notes/dtc-spine-drivers.md).
So 31 selects leave the latch and the spine: SE, SO, SEB, SOB, SA, SAB and EN.

    delay(code) = t_dtc0 + code·step        (codes 252 … 255 all give code 252's delay: there is no tap 64)

The DTC is drawn (section 4.9). signoff/pll.toml lists it as one cell `dtc` with its layout key, so every bench of
signoff/pll.toml that holds the DTC simulates its capacitance-only extraction; its schematic (spice/dtc.spice over
the four leaf netlists) is what LVS matches, and spice/dtc_wires.spice holds the estimated wire loads that a run of
the schematic takes beside it (maaedgepredictclock/loopbench.py includes it wherever a netlist holds the four leaf
cells), since the leaf schematics carry none.

The dtc bench (benches/dtc.sp) drives the extracted DTC cycle by cycle as the logic does: one transient at 50 MHz,
after a warm-up cycle; cycle n's FREF_P rise at about 1 ns + (n+1)·20 ns; the code of cycle n set 2 ns after the
previous rise through a kit buf_2 a bit; FREF_P from a 50 Ω source with 200 ps edges, high 6 ns, through a kit
buf_2 and buf_4; FREF_DLY loaded by a kit inv_2 and 10 fF; trap with trtol = 1 under a 400 ps ceiling. The plain
run (every corner) takes codes 0, 255, 0, 32, 64, …, 224, 252; a mismatch sample takes codes 0 … 44, then up to
N = ceil(1111 ps/step) + 1. Its figures are defined in the table below.

| figure | definition |
|---|---|
| t_dtc0_ns | delay of code 0 (cycle 0) |
| range_ps | d(252) − d(0) |
| step_ps | least-squares slope of delay against code over the codes run (code 255 left out in the plain run) |
| inl_ps | max over c ≤ n of \|d(c) − d(0) − c·(d(n) − d(0))/n\|, n = ceil(1111 ps/step): one 900 MHz period |
| dnl_ps | max over c < N of \|d(c+1) − d(c) − step\| |
| rep_ps | \|d(0) after 255 − d(0)\| |
| latch_open_ns | least time from LAST falling to the next FREF_P rise, over the cycles run |
| latch_margin_ns | least time, over the windows run (0 → 255 and 255 → 0 among them), from the last of the 31 selects (SE, SO, SEB, SOB, SA, SAB, EN) to come within 5 % of its rail after LAST falls to the next FREF_P rise |
| p_mw | mean power of the DTC's supply over the plain run's cycles |


### 4.8 The phase-domain model (maaedgepredictclock/model.py)

The model takes the corner's block figures (the `model` bench measures them on transistors, section 5.4) and the
logic's constants, read by name from rtl/pll_pkg.sv (ALPHA_RST, BETA_SH_RST, LOOP_LATENCY, DITH_RST, C_OFF_RST,
LMS_SH0, LMS_SH1, LMS_GEAR0, LMS_HOLD_SH). Its equations are these.

    M1  band search   N_lo,b = floor(256·f32,b/fR), N_hi,b = floor(256·f224,b/fR); K_DCO,b = (N_hi − N_lo)·fR/(256·192);
                      G_b = min(floor(786432/(N_hi − N_lo)), 16383) (UQ10.4)
    M2  SELECT        T = floor(256·FCW); among bands with N_lo ≤ T ≤ N_hi the least |2T − (N_lo + N_hi)| (the lower
                      on a tie; none: CAL_FAIL); OTW_0 = 512 + floor((T16 − 16·N_lo)·G_b/4096), clamped to 0 … 4095,
                      T16 = floor(4096·FCW): the divider's product as rtl/sequencer.sv starts it (M20's form)
    M3  DCO           f(fine) = f32,b + (fine − 32)·K_DCO,  K_DCO = (f224,b − f32,b)/192
    M4  DTC           delay(D) = t0 + D·Δ + INL(D) (Δ, t0 the least-squares line of the measured codes);
                      K = Tv/Δ, K_R = K·FCW, ρ = τ/Δ, ρ̂ = round(256ρ)/256
    M5  loop gain     g = (K_DCO/fR)·G_b·(ρ̂/ρ)·(K/K̂); the rows take g·s with s from 0.70 to 1.36
    M6  open loop     A(z) = g·z^−L·(α + β/(1 − z^−1))·(z^−1/(1 − z^−1) + t_s/T_R),  z = e^(j2πf/fR),
                      α = ALPHA_RST/64, β = 2^−BETA_SH_RST, L = LOOP_LATENCY, t_s the mean delay(D) over the codes used
    M7  closed loop   H = A/(1 + A) (reference side and TDC), E = 1/(1 + A) (DCO side); the bandwidth is the first f
                      with |H| = 1/√2, the peaking the largest 20·log10|H|, over FCW 9 and 18 and the whole s spread
    M8  time domain   cycle by cycle in TRACK with the RTL's arithmetic: the dither LFSR, the prediction
                      y = (4096 − PHRF[15:4])·K̂[15:2], D = clamp(round(y) + c_off + d, 0, 255) with K̂ from two
                      rises before; the sampled phase ε_k (DTC transfer, DCO phase ψ_k, the DCO's frequency over the
                      delay, reference noise), the TDC n_k = clamp(floor(4.5 − ε_k·Tv/τ), 0, 8), the detector
                      x = 256·d − rem + ρ̂(n − 4) clipped to ±4ρ̂, φ = (x·inv_k) >> 17; the LMS at rise k+3 and the
                      wrap update (M8f); the divider's results new every 73 cycles; the PI filter, Sigma-Delta and the
                      DCO's phase ψ_(k+1) = ψ_k + (f(fine_k) − FCW·fR)·T_R + w_k; each lane's dither LFSR may start
                      at its own phase of the period
    M8f wrap update   on a held channel (min(f, 1 − f) < 2^−LMS_HOLD_SH), rtl/dtc_lms.sv's: a wrap is a φ_k whose PHRF
                      is below (f < ½, the low side) or above (the high side) that of the last valid φ, taken when the
                      4 φ before it are valid and no update runs; Δφ = (Σ φ_k … φ_(k+3) − Σ φ_(k−4) … φ_(k−1)) >>> 2
                      (Q7.12), m = min(|Δφ|, 4095), δ = (m·K̂_R) >> 13 (the 12 × 20 serial product, from K̂_R before
                      rise k+6); K̂_R ± δ within 0 … 2^20 − 1, + where (low side ? Δφ > 0 : Δφ < 0); a gap in φ among
                      φ_(k+1) … φ_(k+3) drops it; the new K̂_R from rise k+18 (φ_k taken at rise k+3, the product's
                      12 cycles after φ_(k+3)); held channels take no running LMS
    M9  spur          a_m = 2|X_m|/N of 2πψ over N = 65,536 cycles, mean removed; the spur is the largest
                      20·log10(a_m/2) dBc, m ≥ 1; a lane whose ψ strays more than 0.25 UI from its median reads 0 dBc
    M10 LMS           the cycle after which |K̂_R/K_R − 1| stays within 3 % to the end of 40,000 cycles, slowest lane
    M11 TDC floor     L = (2π)²/12·(τ/Tv)²/fR, against the model's in-band floor, the mean over 10 kHz … bw/2 of
                      (2π)²·S_q/2 with S_q the one-sided Welch spectrum of the quantization error q_k, on a known
                      step: M8d's quantiser at the corner's τ fed a seeded white ε uniform over its unclipped range
                      (|ε| < 3.5·τ/Tv, n = 1 … 7), 2^18 draws a channel (seed 11 + the channel's index),
                      q = ε + (τ/Tv)(n − 4); each spur channel with its own Tv and its own bw (M7 at s = 1); the
                      row's figure is |mean over the channels of 10·log10(floor/L)|, each channel's printed; the
                      jitter lane's in-loop floor (its q in M8 with device noise, the output's) is printed beside
                      it as tdc_floor_inloop_error_db, an information figure
    M12 device noise  spectra turned into seeded time sequences, X_m = √(S·fR·N/4)·(a + jb), x = irfft(X)/2π;
                      the DCO's increments w_k from its four paths, independent and summed, scaled by (f_v/f_osc)²:
                      S_φ = S_ring_inv + S_starve + S_dac + S_bias, with S_ring_inv = 3/ω²·[mean(Γ²·S_w) +
                      |mean(Γ·√S_fl)|²] (N1's own devices, VSN and VDP held) and S_starve, S_dac, S_bias = S_f/f²
                      (each shared device once: S_f = |df/dI_VSN·i_VSN + df/dI_VDP·i_VDP|² of its own devices, or
                      |kn·v_VBN + kp·v_VBP|² for the bias line); the reference's from ref_buf_dtc
    M13 LMS wander    (1 − PHRF)(K̂ − mean K̂)/K;  dither residue [INL(D) − INL(D − d)]/Tv
    M14s Sigma-Delta at the rises   fine_k = OTW_k/16 + e_(k−1) − e_k, so ψ_k = −K_DCO·T_R·e_(k−1): white,
                      S_φ = 2T_R·σ²·(2π·K_DCO·T_R)²,  σ² = (1 − 2^−8)/12
    M14 Sigma-Delta   the continuous phase (the CKV edges): the rises' ψ joined by straight lines, so M14s·sinc⁴(fT_R)
                      = 2T_R·σ²·K_DCO²·4sin²(πfT_R)·sinc²(fT_R)/f²
    M14t truncation   the loop filter's truncation below OTW's Q.4 (design review V29), t_k = the exact OTW less the
                      built one (LSB) in M8: at the rises (2π)²·S_(K_DCO·T_R·t)/(4sin²(πfT_R)), the row's figure with
                      M14's sinc⁴
    M15 spectra       S_φ = (2π)²·S_x of a sequence x in UI, one-sided Welch, 8,192 points
    M16 jitter        σ_t = √(∫ from 10 kHz to 25 MHz of S_φ df)/(2πf_v); the total is the RSS of the sources; the
                      DCO's σ_dco = √(Σ σ_k²) over its four paths, path k's share σ_k²/σ_dco²
    M17 shaping       the DCO's four paths (ring inverters, starving array and tail, fine DAC, bias line), the
                      Sigma-Delta and the filter's truncation through |E|²; reference and DTC, TDC, LMS wander and
                      dither residue through |H|²; at s = 0.70, 1.00 and 1.36, the worst kept
    M18 S3 drift      delay(D) − t0 scaled by 1 ± 0.10·k/N on a held channel (FCW 17 + 2^−10)
    M19 ramp records  f32,b(x) = f32,b,A + x·(f32,b,B − f32,b,A), the same for f224,b; x = 0 at the start extreme and 1
                      at the far one, linear over the ramp's cycles (supply and temperature together)
    M20 hop           F16(o) = 16·N_lo + floor((o − 512)(N_hi − N_lo)·21845/2^22), clamped to 0 … 2^18 − 1;
                      OTW_0 = 512 + floor((F16 − 16·N_lo)·G_b/4096), clamped to 0 … 4095, with F16 = T16 = floor(4096·FCW)
                      in SELECT and the old band's F16(o_now) at a hop (N_lo and G_b the new band's records);
                      measured G_b = min(floor(4096·|ΔOTW|/ΔF), 16383), ΔF = min(floor(|ΔF16|·T16/F16), 2^18 − 1),
                      kept within floor(G_rec/2) and 2·G_rec
    M21 ramp run      cycle by cycle from SELECT at the start extreme (M1, M2's band, M20's OTW_0): ACQUIRE, TRACK, the
                      lock detector, the loss-of-lock rules and band tracking with rtl/sequencer.sv's rules and counts
                      (HOP_N, HOP_HI, HOP_LO, HOP_ACQ, HOP_MAX, HOP_SLIP, SAT_WIN, SAT_WIN_N, RAIL_N, LOCK_N, ACQ_HOLD,
                      ACQ_MAX read by name): the saturation window of the last 64 readings, the hop's hold until
                      64 readings with |φ| below the lock threshold (or, from HOP_MAX on, one with integer part 0 and
                      n in 1 … 7), the integer rule at ±HOP_SLIP in it,
                      G_b's division in 23 cycles, the hop's in 92, each recorded frequency in 46 and OTW_0 in 15
                      (kr_divider); M8's detector with the integer part from the snap's arming boundary
                      (j = ceil(ε − (t_centre − t_arm)/Tv)) in both forms, ACQUIRE's loaded at its first capture; the DCO
                      of M3 on M19's records; the DTC an ideal line, the TDC and snap at section 5.3's tt figures,
                      K̂ = K, LMS off
    M22 ramp figures  drift_slips = Σ|round(ψ_end − ψ_lock)| + LOCKED falls after the first LOCKED (a run not LOCKED
                      before its ramp counts one, a run whose SELECT finds no band too); loop gain M5 with the G_b in use and the K_DCO of the band its OTW
                      drives; bw and peaking M7 at each run's least and largest gain; FCW 9.00626, 12.37, 17.99, both
                      ways, 20,000 cycles held, 400,000 ramped, 20,000 held
    M23 jitter holds  σ_e the rms of the sampled phase ε_k about the TDC's centre in the jitter lane (before the clip),
                      the half-window 4τ; the linear jitter (M16, M17) is the row's figure only where 3σ_e is inside the
                      half-window and the time-domain lane (M8 with device noise, its ψ at the rises through M15 and
                      M16) agrees within 1 dB with the linear figure of the same quantity at s = 1.00 (M14s and M14t
                      at the rises, design review V28); otherwise both are printed, jitter_valid = 0, and no
                      jitter_ps is given, so the row reads as not met (design review V19); the row's figure itself
                      is the continuous phase (M14, M14t with sinc⁴)

The spur channels are N ∈ {9, 13, 17} × f ∈ {2^−16, 1/64, 0.3, ½ − 2^−16, 1 − 1/64, 1 − 2^−16} (18 channels), started
from K̂ = K(1 ± 1 %), the accuracy of DTC_CAL, and read after LMS_GEAR0 + 8,192 cycles. The set holds the
near-integer fraction from both sides at each end of the range (just above 9 and just below 10, just above 17 and
just below 18, the range's top) and at N = 13 between them: the wrap update runs on its low side (PHRF rising, f just
above an integer) and its high side (PHRF falling, f just below one) with opposite signs, and the DTC spans K = Tv/Δ
steps, which halves from N = 9 to 18 (design review V30). A held channel (2^−16 and 1 − 2^−16) wraps once in its
65,536-cycle window, so its spur rests on one draw of the wrap update's TDC and dither error (V18): each is run at
three phases of the dither LFSR (0, 21,845 and 43,690 cycles; the cycles from reset to TRACK set it), and the worst
of the six runs (three phases, ±1 %) is the channel's figure. The LMS lanes are the twelve channels with min(f, 1 −
f) ≥ 2^−7, from ±30 %; jitter is taken at FCW 17.99. All of them run side by side in one batch of 87 lanes over
90,112 cycles, which costs about 5 % more than the 39 lanes of the channel set before (the loop's cost is per cycle);
the model takes 10 to 15 s of CPU a corner on a shared 8-core machine (runs/model-follows-rtl.txt). Random jitter is
an estimate from the simulated sensitivities and device noise (`.noise` and the ring's impulse sensitivity), never
from a noiseless run. The model does not simulate DTC_CAL (it takes its ±1 %) nor ACQUIRE's integer part outside the
S1 ramp. The S1 ramp (M19 to M22) holds the DTC and TDC at tt, runs neither LMS nor DTC_CAL, and interpolates the
band records linearly between the two measured extremes (the `drift` bench, section 5.1).

### 4.9 The drawn DTC (layout/dtc.tcl)

`make layout` runs `layout/dtc.tcl` in Magic: it draws the four parts (`layout/dtc_line.tcl`, `dtc_mux.tcl`,
`dtc_fine.tcl`, `dtc_latch.tcl`, each one procedure with loops over its regular parts and explicit coordinates),
places them and wires them into the one cell `dtc`, and writes `build/layout/dtc.gds`. From the bottom:

- the FREF_P, LAST and segment-enable tracks (five met3 tracks at 0.65 µm pitch under the latch) and the code pins;
- the code latch at the right, five rows, 62.94 × 14.08 µm, its top row of ten buf_4 (SE and SO) 28.98 µm long
  beside the line's end; SE and SO leave it on met2 at x 238.0 to 263.3, SA and SAB at x 264.5 to 287.1, and
  cross on met3;
- the 65-stage line at a 3.6 µm column pitch, and the 64 tap wires, straight met2, 1.0 µm, all alike (T5, T6 and
  T7 2.740 fF each, extracted);
- the tap select, its odd tree the mirror image of the even one: both trees' level-3 to level-5 node tracks on
  met3 over the p row, each between met3 VSS shields, with two met1 VSS lines in the n-p gap that mirror the SE
  and SO p-gate tracks, and risers of one length (doc/notes/dtc-select-rebalance.md,
  doc/notes/dtc-select-odd-fringe.md); in its spine the kit inv_4 that make SEB and SOB, with SE and SO no longer
  side by side (a met1 VSS shield between them below the n row) and SEB and SOB side by side once, above the p
  row, where the inv_4's pins leave no room for a shield (doc/notes/dtc-spine-drivers.md);
- the fine segment beside the select's outputs A and B, which run on met4 in shielded channels over their own
  tracks, 181.13 µm each from the select's via3, with a met4 VSS shield between their rises
  (doc/notes/dtc-ab-rise-drc.md).

met2 spines at both sides tie the parts' met1 rails. The cell is 311.4 × 123.9 µm: 38,582.46 µm² (`dtc.area_um2`),
with 5,000.56 fF of wiring (`dtc.wiring_fF`) (design run build/E-dtc, runs/dtc-spine-drivers.txt, extracted;
build/M-dtc reads its tap_step to the digit). Every net that a bench probes is labelled: T0 … T63, LAST and the selects SE0 … SE4,
SO0 … SO4, SA0 … SA3, SAB0 … SAB3, EN1 … EN3 in the cell, and the parts' inner nets M[2], E2[0], X, LE and the
selects' complements SEB[0 … 4], SOB[0 … 4] (`xline_m[2]`, `xmux_e2[0]`, `xfine_x`, `xlatch_le`, `xmux_seb[0]` … in
the flat extraction). `make layout-png` draws doc/img/dtc_layout.png from the GDS (layout/dtc_png.py, KLayout); the
PNG was drawn with the spine-driver change (commit 5e5b7f1), the cell as it now is.

![The drawn DTC](doc/img/dtc_layout.png)

`signoff run signoff/dtc.toml` judges the drawn cell alone: Magic's full rules and the kit's KLayout deck, LVS,
capacitance-only extraction, and four rows at every corner on the extracted cell, the locked range_drawn and three
of the project's own (design review V38 to V40). Its checks and rows are given in the table below, from design run
build/M-dtc of this change, extracted: the sign-off run of signoff/dtc.toml on this tree (its spec/values.csv and
spec/table.md, drc and cells folders). Its fault's figures are given after the table. The clean-clone CI of commit
bbf49ec (runs/ci-bbf49ec.txt, extracted) gave SIGNOFF PASS for signoff/dtc.toml, its fault caught, with every figure
of the table the same (section 3).

| check or row | result (design run build/M-dtc of this change, extracted) |
|---|---|
| drc | Magic's full rules: no errors; the kit's KLayout deck: 0 items |
| lvs | netgen: circuits match uniquely against spice/dtc.spice over the four leaf netlists |
| pex | capacitance only |
| range_drawn (≥ 2,222 ps, locked; benches/dtc_drawn.sp: code 252 less the first code 0) | 4,966.65 / 6,295.78 / 3,957.28 ps at tt / slow / fast |
| history (≤ 1 ps, the project's: a code-0 cycle after a code-255 cycle against one after code 0; benches/dtc_drawn.sp) | 0.33 / 0.33 / 0.45 ps |
| latch_margin (≥ 1 ns, the project's: the last of the 31 selects within 5 % of its rail, to the next FREF_P rise, in every window; benches/dtc_drawn.sp) | 5.913 / 3.241 / 7.698 ns |
| tap_step (≤ 5 ps, the project's: \|I1 − I2\| / 2 over codes 20, 24 and 28; benches/dtc_dnl.sp) | 1.17 / 0.88 / 0.085 ps |

benches/dtc_drawn.sp runs codes 0, 0, 255, 0 and 252 (five reference cycles) under a 100 ps step ceiling, so that
the sub-ps history row does not rest on the time step (doc/notes/dtc-history-step.md): under the dtc bench's 400 ps
ceiling the same cell read history 0.67 / 0.71 / 0.93 ps, latch margin 5.910 / 3.230 / 7.706 ns and range_drawn
4,965.95 / 6,296.03 / 3,956.96 ps, and signoff/dtc.toml gave SIGNOFF PASS (design run build/E-dtc,
runs/dtc-spine-drivers.txt, extracted). The layout fault dtc_tap_wire (tests/faults/dtc_tap_wire.patch: tap wire
T6 detoured on met3, 2 × 100 µm, which both rule decks and LVS pass; T6 13.40 fF from 2.75) is aimed at tap_step
and reads 18.125 / 23.27 / 15.455 ps at tt / slow / fast on the patched cell, caught at every corner (build/E-dtc,
runs/dtc-spine-drivers.txt, extracted); in build/M-dtc it reads 18.125 and 23.27 ps at tt and slow. The same
runs' DNL over codes 20 to 28 (benches/dtc_dnl.sp, no row) is 1.329 / 1.807 / 1.277 ps at tt / slow / fast.

The balance of the tap select is given in the table below: the node capacitances of both trees and of A and B, each
the sum of every capacitor on the net, to ground and coupling (Magic, capacitance only; "mirror" is the largest
difference between a node and its mirror image in the other tree). Its figures are those of runs/dtc-select-balance.txt
(the select alone, design run build/A-mux2, and the cell, build/A-dtc1, extracted), which runs/dtc-spine-drivers.txt
reads again on the cell with the inv_4 spine (build/E-dtc: levels 3 and 4 and A to B unchanged).

| node | as first drawn (fF) | balanced (fF) |
|---|---|---|
| level 3, even / odd / worst mirror | E3 6.892 to 6.904 / O3 8.050 to 8.054 / 1.158 | 11.180 to 11.201 / 11.184 to 11.205 / 0.004 |
| level 4, even / odd / worst mirror | E4 8.669 / O4 10.532 / 1.863 | 16.585 / 16.592 / 0.007 |
| A / B, the select alone | 29.531 / 31.553 | 54.638 / 54.656 |
| A / B in the cell, A to B | 41.510 / 43.985, 4.817 | 74.381 / 75.056, 0.715 (under 1 fF) |

B's 0.68 fF over A in the cell is the fine segment's inputs and B's longer met2 into it. Levels 1 and 2 were not
redrawn (within 0.068 and 0.058 fF of their mirrors). The shields cost wire: the delays at codes 20 to 28 are about
110 ps longer at slow than as first drawn.

The selects' settling at slow, each to within 5 % of its rail after LAST falls, is given in the table below (ns;
signoff run signoff/dtc.toml, design run build/E-dtc of the spine-driver change, runs/dtc-spine-drivers.txt,
extracted; 0 means that the select did not leave its band). The latest is SOB0 in the 255 → 0 window, 3.15 ns
after LAST; with kit inv_1 in the spine it took 7.38 ns, past the next FREF_P rise, and history and latch_margin
read 8.72 ps and −1 ns (the bench's flag) at slow (commit 0ec8b62, build/E-base; doc/notes/dtc-select-settling-spine.md).

| select | 0 → 255 | 255 → 0 |
|---|---|---|
| SE0 … SE4 | 0 0 0 0 0 | 0 0 0 0 0 |
| SO0 … SO4 | 3.06 2.86 2.85 2.76 2.72 | 2.34 2.27 2.26 2.24 2.23 |
| SEB0 … SEB4 | 0 2.60 2.59 2.54 2.51 | 2.11 2.06 2.06 2.04 2.42 |
| SOB0 … SOB4 | 2.96 2.73 2.70 2.61 2.58 | 3.15 2.89 2.87 2.76 2.71 |
| SA0 … SA3 | 1.80 1.88 1.92 1.90 | 2.05 2.05 2.10 2.15 |
| SAB0 … SAB3 | 2.13 2.10 2.07 1.96 | 1.90 1.88 1.86 1.70 |
| EN1 … EN3 | 2.28 1.90 1.87 | 1.87 1.70 1.68 |

SE keeps its code from 0 to 255 and no longer leaves its band: SE and SO now couple 2.4 to 3.6 fF (from 55.2 to 56.5)
and SEB and SOB 27.4 to 29.6 fF (from 53.7 to 55.5), extracted (runs/dtc-spine-drivers.txt). The cost is SO, whose
shield and rails add 12 fF, so it settles 0.09 to 0.22 ns later than with the spine at inv_1.

The loop's dtc bench (benches/dtc.sp, section 4.7) on this cell at slow, with mismatch samples 1 and 2 (design run
build/E-pll-dtc-slow, `signoff sim signoff/pll.toml dtc --corner slow --samples 2`, runs/dtc-spine-drivers.txt,
extracted) gives the figures in the table below; samples 3 to 8 of dtc_inl and the tt and fast runs were not made
there. The clean-clone CI of commit bbf49ec made them all (section 3): range 4,966.62 / 6,295.23 / 3,956.79 ps, the
step at slow 24.977 ps and the INL of samples 1 to 8 5.96 to 8.28 ps (samples 1 and 2 the same as below), extracted.

| figure at slow | plain run | sample 1 | sample 2 |
|---|---|---|---|
| step (dtc_step: at most 40 ps) | 24.977 ps | 25.144 ps | 25.014 ps |
| INL (dtc_inl: at most 15 ps) | - | 8.115 ps | 8.276 ps |
| DNL | - | 5.944 ps | 3.414 ps |
| range (dtc_range: at least 2,222 ps) | 6,295.23 ps | - | - |
| rep_ps (code 0 after 255 against code 0) | 1.71 ps | - | - |
| latch_margin_ns, latch_open_ns | 3.252 ns, 6.394 ns | - | - |
| power | 0.615 mW | - | - |

As first drawn (commit a3f8304) the cell's two trees were not alike and its selects were driven by a dlxtp_1's Q,
an ha_1's sum and kit inv_1, each into two 233 µm met1 tracks (design review V37 to V39). Its tap intervals
alternated 85.8 / 117.1 ps at slow (tap step 15.65 ps, DNL over codes 20 to 28 5.18 / 8.51 / 3.63 ps at tt / slow /
fast), the loop's dtc deck at slow read step 25.07 ps and INL 9.15 and 16.44 ps in samples 1 and 2 (design run
build/xdtc, runs/dtc-layout.txt), range_drawn read 4,992.48 / 6,333.77 / 3,975.89 ps and a code-0 cycle after code
255 was 13.97 ps faster at slow than one from rest (design run build/signoff/dtc, runs/dtc-layout.txt); with the
select balanced but the old drivers, samples 1 and 2 read 13.11 and 7.46 ps (build/A-xdtc-slow,
runs/dtc-select-balance.txt), and with the latch redrawn but the spine at inv_1, history read 7.01 ps and
latch_margin −1 ns at slow (build/B-dtc, runs/dtc-select-drivers.txt); all extracted.

## 5. Verification

### 5.1 The benches of sign-off

Every row is judged by `signoff run signoff/pll.toml` at every corner that it names. Every bench of it that holds the
DTC simulates the drawn cell's capacitance-only extraction, the other blocks their schematics (section 4.7). The
benches and their CPU at the slow corner (tt and fast beside it) in the clean-clone CI of commit bbf49ec
(runs/ci-bbf49ec.txt) are given in the table below: the loop and settle benches' ngspice CPU (`cpu_s`, the record's
header), the model bench's (`blk_cpu_s`, its command log), and for the deck benches, whose logs print no CPU, the
wall of each run from its run folder's file times (report.json gives each check's seconds, not each run's). That CI
ran beside four design runs of the loop and settle benches for its first 45 minutes (and beside a signoff/dtc.toml run
for its first 4), so its times are upper bounds for the commit alone; the loop, settle and dtc runs fell mostly in
those minutes. The figures of older runs name them.

| bench | made of | rows | CPU a run at slow | budget |
|---|---|---|---|---|
| loop | its own calibration, a 2-cycle pilot, one 16-cycle main run (18 full-deck cycles), one ngspice at a time | lock_tt, lock_corners, count, correction_sign, power, model_agreement, and the project's own loop_code_trend | 1,796 s of ngspice (tt 2,096 s, fast 2,415 s); before this change, on the schematic DTC, 3,169 s (tt 3,911 s, fast 4,191 s; the clean-clone CI of commit 081c736, runs/ci-081c736.txt) | 4,000 s: met at every corner |
| settle | its own calibration (with the counter's fit), no pilot, 36 cycles from 0.05 UI on the side of the standing error and a preset 300 ppm off, one ngspice at a time | settle, and the project's own settle_windows and settle_end_phase | 2,107 s of ngspice (tt 2,287 s, fast 2,540 s); before this change, with its 2-cycle pilot on the schematic DTC, 3,790 s (tt 4,239 s, fast 4,653 s; the clean-clone CI of commit 081c736) | 4,000 s: met at every corner |
| dtc | the extracted cell: 11 range codes a plain run; 48 codes a mismatch sample at slow | dtc_range, dtc_step, dtc_inl | the plain run 225 s of wall (tt 229 s, fast 258 s); the eight samples at slow, two at a time, 433 to 857 s of wall each (samples 1 and 2 857 and 794 s, 7 and 8 462 and 433 s); no CPU figure; before: the plain run and samples 1 and 2 side by side 1,413.4 s of user CPU, 283 s of wall plain and 566 s a sample (design run build/E-pll-dtc-slow, runs/dtc-spine-drivers.txt, extracted); on the schematic 216 to 274 s of CPU plain, 457 to 637 s a sample (KLU; runs/cpu-levers-6.txt) | 5 min: the plain runs within it, every sample over, as wall |
| dco | every band at two fine codes, a band step, a supply-ramp start; seven runs (the three corners, ss at −40 °C and ff at 125 °C at both supply ends) | dco_low, dco_high, band_overlap, and the project's own twins of the three at ss, −40 °C and ff, 125 °C | 146.0 s of user CPU at slow on the present DCO (fast 393.2 s; `make dco-crossings`, six runs side by side, runs/dco-crossings.txt); before its range fix: 88 s of wall (tt 93 s, fast 302 s) in that CI, 222 s of CPU at slow (tt 213 s, fast 908 s, its supply-ramp start 582 s of it: runs/dco-cpu-fast.txt) | 300 s: met at slow, over at fast |
| count_path | short runs of 16 ns that pick the codes (5 at slow), then one run of 10 strobes (about 190 ns) near 900 MHz and one at the top of band 0, one ngspice at a time | the project's own count_capture and count_margin, and their twins at ss, −40 °C and ff, 125 °C | 474 s of user CPU (tt 526 s, fast 672 s, ss at −40 °C 300 s, ff at 125 °C 936 s with a band scan of 12 bands that is now 6), each beside five to eight other simulations (design runs build/cp/a-*, runs/cpu-slow.txt) | none in the plan |
| model | the block measurement (section 5.4), then the model, one ngspice at a time | bandwidth_low, bandwidth_high, peaking, jitter, spur, lms, tdc_floor, and the project's own jitter_slow | 303 s of ngspice (tt 307 s; the model itself 8.2 to 8.3 s); at fast the CI's run stopped in its DTC deck after 154.5 s of ngspice, and design run build/M-model-fast, after the fix and alone beside the CI's last minutes, took 529 s of ngspice, 540.8 s of user CPU and 544 s of wall; the fault's rerun at slow 337 s of ngspice; before this change, on the schematic DTC, 538 s (tt 596 s, fast 748 s; the clean-clone CI of commit 081c736) | 900 s: met |
| logic | cocotb + Icarus, 17 cases around the cycle model | logic_bench | 97.9 s (`cpu_s`), no corners | 5 min: met |
| logic_reset | Icarus, pll_top | logic_reset | under a second of wall, no corners | 1 min: met |
| drift | every band at fine 32 and 224 on transistors at both S1 extremes (−40 °C at 1.89 V, 125 °C at 1.71 V; one after the other), then the model's ramps (M19 to M22) | drift_hold, drift_gain_low, drift_gain_high, drift_bandwidth_low, drift_bandwidth_high, drift_peaking (the project's own, at tt) | 159 s of ngspice at tt in that CI (160 s of wall; its rows are at tt only: no slow run), the model 10.4 s; before: 406 s of CPU (371 s of ngspice; design run build/D4-drift-tt, runs/loop-cycle-budget.txt) | 600 s: met |
| bias_release | two `.op` runs of the bias cell a point, as built and with the start-up's injecting device's drain tied to its source | bias_release_inject and bias_release_vbn (4 seeds, at tt: a sampled row that names no corners runs at tt), their twins bias_release_inject_corners and bias_release_vbn_corners without samples at every corner (design review V46), bias_release_sense (the project's own) | its 44 runs (every corner, end and seed) 13 s of wall side by side; before: about 20 s at slow for its 4 ends and 4 seeds (runs/dco-bias-rebuild.txt) | none in the plan's section 7 |
| bias_startup | a 10 µs supply ramp of the bias alone with the DCO's loads | bias_start_vbn (the project's own) | about 1 s of wall a corner; before: 3 to 4.5 s of CPU a corner (runs/fault-bias-start.txt) | 30 s: met |

`signoff run signoff/dtc.toml` judges the drawn DTC alone (section 4.9), at every corner, with two benches on the
extracted cell: dtc (benches/dtc_drawn.sp: codes 0, 0, 255, 0 and 252, five reference cycles under a 100 ps step
ceiling; rows range_drawn, history, latch_margin) and dnl (benches/dtc_dnl.sp: code 19, then codes 20 to 28, ten
reference cycles; row tap_step). In the clean-clone CI of commit bbf49ec it took 220 s for its spec group and 139 s
for its fault (report.json's seconds; drc 10 s, lvs and pex 4 s each), its six runs side by side at CI's start: dtc
192 / 175 / 216 s and dnl 204 / 189 / 209 s of wall at tt / slow / fast (the run folders' file times). The same
configuration under the dtc bench's former 400 ps ceiling took 1,147.6 s of user CPU and 424 s of wall with three
workers, its fault included, beside other sessions' runs (design run build/E-dtc, runs/dtc-spine-drivers.txt), and
the dtc decks under the 100 ps ceiling 123 / 114 / 133 s of CPU at tt / slow / fast by plain ngspice (build/E-diag,
the same record). `make check` runs it before `signoff/pll.toml`.

The faults are reruns too, after the benches: each is a patch whose first lines say that it is a deliberate test
bug, applied by signoff to a copy of the tree and aimed at a short row, which it must fail at every corner that the
row names. The four faults are given in the table below. In the clean-clone CI of commit bbf49ec every one was
caught (signoff/pll.toml's three in 352 s, the model bench's rerun at slow for bias_filter_bypassed 351 s of wall;
signoff/dtc.toml's in 139 s); the figures are that CI's where the row says so, else those of the named design runs.

| fault (configuration) | the slip | row it is aimed at | figures |
|---|---|---|---|
| bias_startup_wrong_node (signoff/pll.toml; tests/faults/bias_startup_wrong_node.patch) | the bias start-up device MS3's drain on the NMOS diode node vn instead of the PMOS mirror gate vp | bias_start_vbn, the bias alone from a supply ramp (benches/bias_startup.sp, seconds a corner), every corner | 60 µs (not started) at every corner, against 25 µs: the clean-clone CI of commit bbf49ec (schematic), as runs/fault-bias-start.txt |
| lms_sign_inverted (signoff/pll.toml; tests/faults/lms_sign_inverted.patch) | the running sign-LMS update's sign inverted in rtl/dtc_lms.sv | logic_bench (no corners) | `failures = 9`: the clean-clone CI of commit bbf49ec (RTL), as run build/logic/r24-fault |
| bias_filter_bypassed (signoff/pll.toml; tests/faults/bias_filter_bypassed.patch) | the gate of MBN, the NMOS half of the bias filter resistor RN's bypass switch, on VDD instead of BYP, so RN is shorted after WAIT_BIAS too | jitter_slow, the project's own: the model's jitter at slow alone (at most 15 ps, as the locked jitter row), so that the fault reruns one model bench | the model at slow 31.14 ps against 6.26 ps without the fault (the bias line 30.51 against 0.81 ps, L(1 MHz) of the bias line −107.98 against −120.70 dBc/Hz): the clean-clone CI of commit bbf49ec (model on the DTC extracted, the other blocks schematic); before, 31.14 against 6.28 ps in design runs build/F-model-slow and build/M-model-slow on commit 0d807ed with the DTC as first drawn, the model run again on their blocks.json with the DTC's transfer the straight line through its end codes (runs/fault-bias-filter.txt; model on the schematic bias and DCO) |
| dtc_tap_wire (signoff/dtc.toml; tests/faults/dtc_tap_wire.patch) | tap wire T6 detoured on met3, 2 × 100 µm, which both rule decks and LVS pass | tap_step, every corner | 18.125 / 23.27 / 15.455 ps at tt / slow / fast in the clean-clone CI of commit bbf49ec (extracted), as in design run build/E-dtc (runs/dtc-spine-drivers.txt); in the loop's dtc deck at slow on the balanced select before the latch and spine redraw it moved the INL of samples 1 and 2 from 13.11 and 7.46 to 26.07 and 23.58 ps (build/F-xdtc-slow, runs/dtc-select-balance.txt, extracted) |

The coarse-tap fault of the schematic DTC (one coarse tap with doubled fan-out in spice/dtc.spice) and its row
spur_slow went with the drawn cell, since the benches no longer read spice/dtc.spice. The flow bench has no fault
yet: its rows are not met.

Two command benches print figures of their own beside their rows' (`name = number` lines in their command logs,
and dco_convergence its settling profile as comment lines; each exits non-zero when a simulation fails or a figure
is missing). The bias release bench (`python3 -m
maaedgepredictclock.biasbench`, design review V12) runs one `.op` of the bias cell as built and one of a copy in
which the start-up's injecting device's drain is tied to its source, so that it carries no current and every
device keeps its place (a mismatch sample draws the same values in both runs). That copy is a measurement
fixture, not a fault; its `.op` starts from the first run's node voltages (`.nodeset`), because a beta multiplier
without its start-up also has a zero-current solution. The dco_convergence bench (`python3 -m
maaedgepredictclock.dcoconvergence`, design review V24; `--run-us 0.4` for a short try) builds its decks with the
loop bench's own functions and options (loopcal's dco_cal_top, dco_case, kick_setup, DCO_OPTIONS, TRAN_STEP and
TRAN_MAX; loopspice's includes), so it measures the decks that the loop bench runs: the DCO with VBN and VBP from
the bias as built (BYP low), at the band and fine code that loopcal.choose_band picks for 899.5 MHz, started from
kick_setup's ring rails. Two runs of 3 µs from that one start, at the loop bench's step rule and at half of it
(ceiling and initial step), give its figures; where the halving misses 20 ppm (HALVING_BAR_PPM), a third run at a
quarter of the step says whether the next smaller ceiling meets it. The two benches' figures are given in the
table below.

| bench | figure | what it is |
|---|---|---|
| bias_release | `inject_ratio` | the start-up's injecting device's drain current over the core branch current (M3's) |
| bias_release | `vbn_shift_pct`, `vbp_shift_pct` | \|VBN − VBN with the start-up removed\| / VBN in %, and the same for VBP |
| bias_release | `sense_ratio` | the sense device's saturation current at the core's gate voltage over its pull-up's current |
| bias_release | `vbn_filter_pct` | \|VBN − the VBN diode's voltage\| / VBN in %: the leak through the filter resistor RN |
| bias_release | `vs_mv`, `vbn_v`, `vbp_v`, `icore_ua` | the sense node, the two lines and the core branch at the operating point |
| dco_convergence | `dco_step_halving_ppm` | f(half step) − f(loop bench's step) over the run's last third, in ppm of the latter |
| dco_convergence | `dco_f_Xus_mhz` | the frequency of the 100 ns window that ends at X µs (1, 1.5, 2, 3) |
| dco_convergence | `dco_settle_10ppm_us` | the time after which the drift stays under 10 ppm a reference cycle (and 2 ppm) |

Every bench reads its waveforms with maaedgepredictclock.rawfile (`read_raw`, `read_raw_plots`). An ngspice raw
file is one or more plots, each an ascii header (Title, Date, Plotname, Flags `real` or `complex`, No. Variables,
No. Points, Variables: one line a vector with its index, name and type, then `Binary:` or `Values:`) followed by its
data. Binary data are little-endian IEEE doubles, point by point, one double a variable for a real plot and two
(real, imaginary) for a complex one; ascii data are, for each point, its index and then one value a variable
(`re,im` for a complex plot), separated by white space. Where a file holds several plots (several analyses in one
`-r` run, or files appended) `read_raw` returns the last. Units are the simulator's: seconds, volts, amperes,
hertz. The measurements (maaedgepredictclock.measure: crossings, frequency, ppm error, counter errors, correction
sign, power) are plain functions on numpy arrays in the same units (power in watts); each checks its input and
raises ValueError saying what is wrong (empty or unequal arrays, NaN, time going backwards, a window with too few
edges or samples, a level never crossed).

### 5.2 The loop bench

The loop bench (`maaedgepredictclock/loopbench.py loop`) runs the corner's whole transistor deck, the DTC extracted
and the other blocks schematic, with the logic co-simulated (d_cosim, Verilator), started in lock (design review
V2). It runs its decks one after the other, one ngspice process of one thread, and simulates 18 full-deck reference
cycles a corner (the plan's section 7: at most 20 with the pilot, design review V33; doc/notes/loop-cycle-budget.md).
Every DCO, calibration, snapshot and loop deck uses one integration method and one step rule: trap, KLU, ngspice's
default tolerances, a time step of at most 20 ps (design review V24; halving it moves the DCO by the figures of
runs/dco-convergence.txt). The loop decks find their operating point with no plain Newton and no source stepping,
by gmin stepping first and ngspice's transient operating point last (`LOOP_OPTIONS`): the transient operating point
alone, which had served the schematic DTC, stopped with "timestep too small" on the redrawn code latch, drawn or
schematic, where gmin stepping converged in 8 to 51 s of CPU on cut copies of the failed decks
(doc/notes/loop-op-drawn-dtc.md). The whole benches first ran on this setting in the clean-clone CI of commit bbf49ec
(runs/ci-bbf49ec.txt), where every loop and settle deck found its operating point at every corner. The analysis below
is that of this change (doc/notes/loop-sigma-delta-phase.md, design review V41 to V45), and the figures of section
3's loop and settle rows are those of that CI, read by it.

1. **Calibration at the corner**, on the transistor blocks: the bias and DCO at bands 0, 4 and 8 (fine 128) give
   the bands near the target (the target lies in band 3 / 2 / 4 at tt / slow / fast; the dco bench measures every
   band), three bands at fine 0, 128 and 255 the band whose fine range holds FCW·fR nearest its middle and K_DCO; the DCO then settles at the code below the estimate (the snapshot every loop deck starts from,
   doc/notes/loop-dco-drift.md), and the codes around it are measured from the snapshot. The reference buffer and
   DTC at codes 0 and 192 give the step Δ, so K̂_R = T_R/Δ and K̂ = K̂_R/FCW, and the time from a reference rise's
   start to REFIN's VDD/2 crossing and from REFIN to CLK_REF. The loop decks hold the snapshot's nodes at the
   operating point with B-sources that carry nothing for t > 0 (`.ic` cost four times as much an operating-point
   iteration, doc/notes/loop-op-ic-cost.md), and cnt_tspc's dynamic nodes S_i the same way at VDD (the count 0):
   where the snapshot holds CKV high, CK is low and they float, and gmin stepping fails at slow and fast
   (doc/notes/count-capture-strobe.md).
2. **One open-loop pilot** of two reference cycles of the loop's own deck with the hold bit set, from that snapshot,
   the start that the main run shares. It measures CKV's frequency at the held code over the cycle from rise 0 to rise
   1 and its offset from the DCO deck's calibration (`pilot_offset_ppm`), the change of its frequency between the same
   12 ns window after each rise (`pilot_drift_ppm_per_cycle`: not a drift figure, design review V45; the settle
   bench's behavioural oscillator, which cannot drift, read −39.6 / +1.4 / +35.1 ppm a cycle on it in the clean-clone
   CI of commit 081c736), the TDC step τ from its eight stages' crossings, and where the samples fall. The preset is
   then set from the pilot's cycle and the near codes' slope (OTW_0 to 1/16 LSB), ρ̂ = τ/Δ, and the reference is
   shifted so that the first sample the logic uses (rise 2, beyond the pilot: rise 1's phase carried on with the code
   the logic set for rise 2), net of its dither and rounding residue, sits in the middle of TDC code 4. The middle
   comes from the pilot's in-window samples; a sample at full scale carries only a bound half the TDC window from it
   (n = 8: the middle at most δ − 4τ after FREF_DLY; n = 0: at least δ + 4τ), and the corner's prior moves onto such
   a bound where it lies beyond it; bounds that contradict each other (a reading that wraps at the snap's arming
   edge) are not used (`tdc_middle`, design review V44). The main run must start from an in-window sample: where its
   first sample reads the TDC at full scale the bench prints its figures and exits non-zero.
3. **One main run** of 16 reference cycles: ACQUIRE at the first rise after the reset; a −0.05 UI reference step at
   rise 4 and +0.05 UI back at rise 11 (design review V4, V41). The latency is 3, so the fine code of the interval
   after rise r carries the samples up to rise r − 3: the first step reaches the DCO after rise 7, and the intervals
   of rises 1 to 7 hold no stepped sample. They give `lock_error_ppm`, the least-squares frequency of CLKOUT's edges
   over rises 1 to 7 with the Sigma-Delta's own phase removed (step 4; design review V42; the raw figure is printed
   beside it as `lock_error_raw_ppm`), and `power_mw`. The fine word before the ΣΔ must move the right way in every
   cycle that carries a step and not yet the next (rises k + 3 to the next step's k + 2, to the run's end for the
   last): for the first step against the mean of the words that carry only no-step samples, for the second against
   the last word before it reaches the loop (`sign_errors`: a cycle whose word moved the wrong way or did not move;
   `sign_wrong` and `sign_zero` printed apart). Every strobe of the main run and of the pilot is checked against the
   counted edges on the waveform (`count_errors`).
4. **The Sigma-Delta's own phase** (`sigma_delta_phase`, design review V41, V42): K_DCO × (fine − OTW) integrated
   over the code intervals, from the F and OTW words that the run saves, each interval starting 0.6 ns after its
   CLK_REF rise, from rise 1 on (at rise 0 the OTW still holds its reset value). It is removed from every CLKOUT edge
   before the lock figure and the output phase are read. A code more than one LSB from its word, a missing or
   non-finite value, or a word that is no multiple of 1/16 fails the bench. K_DCO is the deck's own fine-code step
   (`code_figures`: the least-squares slope of CKV's frequency in each code interval of the main run on the code,
   with a common linear trend; printed as `kdco_deck_khz`); where the run holds one code, the near codes' slope
   stands in and the bench says so (design review V44).
5. **Model agreement**: CLKOUT's lead over the lock window's own least-squares line, the Sigma-Delta's phase
   removed, at every reference rise from the first step's arrival at the DCO to the run's end (rises 7 to 15: eight
   cycles), against the model's response to the same words: model.step_response on the registers that the bench
   wrote, with its Δ and t0, τ from the pilot and `kdco_deck_khz` as K_DCO, whose `response_sd_free_ui` is the
   stepped run less the unstepped one, each without its own Sigma-Delta phase. `step_error_pct` is the RMS
   difference as a share of the 0.05 UI step (model_agreement, at most 20 %), and `dead_loop_pct`, the model's RMS
   alone, is what a loop that corrects nothing would read. On the calibration of CI 081c736 the model alone gives a
   dead loop 36.9 / 41.1 / 36.4 % at tt / slow / fast (K_DCO 706 / 463 / 784 kHz a code; model,
   doc/notes/loop-sigma-delta-phase.md). On transistors, live, the clean-clone CI of commit bbf49ec read
   `step_error_pct` 9.55 / 20.62 / 3.91 % and `dead_loop_pct` 33.5 / 38.7 / 34.8 % (the DTC extracted, the other
   blocks schematic): met at tt and fast, not met at slow, where both pilot samples read the TDC at zero and the main
   run started at +0.057 UI (signoff/pending: model_agreement); opened, the record of `make open-loop` at tt reads
   36.86 % (runs/loop_open-tt.txt, the schematic DTC, an export of commit d5bea8c), so the row tells the two apart.
6. **Bias and drift** (design review V45): every loop deck saves VBN and VBP (`vbn_v`, `vbp_v` and their drift in µV
   a cycle, from the cycles' means). The frequency trend of CKV is printed for each group of code intervals with the
   same fine code after the same previous code (a code step kicks VBN for some 70 ns, V25), and `code_trend_ppm`,
   the largest |trend| over the groups of at least 3 cycles in ppm of the target a cycle, is the project's row
   loop_code_trend (at most 3 ppm a cycle at every corner): 1.77 / 0.26 / 2.76 ppm a cycle in the clean-clone CI of
   commit bbf49ec, met, with VBN drifting 0.33 / 1.87 / 0.38 µV a cycle (the DTC extracted, the other blocks
   schematic).

Each bench runs its own calibration and simulates what it reports: nothing is shared between benches (design
review V35). `python3 -m maaedgepredictclock.loopbench reread RUN_DIR MODE` reads a run's figures again from its
raw file and the inputs saved beside it (MODE_state.json), with no simulation; the bench itself never reads them
back.

The settle bench (`loopbench.py settle`) runs the same deck with the oscillator and the counter behavioural,
fitted at the corner: the oscillator (dco_beh) to the corner's own DCO measurement (a line f0 + kf·fine through the
band's three points), the counter to a short run of the transistor counter (cnt_tspc) at the target frequency, each
bit's rising and falling delay from the CKV fall that steps it, its edges and its high level at the corner's supply
(doc/notes/settle-count-fit.md, doc/notes/count-capture-strobe.md). It has no pilot (design review V43): its preset is the line's, moved 300 ppm off the
target (+300 ppm at tt and fast, −300 ppm at slow: `preset_offset_ppm`, design review V17), and its placement comes
from known quantities: one short deck of dco_beh alone gives its first CKV rise, the run's rises follow from the
Sigma-Delta's codes, FREF_DLY at rise 2 follows from the DTC's calibration at the first code that the logic sets,
and the TDC's middle is the corner's prior. ρ̂ is the corner's prior TDC step (29.5 / 37.6 / 23.2 ps, the loop
bench's pilots in the clean-clone CI of commit 081c736, schematic) over the calibrated DTC step, and the main run
prints its own step (`tdc_step_ps`). It starts from a 0.05 UI phase error on the side of the standing error that
the preset makes, φ = −0.05 UI for +300 ppm and +0.05 UI for −300 ppm (`settle_phase0`), inside the TDC's window at
every corner, so that a loop that corrects nothing reads about 300 ppm. It runs 36 reference cycles, and its rows
are these:

- settle (locked, at most 100 ppm): the least-squares frequency error of CKV over the last 16 cycles, raw
  (`lock_error_sd_free_ppm`, with the Sigma-Delta's phase removed, is printed beside it);
- settle_windows (the project's, at most 20 ppm): the difference between the frequency errors over the last two
  8-cycle windows (CLK_REF rises 19 to 27 and 27 to 35), least squares over the oscillator's rises with the
  Sigma-Delta's phase removed with kf (`settle_window_a_ppm`, `settle_window_b_ppm` printed);
- settle_end_phase (the project's, at most 1 step): the largest |φ| that the detector reads over the last 8 cycles,
  in TDC steps of the run's own step (its mean printed too).

In the clean-clone CI of commit bbf49ec (runs/ci-bbf49ec.txt; behavioural oscillator and counter, the DTC extracted,
the rest schematic) settle read 13.74 / 22.77 / 21.03 ppm at tt / slow / fast, met; settle_windows 56.94 / 2.65 /
35.68 ppm, met at slow only; and settle_end_phase 2.68 / 2.21 / 2.94 TDC steps, missed at every corner. Both project
rows are in `signoff/pending`; the main run printed its own TDC step as 29.53 / 37.65 / 23.63 ps. On this loop filter
(α = 5/64, β = 2^−11, latency 3) a preset 300 ppm off holds a standing phase error of about 0.069 UI that decays over
the slow pole near β/α = 1/160 a cycle: the model (model.run_loop at each corner's settle calibration of CI 081c736)
gives the last 8 cycles' largest |φ| as 2.09 / 2.37 / 2.90 TDC steps at tt / slow / fast after 36 cycles and 1.18 /
0.95 / 1.03 after 200 (doc/notes/loop-sigma-delta-phase.md, model), so settle_end_phase was not expected to be met
within 36 cycles; what would meet it (an integrator preloaded with the preset's error, a gear with a larger β while
settling, or a run of some 200 cycles) is not built. `make open-loop CORNER=…` records the loop bench's runs and the
settling run with the loop opened (the hold bit set), in `runs/`; no row reads them. `make loop-full CORNER=…` runs
the whole transistor loop from a 0.1 UI phase error for 60 cycles, recorded in `runs/`.

The loop and settle benches' script is `python3 -m maaedgepredictclock.loopbench` (every command of
signoff/pll.toml), in six parts, given in the table below.

| module | what it holds |
|---|---|
| maaedgepredictclock/loopbench.py | the entry point: the runs' schedule (`schedule`, the steps and windows), the bench's main sequence (`main`) and the figures read again (`read_main`, `reread`) |
| maaedgepredictclock/loopspice.py | the bench's constants, the corner that signoff set, a deck's includes (header, leaf netlists, the levels above, the kit std cells), one ngspice run at a time, the reference source |
| maaedgepredictclock/loopcal.py | the calibration at the corner (the DCO's band, code and near codes, the DTC, the counter's fit), the integration method, and the DCO's start that every later deck takes up (the ring start, the snapshot) |
| maaedgepredictclock/loopdeck.py | the closed-loop deck: pll_analog or its copy with behavioural stand-ins, the logic through d_cosim and its register words, the saved vectors |
| maaedgepredictclock/loopplace.py | the main run's start: the reference rises, the open-loop pilot, the TDC middle, the settling run's preset and placement |
| maaedgepredictclock/loopanalysis.py | the figures from the raw files: lock, count, correction sign, bias, the Sigma-Delta's own phase, the model agreement |

Beside signoff, tests/test_loopbench.py shows what signoff's kind `models` does not check for the closed-loop
benches: the loop deck holds only transistor blocks (below pll_analog no B, E, F, G or H source, no XSPICE
instance, no switch, no ideal source), while the settling deck does use the behavioural oscillator and counter
it is meant to use; each bench reads its corner's header (a header whose temperature is not the corner's is
refused, and the decks include exactly the header and netlist that signoff gave); and a failed simulation makes
the command exit non-zero. It reads the leaf netlists of `make netlists` (build/sch) and fails where they are
missing.

### 5.3 The logic bench

The logic bench (`python3 -m maaedgepredictclock.logicbench`, tests/logic/) runs pll_top, the APB3 registers and
all of the logic, in Icarus under cocotb, in a loop with the analog's cycle model (maaedgepredictclock/plant.py),
one reference cycle a CLK_REF period of 20 ns. Before rise k the logic is given the plant's TDC thermometer and
count of cycle k−1; after rise k the plant runs cycle k with the DTC code that the logic gave after rise k−1 and
the band and fine code that it gives after rise k (they reach the DCO 2 ns after the rise). The plant's
equations for cycle k, times from the reference rise, are

    f(b, fine) = s·(f32_b + (fine − 32)·(f224_b − f32_b)/192)        s: the DCO's scale, 1 unless a case drifts it
    t_dly      = t0 + g·(min(D_k, 252)·Δ + INL(D_k))                 g: the DTC's gain, 1 unless a case drifts it
    m_k        = the first CKV rise after t_dly + t_arm               the snap's arming boundary
    r_k        = t_edge(m_k) − t_dly,   n_k = clamp(floor((r_k − t_w0)/τ), 0, 8),   tdc_q = n_k ones from bit 0
    R_V,k      = (m_k + c0) mod 128,    REF_LOST when 256 CKV edges pass with no strobe

The figures of each corner are given in the table below (typed from the committed runs; a blocks.json given with
`--blocks tt=FILE,...` replaces the DCO, DTC and TDC figures).

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| f32_b, f224_b | bands 0..31 | bands 0..31 | bands 0..31 | dco bench, design runs of commit 8c75735: the line through fine 0 and 255 |
| t0, Δ | 0.702 ns, 19.735 ps | 0.925 ns, 24.676 ps | 0.522 ns, 15.864 ps | dtc bench r3-tt, r4-slow8, r3-fast (runs/dtc-redesign.txt) |
| τ | 29.1 ps | 37.0 ps | 23.1 ps | tdc_tb (doc/notes/tdc-stage-step.md) |
| t_arm, centre t_w0 + 4τ | 134, 384 ps | 170, 488 ps | 106, 305 ps | snap_tb at tt (doc/notes/snap-arming-margin.md); slow and fast scaled by τ |

The cases and their results are given in the table below, from design run build/logic/r23 on the logic as it landed
(doc/notes/logic-bench-first-runs.md; the run's own output is not kept in runs/, and two logic commits, b397ec9 and
4abed62, came after it). Limits are counts of cycles and every random draw has a fixed seed. The bench prints each
check with its figure and last `failures = N`; the clean-clone CI of commit bbf49ec records `failures = 0`
(runs/ci-bbf49ec.txt; 081c736's the same), not the per-case figures, and the 81 checks of the 18 cases are the plan of
tests/logic/cases.py (PLAN), not a run's count. The rows of band_hop_* and k_far_off are from design run build/R-logic
(`failures = 0`).

| case | review | checks | result |
|---|---|---|---|
| cold_start_tt, _slow, _fast (FCW 12.37, 17.99, 9.3) | R3 | SELECT's band, LOCKED within 30,000 cycles, K̂_R and K̂ within 3 %, CLKOUT gated until LOCKED, CKV edges over 1,024 cycles within one of FCW·1,024, no TDC reading at 0 or 8 | LOCKED at 23,897 / 23,908 / 23,897 cycles; K̂ +0.05 / +0.03 / +0.83 % |
| dtc_step_spread (30 ps and 11.3 ps DTC steps) | R3 | LOCKED, K̂ within 3 % from the reset registers | K̂ +0.10 / +0.03 % |
| lms_plus30, lms_minus30 (fast, 465 MHz, test mode) | R1 | K̂_R within 3 % by 20,000 cycles and held | from cycle 2,112 / 2,912 of TRACK |
| acquire_offsets_64 | R6 | 64 FCW writes, each with a random counter offset and CKV phase, LOCKED within 3,000 cycles, no new search | 64 of 64 in 283 to 375 cycles |
| dtc_cal_integer_channels (FCW 10, 10 + 2^−16, 12.37) | S2 | K̂_R within 3 % after DTC_CAL | −0.00 / +0.07 / +0.10 % |
| dtc_drift_held (FCW 12 + 2^−8) | S3 | the DTC's gain drifts 10 % after lock: K̂_R follows within 3 %, LOCKED kept | +0.46 %, LOCKED kept |
| ref_stop | S4, R14 | LOCKED low, REF_LOST set and CLKOUT gated with no clock edge; RESET and WAIT_BIAS when the reference returns | 1 ps after REF_LOST |
| no_band (every band at half its frequency) | R14 | CAL_FAIL, STATUS and the pin, CLKOUT gated, fine 128 | CAL_FAIL at cycle 19,496 |
| fcw_write_locked (12.37 → 12 + 2^−16) | R5 | SELECT and ACQUIRE with no new search, LOCKED, K̂ = K̂_R/FCW | LOCKED 343 cycles after the write |
| loop_latency | R4 | the fine code first moves LOOP_LATENCY rises after the step | 3 |
| band_rail (a 13.8 % DCO step) | fault path | the next band from the records, LOCKED again | band 9 → 10 |
| band_hop_slower, band_hop_faster (FCW 17.99; K_DCO ∓13 % off the records, then a ±12 % drift over 96,000 cycles) | S1, V7, V48 | one band a hop, LOCKED and CLKOUT kept every cycle, edges within two | 2 hops / 1 hop, LOCKED kept (the logic before V48's hold: 1,064 / 679 cycles without it; doc/notes/hop-acquire-hold.md) |
| k_far_off (K̂_R walked to 4 K_R after lock and held) | V23 | LOCKED falls, high in at most 5 % of the held cycles | falls 846 cycles into the walk, 0.0 % (before the window: never, 100 %; doc/notes/logic-locked-with-k-off.md) |
| captured_counts | R2 | every captured R_V and thermometer against the plant's | 0 mismatches in 703,315 |

With tests/faults/lms_sign_inverted.patch applied to a copy the bench prints `failures = 9` (run
build/logic/r24-fault; again 9 on the logic with the saturation window and the hop's hold, design run
build/R-logic-fault, where cold_start_tt's k_tracked now reads LOCKED 0 beside K̂_R +182 %). The reset test (`make
logic-reset`, tests/rtl/tb_reset_x.sv) prints `lost_reference_reads = 0` (a reset released in the step of a rise,
both orders, V22; doc/notes/logic-reset-at-rise.md) and `unknown_outputs = 0`.

### 5.4 The model bench and its block measurement

The `model` bench (`python3 -m maaedgepredictclock.modelbench`) first measures the blocks on transistors at the
corner (maaedgepredictclock/blocks.py, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), writes them to blocks.json,
and then runs the model of section 4.8. The measurements are these.

| block | what is simulated | figure |
|---|---|---|
| DCO | bias and DCO, every band at fine 32 and 224 | f32, f224 of each band |
| DTC | FREF_P rise to FREF_DLY rise through ref_buf, snap as the load, a code a reference cycle: a warm-up cycle at code 0 (where every other DTC deck finds its operating point: at fast the redrawn cell's operating point at code 252 was not found in the clean-clone CI of commit bbf49ec; commit 8896df8), code 252 (every tap's time), one cycle at code 8 so that the latch's history after code 252 is not read (doc/notes/dtc-history-model.md), and codes 8 to 12 | the transfer over one 450 MHz period, reconstructed from the tap times, one offset per tree and tap 2's fine weights |
| TDC | the eight stages after one START rise | the step τ, the slope of the stages' crossings |
| DCO noise: ring inverters (ring_inv) | `.noise` of N1's short-circuit current at 12 bias points over one cycle, N1..N3 and the shared rails VSN and VDP held at their transient values, VBN and VBP held (only the node's own stages, bank units and buffer gate reach N1); 24 charge kicks of 2 fC against a twin run without them, fitted by a Fourier series | ISF, S_φ = 3/ω²·[mean(Γ²·S_white) + \|mean(Γ·√S_flicker)\|²], the three nodes incoherent |
| DCO noise: starving array and tail (starve: XMN0, XRS0, XMP0) and fine DAC (dac: reference chain, units, switches, the fine bits' buffers) | df/dI into VSN and into VDP by ±20 µA of DC on the held-bias deck (the ISF's coherent mean over the stages); one `.noise` with VBN and VBP held, N1..N3 held at one bias point and VSN and VDP at their cycle means, output df/dI_VSN·i(VSN) + df/dI_VDP·i(VDP), split by ngspice's per-device noise vectors; the ring's own devices' share of it is left out (counted per node) | S_φ = S_f/f² each, every shared device once |
| DCO noise: bias line (bias) | df/dVBN and df/dVBP by ±2 mV; `.noise` of the bias cell and filters loaded by the DCO (its ring and rails held), each kit res_xhigh_po (RN, RP) stood in by a linear resistor of its operating-point value, since the kit's body resistor is behavioural and noiseless in ngspice (doc/notes/model-resistor-noise.md) | S_φ = S_f/f² |
| DCO noise: the whole, as a check | one `.noise` of the DCO and its bias cell with every device noisy (the stand-ins as above), read at the held rails and grouped by device as the shared paths are | starve + dac + bias measured apart against the whole's same groups, in dB |
| reference path | each stage of ref_buf and the DTC's path at its edge's bias point: `.noise` over slew | time jitter at the output scale |

The decks run one after the other, one ngspice process of one thread (blocks.NGSPICE_AT_ONCE = 1;
tests/test_blocks.py, doc/notes/model-bench-cpu.md): 307 / 303 s of ngspice CPU at tt / slow in the clean-clone CI
of commit bbf49ec (runs/ci-bbf49ec.txt), where the run at fast stopped in its DTC deck after 154.5 s, and 529 s at
fast in design run build/M-model-fast after the fix; before this change, on the schematic DTC, 596 / 538 / 748 s (the
clean-clone CI of commit 081c736, runs/ci-081c736.txt). With the DCO's noise split by path the bench took 339 / 308 /
607 s in design runs build/B-model-tt, -slow and -fast beside other developers' runs (runs/dco-noise-paths.txt). The
split adds about 12 s at slow: the sensitivity deck runs 8 cases where it ran 4 (21.1 s), and the tail and whole
`.noise` decks take 0.6 and 0.7 s. Its block figures by corner are given in the table below. They come from the model
bench's own print in the run folders of that CI at tt and slow and of build/M-model-fast at fast, and the DCO's noise
by path from build/B-model-* (the DTC extracted, the other blocks schematic; runs/ci-bbf49ec.txt holds the rows'
figures only, not the blocks').

| figure | tt | slow | fast |
|---|---|---|---|
| DCO range | 312.3 to 1003.5 MHz | 300.2 to 949.7 MHz | 345.6 to 1040.2 MHz |
| band and fine code at 900 MHz | 0, 106 | 0, 99 | 1, 151 |
| DTC step, D(0) | 19.69 ps, 864.8 ps | 24.95 ps, 1,139.9 ps | 15.68 ps, 638.1 ps |
| TDC step | 28.86 ps | 37.02 ps | 23.00 ps |
| ISF rms / dc | 1.590 / −0.980 | 1.362 / −0.637 | 1.915 / −1.098 |
| L(1 MHz), ring before the split (thermal, flicker) | −100.0 dBc/Hz (−104.5, −101.9) | −102.1 dBc/Hz (−106.0, −104.4) | −98.9 dBc/Hz (−104.7, −100.1) |
| bias line at 1 MHz before the split | −120.5 dBc/Hz | −120.7 dBc/Hz | −119.8 dBc/Hz |
| L(1 MHz) by path: ring inverters (thermal, flicker) | −100.4 dBc/Hz (−104.9, −102.3) | −101.2 dBc/Hz (−105.9, −103.0) | −100.4 dBc/Hz (−104.6, −102.5) |
| L(1 MHz) by path: fine DAC, starving array and tail, bias line | −101.0, −111.2, −120.3 dBc/Hz | −103.6, −113.3, −125.1 dBc/Hz | −98.2, −111.4, −119.6 dBc/Hz |
| L(1 MHz), the DCO (four paths) | −97.5 dBc/Hz | −99.0 dBc/Hz | −96.0 dBc/Hz |
| the shared paths against one `.noise` of the whole (sum at 1 MHz; largest over 10 kHz to 25 MHz) | −0.08 dB; 0.15 dB | −0.05 dB; 0.10 dB | −0.05 dB; 0.09 dB |
| df/dVBN | 2,959 MHz/V | 1,779 MHz/V | 3,718 MHz/V |
| df/dI into VSN, into VDP | −219.2, +0.13 kHz/µA | −167.2, +6.33 kHz/µA | −221.7, +0.80 kHz/µA |
| CPU of ngspice (with the split) | 307 s (339 s) | 303 s (308 s) | 529 s (607 s) |

The ring inverters' flicker part is above their thermal part at 1 MHz at every corner, so the flicker corner is above
1 MHz, against the plan's 100 kHz (signoff/pending: dco_noise). Path by path, the whole deck reads the starving array
0.7 to 1.3 dB above its own deck at 1 MHz: with VBN held, XMN0's gate stays at AC ground. It reads the bias line 12 to
13 dB below bias_noise's. Above 300 kHz, kn·VBN keeps a floor of about 2 Hz²/Hz, which is the array's own noise
reaching VBN through XMN0's gate (72 % XMN0 and 18 % XRS0 at 1 MHz at fast). So the bias path counts that part a
second time: 0.57 ps (RSS) of its 1.17 ps at fast, 0.015 ps of the total. The sum agrees because the DAC dominates
it (doc/notes/dco-noise-paths.md). On the drawn DTC's extraction D(0) reads 171 / 224 / 127 ps
later at tt / slow / fast than in the model bench's older design runs on the schematic DTC as it then was (693.5 /
916.1 / 511.6 ps, build/mi-C, runs/model-rebuilt-isf.txt, before the DCO decks moved to trap, design review V24), and
the step within 0.3 ps of theirs.

Under the coarse-tap fault of the schematic DTC (tap T6 with a second copy of its load; a fault that went with the
drawn cell in this change, section 5.1) the measured transfer at slow moved by under 0.6 ps at codes 0 to 20 and
by 45 to 47 ps from code 28 on; its INL over one 900 MHz period went from 2.7 to 22 ps and the model's spur from
−41.4 to −22.5 dBc (runs build/blocks/last-fault-slow against last-slow). The
reconstruction misses a change confined to one tap's own mux path (measured code by code, codes 21 to 27 move up
to 19 ps more): signoff/pending, model_dtc_transfer.

## 6. Set-up

The machine needs ngspice 45, xschem, Magic, Netgen and KLayout (for the drawn DTC), Verilator, Icarus Verilog,
Yosys (for `make cells`), OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` (for `make flow`), the SKY130 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib, pytest,
pytest-xdist and cocotb, and **`signoff`**, the project's sign-off tool (`signoff help`). `.ci/run` installs what it
can by name and fails if a tool is missing.

The main commands are given below; `make help` prints every target with what it needs and how long it took in the
run it names.

    make help        # every target, what it needs and its time, each time with the run (runs/) that gave it
    make loop        # the main job: the closed loop at tt on transistors, started in lock; shows each simulation's
                     # start, end and CPU as it runs, prints the figures, draws doc/img/lock_transient.png
    make test        # pytest on the netlists and the d_cosim model (it does not draw the layout)
    make check       # the test command: builds everything (the layout too), runs pytest, then `signoff run` whole
                     # on every configuration in signoff/ (dtc.toml, then pll.toml); it fails if any of them fails
    make datasheet   # doc/datasheet.md and its plots from the whole sign-off run in build/signoff of this commit
                     # (.ci/run makes it after make check); it refuses a partial run or one of another commit

`make check` is what `.ci/run` calls. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off; a last
line of SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off. `.ci/run`
took 4,822 s (80.4 min) and 31,370 s user + 192 s sys of CPU on a clean clone on 8 cores, alone on the machine, in
the clean-clone CI of commit 7c845f3 (runs/ci-7c845f3.txt, exit 0, the datasheet made): within the 100 minutes a
developer's machine is held to and the plan's 36,000 s of CPU, 0.4 min over the plan's 80 minutes and over the
specification's 30 (signoff/pending: budget_ci_time). The CI of commit 3893ce8 took 4,710 s (78.5 min) and 27,835 s
(runs/ci-3893ce8.txt) and that of commit c39b853 6,200 s (103.3 min) and 39,299 s (runs/ci-c39b853.txt), all three
on the same benches with the same figures to the digit: this machine's speed spreads by 1.3×. The pll spec group
took 4,078 s; the count path at fast started after the loop and settle benches, took 754 s of wall and ran last. The
CI of commit 6fc6edc took 3,586 s (runs/ci-6fc6edc.txt) without the count path bench. `make test` took 32 s in the
CI of commit 7c845f3 with 8 jobs (320 passed), and 39 s with `TEST_JOBS=2` before (runs/make-times.txt).
The loop bench that `make loop` runs took 2,577 s of ngspice CPU at tt, one ngspice at a time, in the CI of commit
7c845f3 (2,211 s in that of commit 3893ce8); on the schematic DTC, before the drawn one, its design run
build/L4-loop-tt, started through `signoff sim` beside five to nine other simulations, took 4,844 s (81 min) of
wall and 3,867 s of user CPU (runs/loop-cycle-budget.txt). In `make loop` a missed row is printed as its figure, and
a bench that gives no figure or a plot that is not drawn fails it.

Other targets: `make all` (netlists, layout and cosim: 11.3 s from an empty build/, runs/make-times.txt), `make
netlists`, `make layout` (the drawn DTC, build/layout/dtc.gds), `make layout-png`, `make cosim`, `make bench-NAME
CORNER=tt|slow|fast` (one bench of `signoff/pll.toml` at one corner, e.g. `bench-dco`, `bench-dtc`, `bench-settle`,
`bench-bias_tb`), `make loop-full CORNER=tt`, `make settle CORNER=tt`, `make open-loop CORNER=tt`, `make
startup-sweep`, `make dco-convergence`, `make dco-crossings` (the dco bench at the twelve crossings of tt, ss and
ff with both supply and temperature ends) and `make cpu-slow` (recorded in `runs/`), `make logic-reset`, `make rtl-lint`,
`make cells` (the logic's cell count, Yosys + ABC), `make flow` (the logic through the stock sky130hd OpenROAD flow, timed at slow and fast), `make rtl-identity REF=commit` (the test mode against a given
commit's logic, recorded in runs/rtl-identity.txt) and `make phase-noise BLOCKS=file` (the model on a blocks.json,
drawing doc/img/phase_noise.png).

## 7. Layout of the tree

The folders are given in the table below.

| folder | what |
|---|---|
| `xschem/` | leaf cells, one block a file, with symbols |
| `spice/` | the levels above the leaf cells: `dco`, `dtc`, `tdc`, `pll_analog`; `dtc_wires` (the schematic DTC's estimated wire loads); `spice/behav/` holds the behavioural oscillator and counter of the settling run |
| `layout/` | the drawn DTC: `dtc.tcl` and its four parts (Magic Tcl), `dtc_png.py` (its plot) |
| `rtl/` | the loop's logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks of every block, and the `make loop` script |
| `maaedgepredictclock/` | measurements, the raw-file reader, the closed-loop benches, the plots |
| `tests/` | pytest; own inputs in `tests/cases/`, planted faults in `tests/faults/`, the logic's Icarus benches in `tests/rtl/` |
| `signoff/` | `pll.toml`, `dtc.toml` (the drawn DTC alone), the locked `pll.limits.toml` and `dtc.limits.toml`, `pending` |
| `doc/` | `design_review.rst`, `notes/` (each design failure, its cause and fix), `img/` |
| `runs/` | recorded results of the long make targets and design runs, failures too |
