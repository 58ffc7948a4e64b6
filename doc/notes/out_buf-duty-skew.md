# out_buf: duty at 900 MHz, and a trim that was too strong

Bench `benches/out_buf_tb.sp` (signoff sim, design mode, schematic with estimated wire loads): CKV from
a kit buf_2 fed by a 50 % pulse with 80 ps edges, CLKOUT into 0.5 pF + 0.1 pF, limit 45 to 55 %.

## 1. p/n = 2.5 everywhere: 54.0 % at the slow corner
- Failure: NAND2 and three inverters at p/n = 2.5 (M3 10/4, M4 30/12): duty at 900 MHz 53.1 % tt,
  54.0 % slow, 52.7 % fast; inside, but 1 % from the limit at slow.
- Cause: two skews add. The bench's buf_2 already gives 52.5 % at CKV (tt, debug copy of the bench);
  out_buf's own CLKOUT-fall path was 6 ps (tt) to 18 ps (slow) slower than its rise path
  (+0.6 % to +1.6 %), mostly the n3 rise into the 43 um final stage.
- First fix tried, rejected: M4N 15, M3P 12 made out_buf's own share -1.9 % to -2.8 %, so CLKOUT read
  49.6 to 50.1 %; that only cancels this bench's buf_2, not a property of the cell.
- Fix kept: M4N 13.5 (nf 5), M3P 11 (nf 2): out_buf's own share -0.7 % to -1.2 % at the three
  corners; CLKOUT 51.4 % tt, 51.6 % slow, 51.3 % fast at 900 MHz; 50.7 / 50.9 / 50.7 % at 450 MHz.
  Power 2.15 mW at 900 MHz tt (budget 2.6 mW).

## Not done
No mismatch run, no jitter estimate. The 10-90 % rise is 264 ps at tt (304 ps slow): no limit is set
for it; a faster edge costs a wider final stage and power.
