# The DCO missed 900 MHz at ss, −40 °C and 450 MHz at ff, 125 °C

**Seen.** The dco bench (benches/dco.sp, schematic) at the two crossings where process and temperature add up,
each at both supply ends (the twin rows dco_low_ss_cold, dco_high_ss_cold, band_overlap_ss_cold and the three
_ff_hot rows; design runs build/d35/base-sscold and base-ffhot, runs/dco-crossings-before.txt):

| crossing | 1.71 V | 1.89 V | limit |
|---|---|---|---|
| ss, −40 °C: band 0 at fine 255 | 677.5 MHz | 700.3 MHz | at least 900 MHz |
| ff, 125 °C: band 31 at fine 0 | 513.7 MHz | 530.3 MHz | at most 450 MHz |

The three sign-off corners met their rows: they pair ss with 125 °C and ff with −40 °C, so process and temperature
offset each other there, and the two crossings where they add up were never run.

**Cause.** Three spreads multiplied:
- **The bias current.** The constant-gm core sets I ∝ 1/(µR²). Its poly resistor (res_high_po, +0.05 %/K) does
  little against the mobility's fall with heat. The VBN diode's current read 40.7 µA at tt, −40 °C and 65.5 µA at
  tt, 125 °C (1.71 V), 1.61 times. The resistor's ±14 % corner adds to that, so it read 35.0 µA at ss, −40 °C,
  1.71 V against 82.6 µA at ff, 125 °C, 1.89 V, 2.36 times (bias `.op`, experiment decks in build/d35/exp).
- **The band plates.** Each bank LSB was four 2.3 µm plates. The MIM model adds the corner's edge term to each side
  (150 ± 95 nm), so by the model's parameters a plate that small moves 1.46 times from the low to the high corner,
  against 1.25 for the area term alone.
- **The ring.** At 2 × Lmin the ring's own gate capacitance, two thirds of it the PMOS's, held band 0's top down.
  More current did not help: the least VSN at ss, −40 °C was 0.287 V, and more current drove the array into triode.

**Attempts.** The first ones ran in experiment decks (band 0 at fine 255 and band 31 at fine 0 after 50 ns of
settling; not kept) that ran ngspice without `set ngbehavior=hsa`, which signoff sets for sky130 through
SPICE_USERINIT_DIR. Such decks read 6 to 9 % below the bench, so their figures show trends only; the later decks set
it.
1. **More array current through VBN** (the bias's VBN mirror at 13 and 14 copies in place of 9). The array went
   into triode: at ss, −40 °C VSN fell to 0.18 V, the array's drain-source voltage 0.055 V against its VDsat of
   0.149 V. The current rose 1.22 times for 1.44 asked, and band 0's fine span fell to 9 %.
2. **Wider ring NMOS** (24 and 32 µm a finger group in place of 16). VSN rose by 0.01 V only, and the frequency per
   mA fell with the added capacitance.
3. **R1 on n+ diffusion, the whole ring at L = 0.2 µm, one 5.85 µm plate a bank LSB** (design runs build/d35/B-*).
   - The range was met at every crossing: 1,017 MHz at ss, −40 °C, 1.71 V and 390.3 MHz at ff, 125 °C, 1.71 V.
   - But the DCO still ran 1.36 times faster at ss, 125 °C than at ss, −40 °C. At slow the top of band 0 reached
     1,346 MHz in the count path bench, where snap's STB came 686 ps after the CKV fall and retime closed 60.5 ps
     before the next count's first bit moved, with 2 count errors. count_margin and count_capture missed at slow
     (build/d35/B2-cp-slow).
   - The NMOS at L = 0.2 µm raised the ring's flicker. The model's jitter read 13.91 / 13.43 / 14.04 ps at tt / slow
     / fast against 10.29 / 8.37 / 10.96 before, with the ring inverters at 10.55 / 10.66 / 12.09 ps.
   - The loop bench's loop_code_trend read 5.02 ppm at slow against 3 (build/d35/B-loop-slow).

**Attempt 4: a flat bias current** (R1 as 1/91 µm of n+ diffusion in series with 2.65 × 2.8 µm of the kit's
res_iso_pw, +0.35 %/K; design runs build/d35/C-*, the ring's NMOS back at 0.3 µm).
- The VBN diode's current moved under 3 % over temperature at tt. The count path at slow read a margin of 288.6 ps
  at 1,106 MHz, and the model's jitter at fast 9.63 ps.
- It could not be kept: in ngspice the kit's res_iso_pw loses current inside itself. 6.0086 µA flowed into it and
  5.9659 µA out, with 3.4 pA into its deep n-well (a `.op` of the bias alone at tt, build/d35/exp). Its behavioural
  body depends on the well's voltage, and with a linear resistor of its own V/I in its place VBN moved by 0.36 %.
  The model bench's bias-noise check stopped on that (build/d35/C-model-tt).

**Attempt 5: the array's degeneration on n+ diffusion** (design runs build/d35/D-*; the fix below without its
bank divider). The range, the count path and the jitter held, but the loop bench's loop_code_trend read 4.89 ppm
at slow against 3.
- The DCO drifted: −11.2 ppm a cycle in the pilot and −4.44 ppm a cycle in the main run (build/d35/D-loop-slow).
- Its cause is the bank's divider node vmid. At 1 µA its 25 pF settles over microseconds. The ring's swing
  through the off plates pulled it from 0.881 V at the operating point to 0.912 V over 3 µs of the loop deck's
  settling run, and f fell with it by 37 ppm a mV (a 3 µs copy of the slow settling deck, build/d35/drift).
- The larger plates pull it harder than the old ones did.

**Fix** (the bias, the array's degeneration, the bank and the ring; the three-stage starved ring, the 5-bit
cap_mim_m3_1 bank and the 8-bit DAC stay):
- **The bias's R1 on n+ diffusion** (res_generic_nd, W/L = 1/130 µm, about 16 kΩ). Its +0.14 %/K offsets most of the
  mobility's fall, and its corner is ±10 %.
  - The VBN diode's current moves 1.26 times from −40 to 125 °C at tt, 1.71 V (53.4 to 67.3 µA), against 1.61.
  - The VBN mirror has 10 copies in place of 9, so the VBN diode reads 61.5 µA at tt.
- **The starving array's degeneration on n+ diffusion** (one 1 × 99 µm strip a group of 20 units, 11.9 kΩ as the
  bias diode's high_po strip; the DAC's reference the same, so that the DAC stays a fixed share of the array).
  - Its +0.14 %/K against the diode's +0.05 %/K lowers the array's share of the bias current as it warms. A copy of
    one group at the bias's VBN carries 11.2 µA at tt, −40 °C and 12.6 µA at 125 °C (1.71 V), 1.13 times, where
    the diode's own group goes from 10.7 to 13.5 µA.
  - The corners and temperature move the share the right way at the crossings that matter: +8 % at ss, −40 °C,
    1.71 V and −11 % at ff, 125 °C, 1.89 V.
  - gm·Rs of a group is 1.59 to 1.76 over the crossings.
- **The bank: one plate of 6.05 µm a LSB** (77 fF, 1.6 times the old LSB). The edge term's share is smaller, and
  band 31 reaches below 450 MHz at ff, 125 °C.
  - The switches stay 4/0.15 a LSB, since their off-state drain capacitance slows band 0.
  - The ties are 1.6 times wider, so each plate's tie time constant stays 2.4 ns.
  - The divider that sets vmid is 80 kΩ over 100 kΩ of high_po (10 µA) in place of 0.8 and 1.0 MΩ of xhigh_po.
- **The ring's PMOS at L = 0.2 µm**, its NMOS at 0.3 µm, the same widths. The architecture's rule is 2 × Lmin where
  the slow corner's top allows, and here it does not. The PMOS gives most of the ring's gate capacitance. The NMOS
  at 0.2 µm gave most of attempt 3's added flicker: with it back at 0.3 µm the ring inverters' jitter at fast read
  7.20 ps in attempt 4 against attempt 3's 12.09 ps.

**After** (the dco bench at the twelve crossings, `make dco-crossings`, runs/dco-crossings.txt, schematic):

| process | −40 °C, 1.71 V | −40 °C, 1.89 V | 125 °C, 1.71 V | 125 °C, 1.89 V |
|---|---|---|---|---|
| tt: f_low to f_high (MHz), overlap | 230.5 to 1,166.2, 0.692 | 232.0 to 1,204.1, 0.692 | 285.8 to 1,365.1, 0.727 | 283.6 to 1,477.7, 0.734 |
| ss: f_low to f_high (MHz), overlap | 186.7 to 1,032.6, 0.598 | 187.3 to 1,074.0, 0.631 | 232.3 to 1,213.8, 0.638 | 229.7 to 1,327.3, 0.670 |
| ff: f_low to f_high (MHz), overlap | 286.9 to 1,319.7, 0.739 | 288.8 to 1,357.1, 0.756 | 351.8 to 1,535.6, 0.778 | 349.2 to 1,638.6, 0.780 |

- **The sign-off corners** (the clean-clone CI of commit c39b853, runs/ci-c39b853.txt): f_low 258.6 / 232.3 / 288.8
  MHz, f_high 1,314.2 / 1,213.8 / 1,357.1 MHz and overlap 0.713 / 0.638 / 0.756 band at tt / slow / fast; the twin
  rows there read the crossings' figures above to the digit.
- **The range.** 450 to 900 MHz is covered with at least a quarter band of overlap at every crossing.
  - The least margins are band 0's top at ss, −40 °C, 1.71 V (1,032.6 MHz, 15 % over 900 MHz) and band 31's bottom
    at ff, 125 °C, 1.71 V (351.8 MHz, 22 % under 450 MHz).
  - At tt, −40 °C, 1.89 V band 0 reaches 1,204 MHz, which covers S1's cold top.
- **V15's rule.** At slow (ss, 125 °C, 1.71 V) the least VSN over the sweep is 0.322 V and a DAC unit's VDsat
  0.096 V, so the rule is met (the least VSN anywhere is 0.288 V, at ss, −40 °C, 1.71 V).
- **The count path at slow.** Band 0's top at slow is 1,196 MHz in the count path bench, with a capture margin of
  194.2 ps and no count error (build/d35/E-cp-slow).
- **The loop and the model** (design runs build/d35/E-*):
  - loop_code_trend reads 2.37 / 2.45 / 1.33 ppm at tt / slow / fast, lock 28.3 / 33.8 / 10.9 ppm,
    model_agreement 4.52 / 6.76 / 4.59 %.
  - The model's jitter at fast reads 11.27 ps.
  - The drift bench meets every drift row at tt: no slip, loop gain 0.775 to 1.223, bandwidth 0.690 to 1.309 MHz.
- **Not met: settle_windows at tt.** It reads 26.34 ppm against 20 (build/d35/E-settle-tt; 16.24 ppm before, on
  the same behavioural oscillator fitted to the new DCO).
  - The 16-cycle windows there ripple by about ±6.5 ppm, with a period of about 5 cycles, around a lock error of
    1.44 ppm. The fit's K_DCO is 768.4 kHz a fine LSB in band 3, against 721.3 kHz in band 0 before.
  - Attempt 5 read 26.58 ppm at tt and 41.06 ppm at slow. The fix reads 2.73 ppm at slow.
  - The cause is not found, and the row stands in signoff/pending.

**What it costs.**
- **Higher tops.** The top of band 0 is higher at the fast end: 1,639 MHz at ff, 125 °C, 1.89 V, where the counter,
  snap and retime see it (count_path's ff-hot twin).
- **Power.** The loop bench reads 11.17 mW at tt near 900 MHz, against 10.18 mW before.

**Found on the way: the count path bench's reference.** With band 0's top at 1,033 MHz at ss, −40 °C (attempt 3),
STB came 584 ps after the CKV fall, and a CKV rise came within picoseconds of it. The bench's reference (CKV rises
between the STB rises) counted that rise in one interval or the next: strobe 3 read a count difference of 21
against 22 rises, and strobe 1 21 against 20, with the sums equal (design run build/d35/B-cp-sscold). The count gives
the index of the CKV rise that CKG takes, so the bench now counts CKV rises between the strobes' CKG rises, which lie
snap's gate delay after their CKV rise, well inside a period.
