# Bias filters at 0.4 to 1.3 kHz with a bypass during WAIT_BIAS (design review V13): the failures on the way

*The cells this note describes are the rebuilt bias and DCO of commits 40a1ddf to 5cb7156, measured there in design runs on that change's benches; they landed with commit 78420f2 on the present loop and settle benches (doc/notes/dco-bias-rebuild.md).*

Every figure below is a schematic run of xschem/bias.sch, loaded by the DCO's starving array
(281 groups of 20 nfet 1/4 units on VBN, drains at 0.35 V; 5 pF of header on VBP). The noise, corner and jitter figures
come from scratch decks in a build folder (not committed, not rerun by CI); the bench runs are build/bias-final/.

**What was built.** Each line has a res_xhigh_po_0p35 (RN L = 270 um, about 2 MOhm; RP L = 400 um, about 3 MOhm),
a 100 x 100 um cap_mim_m3_1 over a MOS capacitor (MCN 80 x 10/10 nfet on VBN, MCP 36 x 10/10 pfet on VBP), and a
transmission gate across the resistor, on while BYP is high. The VBN diode is five groups of 20 DCO starving units
with a res_high_po L = 11 each (400 um^2), fed by M5 (9 x 40/10) at 52 uA; the VBP diode is a 20/20 pfet fed by a
20/20 copy of M1 at 5.8 uA. Every device whose noise reaches VBN or VBP is 400 um^2 or more.

## Failures

1. **A lone PMOS across RP.** bias_tb read VBP 21.9 to 29.1 % off its final value after BYP fell (tt, slow, fast).
   Cause: VBP sits near 0.35 V, so a PMOS switch with its gate at VSS has a VSG of 0.35 V and is off at the final
   value. Fix: a transmission gate (MBP pfet and MBPN nfet, 4/0.15 each); the NMOS half carries near 0.35 V, the
   PMOS half while VBP falls from VDD.
2. **A 1/0.5 NMOS across RN.** At slow (VGS 0.85 V at VBN 0.86 V) VBN trailed the diode by 0.67 mV when BYP fell,
   and bias_tb's final VBN was 0.072 % off the .op. Fix: a 4/0.15 transmission gate (MBN, MBNP), under 1 kOhm;
   opening it moves VBN by 0.0002 to 0.001 % and VBP by 0.004 to 0.008 %.
3. **Too much capacitance on VBP for its 5.8 uA.** With MCP at 80 x 10/10 (about 92 pF with the MIM and the
   header) M7 took about 23 us to slew VBP from VDD. VBP was not within 0.1 % by the time BYP fell. Fix: MCP at
   36 x 10/10. VBP then has about 50 pF (44 pF of MIM over MOS at fast, cap low), and RP is raised to 3 MOhm
   (L = 400) so that its corner stays under 2 kHz. At MCP = 30 x 10/10 the MIM and MOS came to 39.9 pF at fast,
   under the 40 pF rule, so 36 was kept.
4. **ME5 (VBN's off switch) at 2/0.5 leaked 40 pA at 125 C.** That leak across RN held VBN 0.014 % below the diode
   (the release bench's vbn_filter_pct). Fix: ME5 and ME6 at 1/4. VBN is now 0.0047 to 0.0055 % below the diode at
   125 C, and 0 at -40 C. The cost is a slower off state: 5 us after EN falls VBN is at 7 to 226 mV and VDD - VBP
   at 0.50 to 0.79 V (bias_tb's vbn_off_v and vbp_off_v).

## Figures of the final cell

The table below gives the filter corners: |v(VBN)/v(vbnu)| at -3 dB, from an ac current into the diode node. Each
row is one point; R is the kit resistor's small-signal value at the operating point.

| point | RN | VBN corner | RP | VBP corner |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 1.99 MOhm | 539 Hz | 2.95 MOhm | 1,055 Hz |
| slow, 125 C, 1.71 V | 2.29 MOhm | 432 Hz | 3.39 MOhm | 885 Hz |
| fast, -40 C, 1.89 V | 1.69 MOhm | 647 Hz | 2.51 MOhm | 1,288 Hz |
| slow, -40 C, 1.71 V | 2.29 MOhm | 468 Hz | 3.39 MOhm | 877 Hz |
| fast, 125 C, 1.89 V | 1.69 MOhm | 545 Hz | 2.51 MOhm | 1,297 Hz |

The next table gives the noise of VBN and VBP. It comes from a .noise of the cell with its loads, with RN and RP
stood in by linear resistors of their operating-point values, so that their 4kTR is in. The last column is a hand
estimate of the bias line's jitter at 900 MHz, 10 kHz to 25 MHz. It uses df/dVBN = 3.6 GHz/V, df/dVBP = 0.1 GHz/V,
the two lines' noise summed as if uncorrelated, and a type-II loop of 0.61 MHz crossover (loop gain 0.70) with its
integral zero at 50 kHz. It is a design target only: the model bench's jitter by source was not run (see below).

| point | VBN at 1 k / 20 k / 100 kHz (nV/rtHz) | VBP at 20 k / 100 kHz | bias line jitter |
|---|---|---|---|
| tt | 164 / 6.8 / 1.3 | 16.2 / 2.8 | 0.82 ps |
| slow | 163 / 6.8 / 1.3 | 16.2 / 2.8 | 0.82 ps |
| fast | 159 / 6.6 / 1.3 | 16.3 / 2.9 | 0.78 ps |
| slow, -40 C | 128 / 5.3 / 1.1 | 12.0 / 2.1 | 0.69 ps |
| fast, 125 C | 204 / 8.0 / 1.4 | 22.7 / 3.9 | 0.87 ps |

The targets were 10 nV/rtHz at 20 kHz and 3 nV/rtHz at 100 kHz on VBN, and 3 ps. RN alone gives about 4.9 nV/rtHz
at 20 kHz at tt (sqrt(4kT/R) over 2 pi f C with C = 148 pF, the DCO's 68 pF included), about half of VBN's noise
power there.

The last table gives bias_tb's settling. EN rises at 1 us and BYP falls at 42 us. t_settle is from EN to the later
of VBN and VBP within 0.1 % of final for good. The byp columns are the largest deviation from final after BYP falls.
Run: `signoff sim -j 2 build/bias-d/scratch.toml bias_tb --corner tt,slow,fast`, folder build/bias-final/tb, 8.6 s of
CPU for the three.

| corner | t_settle | VBN byp | VBP byp | VBN, VBP | supply | power |
|---|---|---|---|---|---|---|
| tt | 24.1 us | 0.0002 % | 0.0060 % | 0.8375, 0.3428 V | 72.4 uA | 0.130 mW |
| slow | 28.1 us | 0.0010 % | 0.0052 % | 0.8610, 0.3170 V | 76.1 uA | 0.130 mW |
| fast | 20.2 us | 0.0003 % | 0.0068 % | 0.8223, 0.3941 V | 71.8 uA | 0.136 mW |

**Open.** The power is 0.13 mW against about 0.1 mW. Most of it is the VBN diode's 50 uA, which
the DCO's starving unit sets (0.5 uA a unit over 100 units for 400 um^2). At its floor of 0.35 uA a unit the cell would
draw about 0.10 mW. The DCO's array count scales with it, so the choice is the DCO's owner's.
