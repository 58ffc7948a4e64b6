# dtc: the redesigned DTC draws 0.41 to 0.47 mW against its 0.3 mW budget

**Seen.** p_mw of the dtc bench (mean power of the DTC's supply over the 11 range codes, schematic): 0.435 mW at
tt, 0.465 mW at fast (runs r3-tt, r3-fast), 0.414 mW at slow (run r4), against the plan's 0.3 mW; the first cut read
0.287, 0.309 and 0.264 mW.

**Cause.** The mismatch budget is met with area: line stages at 1.68/3.36 (2x) and each tap's own inverter at
2.0/4.0 (~5x), so each enabled stage with its tap switches ~45 fF per edge in place of ~20 fF. The gate beyond the
selected taps takes back less than that: the range codes (0, 255, 0, 32 .. 252) run ~47 of the 65 stages on average
in four segments of 16.

**Not fixed.** Line stages at 1.26/2.52 and own inverters at 1.5/3.0 would come to an estimated 0.30 to 0.34 mW (the switched capacitance scaled, not simulated), but at ~1.2 ps rms a
stage and 2.6 ps rms to the level-2 re-buffer (mismatch bench, runs/dtc-redesign.txt) the INL's margin to 15 ps
shrinks; the row came first. The analog total has room (4.9 mW measured against 10 mW in the budget table), so
0.15 mW may move to the DTC, or the smaller sizes may be taken with the eight samples rerun; the budget row stays in signoff/pending until one is done.
