# Model bench: the bias filter resistors had no thermal noise

Every figure below comes from a schematic run. The runs, their folders and every figure, failures included, are in
runs/model-resistor-noise.txt.

**Seen.** The kit resistors were checked one at a time (build/rn-h/probe/rkit.sp, tt, 27 °C, 1 µA through each). The
`.noise` of sky130_fd_pr__res_xhigh_po_0p35 at L = 84 (the size of RN and RP) read 1.93 nV/√Hz. Its 4kTR is
101.3 nV/√Hz (R = 619 kΩ). sky130_fd_pr__res_high_po_0p35 (the size of R1) read 16.2 nV/√Hz, which is its 4kTR. The
model bench's bias line therefore had no thermal noise from RN or RP.

**Cause.** In the kit's models_resistors.spice, the body of xhigh_po is `rbody t1 t2 resbody r = {…}`. That
expression depends on v(t1,t2) and on the substrate's voltage, which makes it behavioural. ngspice gives such a
resistor no noise, so `.noise` sees only its heads. high_po's head and body are plain model resistors with rsh, so
they are noisy. The leaf cells use only these two types: xhigh_po for RN and RP in bias, and high_po for R1 in bias
and in ref_buf. Of the noise decks, only bias_noise contains an xhigh_po. ring_noise holds VBN and VBP with sources.
ref_noise contains only ref_buf's high_po.

**Fix (maaedgepredictclock/blocks.py, bias_noise).** The measurement now uses two decks:
- `blk_biasres` runs the bias_noise circuit with the kit's resistors. It holds a copy of each xhigh_po instance
  at its instance's three node voltages, and reads the copy's resistance at 1 Hz as 1/|i|.
- `blk_biasnoise` runs the bias cell as `bias_rlin`: a copy of the cell in which each xhigh_po is replaced by a
  linear resistor of the value that blk_biasres measured.

No DC current flows in the filters, so the DC point stays put. The deck checks VBN and VBP against the kit's to
0.01 % and raises an error otherwise. The kit's poly-to-substrate capacitance (a few fF) is left out, beside CN and
CP's pF. tests/test_blocks.py checks three things:
- every kit resistor type in the leaf netlists is either stood in or known to be linear;
- the noise deck instantiates bias_rlin, with a linear resistor of the measured value for each xhigh_po;
- a missing stand-in, or a DC point that moved, raises an error.

The table below gives the measured stand-ins, the bias point, and the noise that the stand-ins add at VBN at 1 kHz
(the run's S_f less the baseline's, divided by kn²), against RN's 4kTR.

| corner | RN, RP | VBN, VBP (kit = stand-ins) | added at 1 kHz | 4kTR |
|---|---|---|---|---|
| tt | 619.1 kΩ | 0.733783, 0.659953 V | 101.3 nV/√Hz | 101.3 nV/√Hz |
| slow | 712.0 kΩ | 0.725994, 0.689187 V | 125.2 nV/√Hz | 125.1 nV/√Hz |
| fast | 526.3 kΩ | 0.741141, 0.675361 V | 82.3 nV/√Hz | 82.3 nV/√Hz |

**Figures.** Each model bench ran with `signoff sim signoff/pll.toml model --corner C -j 1 --out build/rn-h/model-C`.
HEAD has changed the bias and bank schematics since CI (9c2c366). The same bench was therefore also run without this
change, using HEAD's blocks.py in a scratch copy (base-C). The table below gives jitter and its table by source, in
ps, at loop gain 0.70, with CI in brackets.

| corner | jitter | bias line | ring | sd | tdc | lms | ref | dither |
|---|---|---|---|---|---|---|---|---|
| tt, stand-ins | 79.44 | 77.59 | 16.69 | 2.55 | 1.68 | 1.41 | 0.08 | 0.14 |
| tt, base | 63.86 (73.63) | 61.56 (71.76) | 16.69 | 2.55 | 1.63 | 0.96 | 0.08 | 0.14 |
| fast, stand-ins | 109.66 | 108.72 | 13.80 | 2.88 | 1.37 | 2.39 | 0.08 | 0.23 |
| fast, base | 89.31 (100.65) | 88.17 (99.43) | 13.80 | 2.88 | 1.34 | 1.31 | 0.08 | 0.23 |

Slow gave no row in either run: the model stopped at `SELECT: no band holds FCW 17.49998 (CAL_FAIL)`. This is a
HEAD issue, not this change. At slow, HEAD's bands leave a gap at 875 MHz: band 1 starts at 876.8 MHz and band 2
ends at 871.5 MHz. The block figures at slow were measured all the same. The model's reduction of the sources that
need no time-domain run was applied to them with a scratch script (section 4 of the record), which gives tt's and
fast's bench figures to the digit. At slow it gives 45.36 ps for the bias line (base 35.26 ps; CI 36.70 ps) and
10.80 ps for the ring. The bias line's L(1 MHz) rose by 7.1 / 7.4 / 6.6 dB at tt / slow / fast.

Two rows change:
- tdc_floor at tt goes from met (0.42 dB in base) to missed (0.86 dB against 0.5 dB). At fast it was already
  missed: 0.68 dB in base, 0.92 dB with the stand-ins.
- jitter rises, and it was already missed everywhere.

The time-domain lane's jitter_td at tt goes from 90.8 ps in base to 526.3 ps; in CI it was 520.8 ps. LMS wander
grows as well. Every other figure is the same as in base to the digit: bandwidth, peaking, spur, lms, S3 and every
other block figure.

The filter resistors' noise is now part of the bias line. At 50 kHz, where the bias line's jitter integrand peaks,
it adds 46 / 54 / 37 % to the rest of the line's noise power at tt / slow / fast. Above about 160 / 130 / 200 kHz it
is the larger part. A bias line of a few ps therefore needs this term to come down too, not only the cell's MOS
noise: at a fixed RC it scales as R.

**The tree these figures ran on.** The runs above ran on commit 382773c's cells (the bias start-up sense at 4/1 and
the bank's plate tie), both since withdrawn (doc/notes/dco-code-history.md); the slow corner's CAL_FAIL came from the
tie. With the committed cells, the model bench at slow read jitter 48.67 ps (bias line 47.32, ring 11.04), spur
−33.46 dBc and tdc_floor 0.003 dB with the stand-ins (design run /work/lead/fz-w, commit b61096c's tree without the
tie, before the start-up was withdrawn; the start-up change moves slow by under 0.02 % of VBN). CI gives the figures of
the committed tree at every corner.
