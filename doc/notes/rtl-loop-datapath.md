# rtl: the per-cycle datapath, its equations, formats and timing (for the datasheet's sections on the loop)

The equations and timing that opened rtl/phase_acc.sv (and, before them, rtl/phase_det.sv and rtl/loop_filter.sv),
written again for the datapath of the logic's timing rework (design review V32, V29). The datasheet takes them in later.

## Prediction (rtl/phase_acc.sv)

Cycle k: R_R,k = k·FCW (integer part mod 128), PHRF_k its 16-bit fraction, and the DTC code

    D_k   = clamp(round((1 − PHRF_k)·K^) + c_off + d_k, 0, 255)
    rem_k = (1 − PHRF_k)·K^ − round((1 − PHRF_k)·K^)        (−0.5 ≤ rem_k < 0.5 steps)

The product takes the top 12 bits of PHRF and K^ to 6 fraction bits (UQ8.6), a 13 × 14 multiplier, the one product
of that stage (1 − PHRF is registered with R_R, from the accumulator's next value): the prediction is off by less than 2^−12·K^ + 2^−6 steps (0.07 step at K^ = 207, about 1 ps), a
deterministic error that the TDC reads like DTC INL; D and rem come from the same product, so rem is exact for the
D that was sent. d_k is seeded dither: a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) advanced four
bits a cycle; mode 1 gives d = b0 − b1 in {−1, 0, +1}, mode 2 gives d = b0 + b1 − b2 − b3 in {−2 .. +2}.

Timing, one register stage for each cycle of look-ahead: acc_q after rise j holds R_R of cycle j+2; stage 1 after
rise j holds D (the dtc_code flop, the code that faces the DTC), rem, d and R_R,I of cycle j+1; stage 2 after rise
j holds rem, d and R_R,I of cycle j, which the phase detector captures at rise j+1. D is clamped but rem and d are
not corrected for a clamp: the DTC range (R11) keeps a valid configuration off the clamp. Out of ACQUIRE and TRACK
the dtc_code flop takes the sequence's code instead (DTC_CAL's alternation, else 0; rtl-codes-from-flops.md).

## Phase detector (rtl/phase_det.sv)

    ACQUIRE: φ_k = (R_R,I + 1 − R_V,k) + x_k/K^
    TRACK:   φ_k = clip(x_k, ±4ρ^)/K^,    x_k = d_k − rem_k + ρ^·(n_k − 4)   (DTC steps)

in UI. R_V,k is the captured 7-bit count; the integer difference is taken mod 128 as a signed number. A later CKV
edge gives a larger TDC count n_k, or in ACQUIRE an edge index one lower, and so a more positive φ (CKV lags).
Division by K^ is a product with inv_k = round(2^21/K^). On the first valid capture in ACQUIRE the integer
difference is stored (R_R,I loaded from R_V, R6). With slip_sign in TRACK an integer part other than 0 reads
full scale on its own side (R1).

One product a path: x·inv_k = (d·256 − rem)·inv_k + (n − 4)·(ρ^·inv_k), bit for bit the product of the first
loop.

- At the capture (rise k+1) the register takes the raw words, the TDC count n decoded from the thermometer (the
  input is stable 10 ns before the rise), x0 = d·256 − rem, and the first product p0 = x0·inv_k (rem and d come
  from phase_acc's stage-2 flops).
- ρ^·inv_k is registered every cycle (ρ and inv_k are static: the product of a change is in use one rise later,
  with the same inv_k as p0), and 3ρ^·inv_k, an add of it and its double, one rise after it.
- At rise k+2: (n − 4)·ρ^·inv_k is a choice of 0 to 4 times ρ^·inv_k (two of them shifts, one the registered
  triple), added to or taken from p0 (Q.29 UI). The TRACK clip is decided on x = x0 + (n − 4)·ρ^ itself, in DTC
  steps (14 bits), beside that sum, and selects ±4ρ^·inv_k; clip(x)·inv_k = clip(x·inv_k) as inv_k > 0.
- φ is Q7.12 (the sum >>> 17); phi_lf is φ limited to ±8 UI (Q3.12) and 0 when the cycle is not valid, the loop
  filter's input, registered in the same flop stage.

## Loop filter (rtl/loop_filter.sv)

The PI of the first loop, OTW_k = OTW_0 + G_b·(α·φ_k + β·S_k), S_k = S_(k−1) + φ_k, in the form

    OTW_k = OTW_0 + A·φ_k + G_b·T_k,   A = (α + β)·G_b,   T_k = β·S_(k−1) = S_(k−1) >>> β_sh

so that the per-cycle path holds the two products A·φ and G_b·T, each from flops, in parallel into one adder.

| word | format | formed |
|---|---|---|
| φ (phi_lf) | Q3.12 UI, 16 b | phase_det's flop |
| G_b | UQ10.4, 14 b | register (test mode) or the sequencer; copied into the filter every cycle |
| A | UQ11.12, 23 b | (α·G_b)·4 + (G_b·2^8) >> β_sh, registered every cycle (a 6 × 14 product) |
| S | Q15.12 UI, 28 b, saturating | S_k = S_(k−1) + φ_k, held on the rails (anti-windup) |
| T | Q3.16 UI, 20 b, limited to ±8 UI | S_k >>> β_sh, registered with S_k |
| OTW | UQ8.12, 20 b | OTW_0·2^8 + (A·φ) >>> 12 + (G_b·T) >>> 8, clamped to 0 .. 255 + 4095/4096 |

Timing: the capture at rise k+1, φ at rise k+2, and A·φ_k + G_b·T_k, the clamp and the Sigma-Delta between rise k+2
and rise k+3, where the fine flop takes the code: LOOP_LATENCY = 3, as the first loop (tests/rtl/tb_loop_latency.sv,
the logic bench's loop_latency case). A change of α, β or G_b reaches A and the filter's G_b one rise later.

What is dropped, and by how much (fine LSB):

- A: β·G_b below 2^−12 LSB/UI (β_sh > 8): under 2^−12·|φ| ≤ 0.002 LSB, on the proportional term only.
- T: S·β below 2^−16 UI: under G_b·2^−16, 0.0018 LSB at G_b = 118 (0.0156 LSB at the register's 1024).
- The two products to Q.12: under 2·2^−12 = 0.0005 LSB.

Everything else reaches the Sigma-Delta: its accumulator takes all 12 fraction bits of OTW, so the filter's
unshaped error is at most about 0.003 LSB at G_b = 118 against the 1/16 LSB (0.0625) that `gu >>> 12` dropped
before (V29's 1.16 ps at gain 0.70); by the same scaling about 0.05 ps (an estimate, not a run).

Differences from the first loop's arithmetic, all on the rails or below 2^−12 LSB: the limit of ±8 UI is on T
(the integral term) and on φ, not on their sum u; on a rail with φ pushing outward S holds while A still carries
β·φ_k; the rail is at 255 + 4095/4096 rather than 255 + 15/16.

## Sigma-Delta (rtl/sigma_delta.sv)

    {carry, acc_k} = acc_(k−1) + OTW_k[11:0],   fine_k = min(OTW_k[19:12] + carry, 255)

first order at fR: the mean of fine is OTW for OTW below 255 and only the first-order shaped error reaches the DCO.
The loop filter adds acc_(k−1) into its own sum as a fourth term (sd_sum = OTW_k + acc_(k−1)), so the carry is that
sum's bit 12 and fine its bits 19:12, with no adder after the clamp; on a rail fine is 255 or 0 and acc takes
acc + 4095 or acc (the clamped OTW's fraction). The preload clears acc and gives OTW_0's integer part; the hold
bit (loop open) runs the Sigma-Delta on OTW_0. The fine flop is the code that faces the DCO.

## Timing estimate

runs/rtl-timing-estimate.txt: each stage's worst setup path at ss_100C_1v60 (Yosys and ABC, OpenROAD's sizing, no
wires, 5 % derate), before and after.
