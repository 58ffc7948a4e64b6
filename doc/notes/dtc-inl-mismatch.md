# The DTC's INL under mismatch is 69 to 92 ps at slow (limit 15 ps)

Bench: `dtc` at slow with the 8 fixed-seed mismatch samples (CI's run of commit e9de086, schematic): inl_ps 68.8
to 92.2, every sample outside 15 ps; without mismatch 2.0 ps. A design run of sample 1 (signoff sim
signoff/pll.toml dtc --corner slow --samples 2 -j 2, 2026-12-19) read inl 72.0 ps, dnl 32.6 ps, step 24.42 ps.

Seen: the delays of codes 0 to 47 of sample 1 step unevenly by whole taps. Taken every 4 codes (one coarse tap,
code = 4j + k), the tap-to-tap intervals read 66, 65, 147, 48, 186, 31, 90, 160, 31, 57, 159 ps against 99 ps
nominal. Errors of tens of ps that belong to each tap on its own, and not a random walk down the line (which would
give a few ps over the 12 taps of one 900 MHz period).

Cause (the reading so far; the proof is the redesign's own bench): each tap reaches the interpolator through its
own minimum-size isolation inverter (0.42 / 0.84 um) driving five levels of transmission gates, a path of
hundreds of ps at slow. The kit's threshold mismatch grows steeply for small devices (delvto in
sky130_fd_pr__nfet_01v8 scales with 1/sqrt(W L) and by further factors in 1/L, 1/W and 1/(W L)), so a few per cent
of that path's delay, different for every tap, is tens of ps.

Proof (mismatch bench of the tap paths alone, build/h-dtc/mm, slow, seeds 1 and 2, 16 copies each, driven by one
ideal ramp): a copy of the first cut's path (0.42/0.84 inverter into five levels of 0.64 um TGs) read 1110 ps with
46.7 ps rms; its line stage (0.84/1.68) 1.77 ps rms against the 1.5 ps budget. The cause above is confirmed.

Fix (runs/dtc-redesign.txt):
- each tap's own inverter at 2.0/4.0 (~5x the area) drives only levels 1 and 2 (TG 1.5) into a 2.0/4.0 re-buffer
  shared by 4 taps; levels 3 to 5 at TG 3.0 with a 4.0/8.0 re-buffer after level 4 (the first try kept them at 1.5
  and 2.0/4.0: dtc-tree-upper-levels.md); tap to the level-2 re-buffer 2.0 ps rms, tap to A 3.0 ps rms (3.3 ps
  with the edge-shaping MIM of dtc-interpolation-sharp-edges.md), against the 3 ps budget;
- line stages at 1.68/3.36 (2x): 0.89 ps rms a stage against 1.5 ps;
- the line gated in four segments of 16 beyond the selected taps (dtc-bench-cpu.md).

Outcome (signoff sim signoff/pll.toml dtc --corner slow --samples 2 -j 2, run r2, before the MIM): inl_ps 9.14 and
8.61 ps in samples 1 and 2 (72.0 ps for sample 1 before), step 24.55 to 24.83 ps. As built (with the MIM), the
eight samples (signoff sim signoff/pll.toml dtc --corner slow --samples 8 -j 3, run r4) read inl_ps 8.07, 7.38,
9.95, 11.57, 7.77, 10.45, 5.94 and 8.62 ps (mean 8.7, sigma 1.8), dnl_ps 4.0 to 6.6 ps: the row is met on the
schematic, with 3.4 ps to spare in the worst seed. It is to be judged again once the DTC is drawn and extracted.
