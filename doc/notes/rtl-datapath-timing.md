# rtl: the first cut of the one-product datapath still missed 20 ns at ss_100C_1v60

Each figure is the worst setup slack into a stage's flops from the estimate of runs/rtl-timing-estimate.txt (Yosys
and ABC at ss_100C_1v60, OpenROAD's sizing without wires, a 20 ns clock with a 5 % late derate): a model of the
logic, not the routed flow. The same estimate of the logic before its timing rework gives −30.84 ns on the filter and
Sigma-Delta stage (the stock flow's routed figure was −26.4 ns, V32), −8.58 ns on the phase detector, −2.28 ns on
the prediction.

**Miss 1 (phase detector).** With the two products in parallel (x0·inv_k and (n − 4)·ρ^·inv_k, then one adder),
the stage from the capture flops to φ still read −9.82 ns (no sizing). Its path: the TDC decode after the capture
flop (a popcount and a 48-fanout net, 6.5 ns), the (n − 4)·ρ^·inv_k product, the 32-bit sum, the 32-bit clip
compare against 4ρ^·inv_k and the mux, then the integer add.

**Fix.** The decode and x0·inv_k move ahead of the capture flop (tdc_q is stable 10 ns before the rise; rem and d
come from phase_acc's flops): −1.10 ns with sizing. Then (n − 4)·ρ^·inv_k as a choice of 0..4 times ρ^·inv_k (the
triple registered) added or taken off, and the TRACK clip decided on x itself in DTC steps (14 bits) beside the
sum, bit for bit the clip of the first loop: +3.07 ns, +3.16 ns with the triple formed by an add.

**Miss 2 (loop filter and Sigma-Delta).** A·φ + G_b·T into one adder, the clamp, then the Sigma-Delta's 12-bit add
and its carry into the fine code: −12.90 ns. The Sigma-Delta's adder and increment after the clamp took 7.5 ns.

**Fix.** The Sigma-Delta's accumulator is a fourth term of the filter's sum (sd_sum = OTW + acc), so its carry is
that sum's bit 12 and no adder follows the clamp, and A is kept to 2^−12 (UQ11.12, a 23 × 16 product):
−6.03 ns. Still a miss in this estimate; see runs/rtl-timing-estimate.txt for the final figure and what remains.

**Miss 3 (prediction).** 1 − PHRF (a 13-bit subtraction) ahead of the 13 × 14 product: −2.50 ns. **Fix.** 1 − PHRF
registered with R_R (from the accumulator's next value): +1.82 ns.

The estimate maps adders as Yosys's default (ripple carry chains of maj3 cells at 0.9 ns a bit at ss). The stock
flow maps them to Kogge-Stone carries (`lcu_kogge_stone.v`), which the estimate of the phase detector and the
prediction used; on the loop filter that map made ABC run for more than 10 minutes without an end, twice (with -D
20000 and without), so its figure is the ripple one.
