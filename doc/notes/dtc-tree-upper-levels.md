# dtc: the first redesign's upper tree levels carried most of the tap path's mismatch

**Seen.** The first redesign (build/h-dtc, run r1: each tap's own inverter 2.0/4.0, levels 1 and 2 of TG 1.5, a
2.0/4.0 re-buffer after level 2, levels 3 to 5 still TG 1.5, a 2.0/4.0 re-buffer after level 4) read dtc_inl 12.9 and
9.8 ps in samples 1 and 2 at slow (`signoff sim build/h-dtc/pll-h.toml dtc --corner slow --samples 2 -j 2`,
schematic), inside 15 ps but with little room for eight seeds. The tap-to-tap intervals of sample 1 alternated
(94/103, 95/104, 92/108, 87/113 ps): an offset between the even and the odd tree. The mismatch bench of the whole
tap path (16 copies, seeds 1 and 2, slow) gave 1.6 ps rms from the tap to the level-2 re-buffer but 4.8 ps rms from
the tap to A.

**Cause.** Levels 3 to 5 and the level-4 re-buffer are shared by 8 to 32 taps, so within one 900 MHz period (taps
0 to 12) they are common to all even or all odd taps, and their mismatch shows as an even/odd offset in the INL. The
part from the level-2 re-buffer to A was slow (~310 ps: two TG levels into a 5 fF node and the re-buffer's gate,
then one TG into A and the slices) and built of small devices, so it carried ~4.4 ps rms.

**Fix.** Levels 3 to 5 at TG 3.0 (n and p) and the level-4 re-buffer at 4.0/8.0: these few shared devices cost
little area or power. Tap to A: 3.0 ps rms (2.6 and 3.2 per seed), tap to the level-2 re-buffer 2.0 ps rms. Sample 1
then read 9.1 ps (run r2, `signoff sim signoff/pll.toml dtc --corner slow --samples 2 -j 2`).
