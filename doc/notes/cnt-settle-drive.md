# cnt_tspc: counter bits settled too late for the strobe (first sizing)

**Bench.** A scratch probe deck (counter alone, CKV from a kit buf_4, 80 ns, tmax 10 ps), schematic, tt and
slow, before `benches/cnt_tb.sp` existed. The figure was the latest 10 %/90 % crossing of any of Q0..Q6 after
a CKV rise, against half a CKV period (where STB rises).

**Miss.** First sizing: clock buffer W = 1/0.5 then 4/2 µm (p/n), output inverter of each TSPC flop
1/0.5 µm, stage-3 pull-up 1.26 µm. At tt, 1.4 GHz, the last bit settled 366 ps after the CKV rise, past the
half period of 357 ps; CK took about 110 ps from CKV and had 80 to 150 ps edges.

**Cause.** Weak p-channel drive into the loads: the CK spine carries 28 clocked gates (about 50 fF) plus
about 12 fF of wire, and each Q drives the carry gates, its mux, the static QB inverter, retime and wire
(about 15 fF) from a 1 µm pfet.

**Fix.** Pre-driver 3/1.5 µm, CK driver 12/6 µm, Q inverter 2/1 µm, stage-3 pull-up 2 µm. The same probe then
gave 272 ps at tt and 348 ps at slow (1.4 GHz, half period 357 ps), and counted right at slow 1.8 GHz.
In `cnt_tb` (900 MHz, retime as the load) the least margin to the CKV fall or STB is then 243 ps at tt.
