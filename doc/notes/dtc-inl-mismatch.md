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

Fix: not made yet in this tree. A redesign of the line and the select path, with a short mismatch bench of its
own, is under way on a separate branch; until it is merged and measured the dtc_inl row stands in
signoff/pending with the figures above.
