# tdc_stage: a 58 ps step with an in-stage cross pair, and the step against the power budget

Bench: a scratch line bench (one START edge into spice/tdc.spice, crossings of Y_k and YB_k
at tt, `signoff sim`, schematic with estimated wire loads), then `benches/tdc_tb.sp`. Target (R1): about 26 ps
at tt, >= 19 ps at fast, <= 40 ps at slow.

## 1. Drivers 1.3/0.65 um with a cross pair of minimum inverters in every stage: 58 ps at tt
- Failure: step 58.5 ps at tt (57 ps from the tdc_tb sweep at 12 ps resolution); a longer cross pair
  (L = 0.5 um) made it 73 ps.
- Cause: Y rises through the 1.3 um pfet while the cross pair's 0.42 um nfet, whose gate is YB (still high),
  pulls Y down: the nfet is about as strong as the pfet, so Y waits for YB. The cross pair's gates and drains and
  the 0.84 um SAFF input were also a large share of a small stage's load. Longer L only added gate load.
- Sizes tried at tt: 2.6/1.3 with cross pair 40 ps, 4/2 with cross pair 32.5 ps (slow 41.4, fast 25.7),
  6/3 with cross pair 29.7 ps; 4/2 without the pair 27.9 ps, 5/2.5 without 27.3 ps, 3/1.5 without 29.0 ps.
- Fix: no cross pair in the stage (the aligner's pair makes SP/SN complementary at the head of the line, and each
  stage keeps the polarity, so every stage has the same rise/fall pattern), drivers 3/1.5 um, SAFF input pair at
  the 0.42 um minimum, 0.5 fF of wire per node. tdc_tb at tt: 29.1 ps, no bubbles.

## 2. Drivers 4/2 um: 28 ps, but TDC with snap at 0.101 mW (budget 0.1 mW)
- tdc_tb at tt (12 ps resolution): 27.4 ps step, 0.066 mW; snap_tb at tt 0.035 mW.
- Cause: the line takes most of the TDC's energy (18 nodes of about 15 fF, charged and discharged once a
  reference cycle), and it grows with the driver width while the step hardly shrinks (self-loaded).
- Fix: 3/1.5 um: 29.1 ps, 0.057 mW (tdc_tb, tt); with snap_tb's 0.037 mW, 0.094 mW. The step is 3 ps above
  "about 26 ps"; the corner bounds hold: tdc_tb gives 37.0 ps at slow (<= 40) and 23.1 ps at fast (>= 19,
  window 187 ps, so +-94 ps against the +-76 ps asked).
