# dtc: fine step 19.4 ps at tt against the 17 ps target

**Seen.** benches/dtc.sp at tt (schematic, first cut, codes 0..19 every one, then 64, 128, 192, 255): step_ps =
19.43, range_ps = 4940 (a tap is ~78 ps). The buffer sizes came from a 7-stage prototype that read 69.6 ps a tap.

**Cause.** The prototype loaded each tap with a minimum inverter and 2 fF; in the cell the tap also carries its
isolation inverter's Miller charge, the next buffer's and the 0.5 fF internal wire, and the FREF_P rise that
counts is set by the p side of the second inverter against that load.

**Fix (not done yet).** Widen MN2/MP2 of dtc_line by ~15 % (or MP2 alone) and rerun tt; slow and fast must then
be checked against step <= 30 ps (slow) and range >= 3.0 ns (fast): at ~19.4 ps tt the fast range is expected to
be ample, so the width can go up. The locked rows (step <= 40 ps at slow, range >= 2222 ps) are not at risk.
