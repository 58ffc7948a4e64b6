# settle from a preset 300 ppm off: met at slow, but 57 CPU-minutes against 25

*The bench this note describes (one pilot, V17's steps, the settle run 300 ppm off) is that of commit 9cf8297, run on the landed cells and not in the landing (doc/notes/dco-bias-rebuild.md).*

Bench: `settle` at slow, `signoff sim signoff/pll.toml settle --corner slow -j 1 --out build/settle-slow1`
(design run, schematic, 2026-12-20; runs/settle-preset-slow.txt). The run starts from a 0.05 UI phase error and a
preset SETTLE_PRESET_PPM off (-300 ppm at slow, +300 ppm at tt and fast, design review V17), so that a loop that
corrects nothing reads about 300 ppm: the preset here was -309.8 ppm (`preset_error_ppm`).

- **Figure.** 16.7 ppm over the last 16 of 36 cycles (row met). The fine word moved from the preset 66.69 to
  67.3 to 67.7 within six cycles; every 16-cycle window from rise 4 on reads within +-16.7 ppm (rises 7 to 23:
  +4.5 ppm), while the phase sits at +0.06 to +0.09 UI and is not yet pulled to zero by the integral path.
- **Cost (not met).** 3,411.5 s of CPU: 329 s of calibration (DCO bands 155 s, DTC 166 s, counter 8 s), 247 s of
  pilot, and 2,836 s for the 36-cycle main run, 78.8 s a cycle beside two to four other simulations (60 to 80 s
  in CI). One ngspice at a time now, so the calibration no longer overlaps.
- **Cause.** As doc/notes/cpu-settle.md: every device of the deck is evaluated at each of ~1,150 time points a
  cycle that the XSPICE parts' trtol = 1 forces; the tolerance lever moves FREF_DLY (up to 7 ps there, 5.9 ps on
  the loop's pilot: runs/loop-cpu-levers.txt) and is not taken for this deck.
- **Fix, not made.** At slow 24 cycles would read the same row (rises 7 to 23: +4.5 ppm) for about 950 s less;
  that needs the same evidence at tt and fast (+300 ppm) before SETTLE_CYCLES changes. Even then the bench is
  about 41 min; the rest needs cheaper cycles (a DTC not solved while quiet), a method change in the cells.
