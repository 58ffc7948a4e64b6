# dtc_line: the segment ends carried four to five times a tap's wire load in the first draw

**Seen.** The first draw of the delay line (layout/dtc_line.tcl, checked alone: Magic and KLayout rules clean,
netgen match; capacitance-only extraction, 2026-12-22) gave every ordinary tap T[i] 1.99 to 2.02 fF of wire, as
the schematic's estimate of 2 fF, but T[15] 8.57 fF, T[31] 3.92 fF and T[47] 10.33 fF, of which 2.41 fF coupling to
T[64] (15.3 fF). These are three of the four segment ends that the schematic's or4_1 (xlast) takes to sense the
quiet line.

**Cause.** The schematic counted only the or4's input gates ("~1 fF on four segment ends"). The four ends lie 55
to 232 um along the line and the gate sits in its middle, so the run from each end to it is 60 to 120 um of met3 at
about 0.086 fF/um. At about 3.4 ps a fF of a stage's load (a stand-in of 1.1 fF a net moved the step from 19.74 to
23.42 ps, design review V36) that is some 20 ps, about one LSB, on the tap after each segment end: a DNL step at
codes 64, 128 and 192, which the fractional spurs would show.

**Fix.** A kit buf_2 beside each segment end (input 1.7 fF, about the or4's 1.4) drives the long run, and the
or4 takes the buffered ends S[3:0] (xschem/dtc_line.sch, xsb[3:0]). The line redrawn with the buffers (layout/dtc_line.tcl, the same
four checks clean, 2026-12-22) gives T[15], T[31] and T[47] 3.00, 3.06 and 3.02 fF and T[64] 2.08 fF, against 1.99
to 2.02 fF for an ordinary tap: the buffer's input wiring (0.43 fF) and the met2 drop to it. The long runs now
load the buffers' outputs S[0..3] (6.7, 1.8, 10.2 and 15.3 fF), which only time LAST. S[2] and S[3] run side by
side for about 60 um and couple 5.1 fF: kept, since moving S[3] over the VSS rail would cross two taps.

**The schematic's figures after the change** (the dtc bench at tt, schematic with the estimated wire loads,
build/W2-dtc-tt against build/W1-dtc-tt before it): range 4,974.53 against 4,973.13 ps, step 19.7452 against
19.7354 ps, repeatability 0.28 against 0.10 ps, latch margin 7.88 against 7.97 ns, 0.439 against 0.435 mW.
