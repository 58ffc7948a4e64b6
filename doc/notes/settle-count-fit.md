# settle: the behavioural counter lost counts at slow; fitted to cnt_tspc at the corner

**Seen.** At slow the settling run counted wrong: 14 count errors in 35 strobes in CI (commit 9c2c366,
1,694.6 ppm), 3 in 4 on the 5-cycle profile deck (cpu-settle.md). At slow STB rises 16 ps before the next CKV
rise, and the retime's masters close 105 ps (STBN) and 239 ps (STBP) after STB. The old cnt_beh changed its first
bits 71 to 75 ps after STB, so the retime caught a count that was part old and part new.

**Cause.** cnt_beh was not the transistor counter. It was a ripple chain of 5 ps flip-flops with 30 ps bridges to
a fixed 1.8 V, so its first bits changed 55 to 60 ps after the CKV rise. cnt_tspc is synchronous: every bit changes
one clock-to-Q after the rise, 287 to 340 ps at slow (the retime reads it right: 0 errors in 4 strobes). The
transistor loop captures the right count at slow only because that clock-to-Q is longer than the retime's STB to
STBP (about 240 ps). In these runs the first bit changed 320 to 345 ps after STB, a margin of 80 to 105 ps, not the
half CKV period that the README's timing table (STB "at the CKV fall after CKG") allows for.

**Fix.** `spice/behav/cnt_beh.spice` now has cnt_tspc's structure: T flip-flops on one clock, each bit with its own
rising and falling delay and 20-80 % edges, bridged from 0 V to the corner's supply. The settle bench fits it at
the corner and the target frequency before its pilot (`loopbench.measure_cnt`, deck `cal_cnt`). One copy of
cnt_tspc is started at 126 by `.ic`. Its CKV comes from the behavioural DCO's driver (kit buf_4, 40 ps ramp) with
CKV's other loads (25 fF), and its outputs load the retime with STB low. The 127 -> 0 rise gives every bit's fall,
and 0 -> 1 gives bit 0's rise. The other bits' rises are their falls less bit 0's difference, and their rising
edges are their falling edges times bit 0's ratio. This holds because the bits differ only by their loads (Q3
drives the most carry gates, Q6 the fewest). The fit costs 2.0 to 2.5 s of CPU and 2 s of wall, after the DTC and
DCO calibration.

The fit, by corner (build/settle-h/cal2, cal-tt, cal-fast: CI's headers and cells of commit 9c2c366; at slow the
same to the digit in the bench's own run build/settle-h/slow-fit), is given in the table below (ps, bits 0..6).

| corner | fall (VDD/2) | rise (VDD/2) | fall 20-80 % | rise 20-80 % | high |
|---|---|---|---|---|---|
| slow | 330.3 329.3 329.6 339.5 329.4 322.9 315.1 | 302.4 301.4 301.7 311.6 301.5 295.0 287.2 | 59.4 .. 72.5 | 77.7 .. 94.7 | 1.706 V |
| tt | 251.1 250.2 250.4 257.4 250.2 245.5 239.9 | 235.2 234.2 234.4 241.5 234.3 229.6 224.0 | 42.8 .. 51.6 | 66.1 .. 79.8 | 1.800 V |
| fast | 197.1 196.2 196.3 201.9 196.3 192.6 187.9 | 188.0 187.1 187.3 192.8 187.2 183.6 178.8 | 33.5 .. 39.6 | 58.6 .. 69.2 | 1.890 V |

The derived rises were checked against seven copies, one for each rising bit (build/settle-h/cal1, cal7-tt,
cal7-fast; 46 s of CPU at slow). They agree within 2.9, 4.3 and 4.9 ps at slow, tt and fast, and the rising edges
within 3 ps; bit 3 is the farthest at each corner. The seven-copy deck was not kept in the bench: its operating
point alone cost about 25 s.

In the loop deck, cnt_beh clocks at the first analog time point after CKV crosses VDD/2 (the adc_bridge has no
interpolation). So on the profile decks its bits come after the fitted delay by 0 to 28 ps at slow (mean 7.7 ps),
0.4 to 27 ps at tt (mean 14.8 ps) and 0 to 26 ps at fast (mean 9.2 ps). That is inside the margins below, and no
option or breakpoint was added for it.

**Figures.** All are schematic, one ngspice thread a run.
- Profile deck: CI's settle.sp at slow to 110 ns (about 5 reference cycles), with only the behavioural parts
  changed (build/settle-h/prof/, runs/settle-count-fit.txt). Count errors were 0 of 4 (was 3 of 4). Run side by
  side, the deck as committed and the fitted deck took 202.4 s and 200.8 s of CPU. The fitted deck had 30,883
  Newton iterations and 6,135 accepted points, against 31,879 and 6,325. (The committed deck's 320 s in
  cpu-levers-6.txt was measured on a busier machine.) From STBP to the first count change after STB the margin
  was at least 80 ps at slow. The same deck at tt and fast with their fits (CI's decks of those corners) also
  counted 0 of 4 wrong, with margins of at least 214 and 281 ps. Against the committed deck, FREF_DLY moved by -1.2 to
  +0.2 ps, CKV by up to 1.7 ps and STB by up to 1.5 ps. The TDC's readings n were the same, its step tau within
  0.09 ps, and CKV after FREF_DLY within 1.4 ps: the solver's other step sequence, as with any change.
- Full run, `signoff sim signoff/pll.toml settle --corner slow -j 1 --out build/settle-h/slow-fit`
  (05:13 to 05:42 UTC): count_errors 0 of 35 (CI: 14 of 35). lock_error_ppm is 182.5 (CI: 1,694.6), endpoint
  183.2 (234.8), phi_rms_ui 0.093 (2.16), power_mw 0.4896 (0.4903), and cpu_s 1,765 (2,765): 107 s of
  calibration with the fit, 79 s of pilot, and 1,579 s for the 36 cycles, 43.9 s a cycle (CI: 63 s on a busier
  machine; the profile deck shows the fit itself costs the same). The calibration and the pilot read as CI's:
  DTC step 24.6854 ps, band 1, K_DCO 348.380 kHz, TDC step 37.8196 ps (37.8147), first code 52. The phase error
  has no whole-cycle jumps now: 0.11 UI at the first sample, at most 0.165 UI while the TDC is saturated, then
  down to 0.01 UI by cycle 32, as at tt (CI's tt run: 183.4 ppm). The row is still missed for the reason at tt:
  36 cycles from 0.2 UI end unsettled (settle-not-settled.md, cpu-settle.md).
- Full run at tt, the same command with `--corner tt --out build/settle-h/tt-fit` (05:54 to 06:41 UTC, beside
  three other settle runs): count_errors 0 of 35, lock_error_ppm 183.49 (CI: 183.44), endpoint 199.7 (202.2),
  power_mw 0.5211 (0.5216), phi_rms_ui 0.0806 (0.0806). Every cycle's phase error is CI's to the printed
  0.001 UI, so the fit changed no TDC decision at tt. cpu_s was 2,890 (3,071): 165 s of calibration, 189 s of
  pilot, and 70 s a cycle on the busier machine. Not run: the full run at fast (its fit and its profile deck only).

**Levers measured** (profile deck, against the fitted one). Each lever is kept only if FREF_DLY and the TDC's
readings move by less than 1 ps and the count stays right.
- Carry events moved off the output edges (the carries from a copy of the state clocked at once): the same
  points, iterations and waveforms to the digit. A digital event that reaches no analog node costs nothing. Not
  kept.
- One rising and one falling delay and edge for all bits (the fit's means): 1.7 % fewer iterations and 3.4 % fewer
  points. FREF_DLY moved within 0.53 ps, the TDC's n stayed the same, tau moved within 0.04 ps and CKV after
  FREF_DLY within 0.4 ps, and the count stayed right. It met the timing rule, but it was not kept: it undoes each
  bit's fit by up to 13 ps (bit 3, bit 6) for about 45 s a run.
- The old 30 ps bridge ramps with the fitted delays: 2.6 % more iterations. Not kept: the fitted edges are cheaper.
- The behavioural DCO's bridge ramp 40 -> 80 ps (into its buf_4): 3.2 % fewer iterations, but CKV moved 27 to
  33 ps later and CKV after FREF_DLY by 30 ps. Rejected.
- Not run: CKV driven by the DCO's bridge straight, without the kit buf_4. That is about 10 of the deck's ~1,500
  devices, and it changes the CKV edge that snap and the TDC see.

The behavioural parts cannot change the cost much. A cycle's points are set by trtol = 1 and the transistor
blocks (cpu-settle.md), and the counter's events are now 2 a CKV cycle on average, as cnt_tspc's are.
