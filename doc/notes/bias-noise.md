# Bias line noise: two small devices set it, and the kit's filter resistor has no noise

The third attempt at the jitter row. Every figure below is a schematic run. The runs, their folders and every
figure, failures too, are in runs/bias-noise.txt.

**Seen.** The first two attempts showed that the bias line gave 71.8 / 36.7 / 99.4 ps of the jitter estimate at tt /
slow / fast. A `.noise` by device of the bias cell was run at the model bench's bias point. It used CI's
blk_biasnoise deck with per-device output. The table below gives VBN's noise at 20, 50 and 100 kHz (the integrand peaks at 50 kHz) and
each device's share of it at 50 kHz.

| corner | VBN at 20 / 50 / 100 kHz (nV/√Hz) | M6 flicker | MS1 flicker | next |
|---|---|---|---|---|
| tt | 219.6 / 103.6 / 46.5 | 59 % | 36 % | M6 white 1.7 % |
| slow | 183.6 / 83.4 / 37.6 | 72 % | — | M4, M1 white 7 % each |
| fast | 247.8 / 128.2 / 61.1 | 46 % | 51 % | under 1 % each |

VBP's noise at 50 kHz came from M7 (31 to 40 %), M6 (30 to 38 %) and MS1 (up to 33 %). VBP weighs 1/76 of VBN at
the DCO: kp = −9.4e7 Hz/V against kn = 7.2e9 Hz/V at tt.

**Cause.** The line's noise comes from two minimum-area devices:
- M6, the VBN diode, is one 2/1 unit of the DCO's starving array, 2 µm², against 400 µm² for the core.
- MS1, the start-up sense, is 1/1. At tt and fast it never turns the start-up off. With vn at 0.74 V, the 1/1
  device stays in saturation against MS2's 2.83 µA pull-up, so vs sits at 0.49 V. MS3 then carries 28 nA into
  vp at tt, and 1 µA a core at fast. The start-up therefore forms a loop with the core that sets vn to MS1's
  threshold at MS2's current. MS1 is the loop's reference device, so its flicker reaches VBN in full. Filtering vs
  does not help: a 5 or 20 pF cap on vs left MS1's share unchanged, because the loop corrects vs.
- At slow (125 °C) MS1 does pull vs down, to 0.10 V. The core's own white noise is then next: M4, M1, M2 and M3 give
  7 to 15 % each once M6 is quieter.

The same loop also sets the DC point at tt and fast. A 10/1 sense lets the start-up go, as a start-up should. It
moved VBN by −0.14 % at tt and −3.4 % at fast. At fast the DCO then moved to band 2 instead of band 8 at
900 MHz, and the ring's part of the jitter grew from 15.2 to 20.0 ps (variant a in runs/bias-noise.txt). It was
dropped.

**Fix.** Each cell is built as parallel copies at the first cut's current densities. Each unit keeps its
geometry, so every node voltage holds at every corner. The table below gives the multipliers.

| device | before | after | what it buys |
|---|---|---|---|
| M6 (VBN diode, 2/1) and M5 (its PMOS source, 40/10) | 1, 1 | 128, 128 | M6 flicker −21 dB |
| M1, M2, M3, M4, R1 (core) | 1, 4, 1, 1, 1 | 32, 128, 32, 32, 32 (R1[31:0]) | core white noise −15 dB |
| MS1, MS2 (sense and its pull-up) | 1, 1 | 128, 128 | MS1 flicker −21 dB, same vs |
| MS3 (start-up) | 1 | 32 | same share of the core's current; core up in 1.2 µs |
| M7, M8 (VBP branch) | 1, 1 | 16, 16 | VBP −14 to −16 dB |

The kit ignores `m=` on a resistor's subcircuit: a lone deck gave the same current for m = 1 and 4. R1 is therefore
an instance array of 32. The figures that follow come from the final cell.

| corner | VBN at 20 / 50 / 100 kHz | change | VBP at 50 kHz | VBN, VBP at the model's bias point |
|---|---|---|---|---|
| tt | 19.7 / 9.5 / 4.3 nV/√Hz | −20.9 / −20.8 / −20.7 dB | 29.9 (−15.0 dB) | +0.0001 %, −0.0005 % |
| slow | 19.6 / 9.8 / 4.6 nV/√Hz | −19.4 / −18.6 / −18.2 dB | 29.3 (−13.7 dB) | +0.017 %, −0.031 % |
| fast | 22.2 / 11.7 / 5.7 nV/√Hz | −21.0 / −20.8 / −20.6 dB | 34.7 (−15.6 dB) | 0.000 %, 0.000 % |

The model bench on the final cell gave the figures below, with CI of 9c2c366 in brackets.

| corner | jitter | bias line | ring | spur | tdc_floor |
|---|---|---|---|---|---|
| tt | 17.80 ps (73.63) | 6.62 ps (71.76) | 16.22 ps | −33.9 dBc (−36.0) | 0.12 dB |
| slow | 11.40 ps (38.42) | 4.29 ps (36.70) | 10.19 ps | −41.5 dBc (−41.4) | **0.80 dB, missed** (0.08) |
| fast | 18.02 ps (100.65) | 9.15 ps (99.43) | 15.20 ps | −36.7 dBc (−42.1) | 0.27 dB (1.14) |

- **Bias line:** its jitter is 20.7 / 18.6 / 20.7 dB lower (20·log of the ps).
- **Jitter row:** met at slow, missed at tt and fast, where the ring (16.2 and 15.2 ps) is over 15 ps alone.
- **tdc_floor at slow:** the row now misses. The second attempt foresaw this: with less device noise, the TDC
  residue at slow is no longer dithered (model-tdc-floor-fast.md). At fast the same row now passes.
- **Other rows:** bandwidth, peaking, spur and lms are met. The time-domain lane now agrees with the table at every
  corner (13.90 / 9.49 / 13.76 ps against 13.95 / 9.21 / 13.86).

The block benches gave the following:
- **bias_tb:** t_settle is 28.6 / 35.2 / 22.7 µs, within 40.96 µs (2,048 cycles) at slow.
- **bias_startup:** the cell starts at every corner, at −40 °C (slow) and at 125 °C (fast) too, within 11.7 to
  17.2 µs.
- **dco:** at slow 250.10 / 1030.15 MHz, overlap 0.326 (CI 249.92 / 1029.6, 0.327). At tt and fast the rows are
  within 0.4 MHz of CI.

**The planted fault.** tests/faults/bias_startup_wrong_node.patch no longer applies, because its context lines
changed. The same change with the new context (build/bias-h/faultfix/ of this run) still fails dco_low, dco_high and
band_overlap at tt, as the fault expects.

**What this costs, and what stays open.**
- **Power:** the cell draws 1.59 / 1.56 / 2.16 mA, that is 2.86 / 2.66 / 4.08 mW (bias_tb). The budget is 0.1 mW,
  so it goes to signoff/pending. The power row (22 mW at tt) was not run (it is the loop's). By sum it is about
  4.86 + 2.81 = 7.7 mW.
- **Gate area:** about 0.14 mm², most of it in M2 and M5 (128 × 400 µm² each).
- **The fast point is ill-conditioned.** At fast the DC point hangs on two saturated currents in balance (MS1
  against MS2's supply-fed pull-up). The .op of base and final agree to 7 digits (0.767146 V). In bias_tb, though,
  both transients end off it: base +0.10 %, final −0.13 %. So bias_tb reads −0.23 % against base at fast.
- **A real fix changes the DC point.** A start-up that lets go (MS1 wide) removes MS1's noise and its supply
  dependence without the ×128 sense. It moves VBN by −3.4 % at fast, so the DCO's bands at fast must be set again
  first. This needs the DCO's owner.
- **The filter resistor's noise is not in the model.** The kit's res_xhigh_po body is a behavioural resistor, so
  ngspice gives RN and RP no thermal noise (only their heads, 1.4 nV/√Hz). RN is 619 kΩ at tt, 712 kΩ at slow and
  526 kΩ at fast. Its 4kTR is 101 nV/√Hz at tt, about 60 to 70 nV/√Hz at VBN at 50 kHz after its own filter.
  That is six times the line's modelled noise now, and two thirds of the first cut's. The table below gives the
  model bench with RN and RP replaced by linear resistors of the same value, in a scratch copy.

| corner | RN, RP | 4kTR | jitter | bias line |
|---|---|---|---|---|
| tt | 619 kΩ | 101 nV/√Hz | 52.07 ps | 49.38 ps |
| slow | 712 kΩ | 125 nV/√Hz | 32.55 ps | 30.79 ps |
| fast | 526 kΩ | 83 nV/√Hz | 56.15 ps | 53.96 ps |

The filter resistor, not the cell, would then set the bias line, and the first cut's figures lack the same term.
At a fixed τ = RC (the settling rule), the filter's own noise scales as R, and the bias line's jitter as √R. To
bring 49 ps under about 5 ps, R must fall about 100 times, to 6 kΩ with 550 pF, which is far too large for MIM.
The other way out keeps R and lowers the corner: above the corner this noise falls as fc². That needs a bypass of RN
and RP during WAIT_BIAS (the second attempt's option 2). This is the next step for the jitter row, before the ring's
last 1 to 2 ps.

**Not taken into the design (2026-12-20).** The copied cell above was measured in a worker's clone and is not the
committed xschem/bias.sch. The committed cell carries instead the start-up fix of doc/notes/dco-code-history.md
(the sense device at 4/1, so that the start-up lets go and the core at fast no longer oscillates), which removes
MS1's share of the noise at tt and fast by another route; its noise by device was not measured. The copies cost
2.7 to 4.1 mW of bias current against 0.1 mW and 0.14 mm² of gate, and with the filter resistor's own thermal
noise the bias line would still read about 49 ps at tt, so the next step for the jitter row is the filter
resistor's noise in the model (doc/notes/model-resistor-noise.md) and a lower corner with RN and RP bypassed
during WAIT_BIAS.
