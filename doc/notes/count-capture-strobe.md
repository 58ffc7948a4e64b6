# The count captured across the counter's step: cnt_tspc steps on the CKV fall

**Seen.** The count path bench (benches/count_path.sp: snap, cnt_tspc and retime on the transistor DCO as
pll_analog wires and loads them, FREF_DLY swept over a CKV period; schematic) on the counter that stepped on CKV
rises gave the margins in the table below (design runs build/cp/b-*, build/cp/o2-slow; runs/count-path.txt). The
margin after the capture is from retime's STBP rise, where its masters close, to the first counter bit that leaves
10 % or 90 % of VDD for the next count. At slow the masters closed while the next count's bits were already moving.

| corner | near 900 MHz | top of band 0 |
|---|---|---|
| slow (ss, 1.71 V, 125 °C) | 54.8 ps at 901.7 MHz | 2.9 ps at 964.4 MHz |
| tt | 198.0 ps at 900.6 MHz | 130.1 ps at 999.6 MHz |
| fast (ff, 1.89 V, −40 °C) | 288.8 ps at 894.1 MHz | 201.5 ps at 1,036.6 MHz |
| ss, 1.71 V, −40 °C | (band 0's top is below 900 MHz) | 183.3 ps at 681.7 MHz |
| ff, 1.89 V, 125 °C | 286.4 ps at 891.1 MHz | 50.5 ps at 1,434.8 MHz |

No count in these sweeps was wrong: the capture held by tens of ps at slow and at ff hot, less than any allowance
for the strobe's own spread (a late CKG, mismatch, the supply).

**Cause.** The counter stepped one clock-to-Q after each CKV rise (235 to 340 ps). STB starts at the CKV fall after
CKG and reaches retime through nor2, a kit dfrtp_1 and a buf_2: 283 to 521 ps after that fall (the bench's
stb_after_fall_ps over the five points), and retime's masters close 160 to 240 ps after STB. So the capture came
0.45 to 0.76 ns after the fall, after the next CKV rise whenever half a CKV period is shorter than that, and then it
raced the next step's clock-to-Q. The timing table's rule, STB at the CKV fall with every counter bit settled,
assumed a strobe as early as the fall itself; the strobe path is as slow as the counter's, so the rule's half period
of margin was never there at the top rates (the settling run's fit had found 80 to 105 ps at slow,
doc/notes/settle-count-fit.md).

**Fix.** cnt_tspc's clock buffer has three inverters (W 3/1.5, 6/3 and 12/6 µm) in place of two, so that CK is the
inverse of CKV and the counter steps on the CKV fall, the edge that starts STB. The capture then trails the step by
the strobe path less the counter's clock-to-Q, two transistor delays of the same corner, and leads the next step by
a CKV period less that, at every CKV rate. The count means what it meant: two strobes see as many CKV falls as rises
between them, so the loop's R_V and every count difference stay as they were. The settling run's behavioural
counter (spice/behav/cnt_beh.spice) steps on the fall too, and loopcal.measure_cnt fits it from CKV falls; its CKV
now starts high, so that CK is low at the operating point and the started count holds to the first fall. cnt_tb's
strobes come a set delay after each CKV fall, where the count path bench finds snap's STB, and its stepped rates
sample the count before each fall.

**Found on the way: the loop decks' operating point.** With CK the inverse of CKV, a DCO snapshot that holds CKV
high leaves CK low at the operating point, and then each bit's dynamic node S_i floats. The loop bench's pilot deck
at slow and at fast (loop options: no plain Newton, no source stepping) failed dynamic and true gmin stepping and fell
to ngspice's transient operating point, which ran for over 20 minutes of CPU a deck before it was stopped (design
runs build/L-loop-slow, build/L-loop-fast); the same deck with the counter before the fix converged by dynamic gmin
stepping in 18 s (build/opcmp). The loop decks now hold S_i at VDD at the operating point alone, with the
B-sources that already hold the DCO's snapshot (loopcal.cnt_start): the pilot deck at slow then converges in 12 s.
The count path bench, whose operating point also failed at -40 C on the DAC's switched-off nodes, adds 1 TOhm from
every node to ground (rshunt) instead, since it has no snapshot; its short runs' frequency at slow is the same to six
digits with and without it (build/opdbg).

Rejected without a run: a faster strobe (nor2 and a kit flop at slow take about 0.5 ns, over half a period at the
top of band 0), and a capture on CKG's own CKV rise (a hold race between the capture clock's gates and the
counter's clock-to-Q, tens of ps).

**Figures after** (the same bench on the counter as built, design runs build/cp/a-*, build/cp/f-*; runs/count-path.txt;
the clean-clone CI of commit c93e260 read the same, runs/ci-c93e260.txt), as the least of the margins before and
after the capture, over both runs and every strobe. At fast the first attempt at the top of band 0 left the phases a
gap of 0.728 of a period (the short run's period was 0.4 % off), so the run was made again on its own period:

| corner | margin (ps) | before / after near 900 MHz | before / after at the top of band 0 |
|---|---|---|---|
| slow | 324.6 | 324.6 / 614.8 at 901.6 MHz | 326.4 / 536.7 at 964.4 MHz |
| tt | 225.9 | 225.9 / 746.9 at 904.0 MHz | 226.5 / 624.4 at 1,015.5 MHz |
| fast | 182.7 | 184.5 / 820.0 at 902.1 MHz | 182.7 / 660.6 at 1,059.0 MHz (the second attempt) |
| ss, 1.71 V, −40 °C | 356.2 | (one run) | 356.2 / 951.7 at 680.5 MHz |
| ff, 1.89 V, 125 °C | 163.5 | 163.5 / 816.3 at 898.8 MHz | 186.7 / 391.6 at 1,456.0 MHz |

No count error in any of them. The project's rows count_capture (no error) and count_margin (at least 100 ps) hold
at every corner and at both crossings; on the counter before the fix count_margin fails at slow and at ff hot.

The loop and settle benches on the counter as built (design runs build/L2-loop-tt, -slow, -fast and
build/L-settle-tt, -slow, -fast, one ngspice each, eight side by side; schematic, the drawn DTC extracted) hold every
row that they held in the clean-clone CI of commit 6fc6edc, as the table below gives (that CI's figure in brackets).

| row (limit) | tt | slow | fast |
|---|---|---|---|
| lock_corners (at most 100 ppm) | 27.82 (14.96) | 28.97 (76.67) | 22.14 (26.23) |
| count, correction_sign (0) | 0, 0 | 0, 0 | 0, 0 |
| model_agreement (at most 20 %) | 7.57 (6.99) | 8.98 (17.00) | 11.62 (10.49) |
| loop_code_trend (at most 3 ppm) | 2.84 (2.10) | 0.76 (0.50) | 2.29 (2.87) |
| power (at most 22 mW, tt) | 10.18 (10.13) | | |
| settle (at most 100 ppm) | 18.75 (9.31) | 26.66 (27.69) | 16.95 (16.96) |
| settle_windows (at most 20 ppm) | 16.24 (15.71) | 4.66 (1.65) | 6.61 (2.27) |

settle_end_phase stays unmet (3.15 / 2.21 / 3.31 steps, pending). A first loop run at tt before the counter's dynamic
nodes were held (build/L-loop-tt, its operating point by dynamic gmin stepping) read loop_code_trend 3.28 ppm, over
the row: the row moves by about 1 ppm with the solver's path, as the instanced leaves showed
(doc/notes/leaf-cells-loop-order.md).

