# ==============================================================================================================
# flow/constraint.sdc: the timing of pll_top, one clock (CLK_REF) and its ports
# ==============================================================================================================
# Read by the flow at floorplan and again after the clock tree (flow/post_cts.tcl), and by flow/sta.tcl.
# Port budgets count from the mean clock arrival at the registers (signoff help timing); the figures come from
# architecture section 4's reference-cycle timing and section 5's interfaces.

# ---- clock
# CLK_REF: the 50 MHz reference (FREF rise), also the APB clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
# 0.2 ns of setup uncertainty: REFIN's edge jitter through the reference buffer and supply noise on the tree;
# 0.05 ns at hold, for the tree's own noise only (launch and capture on the same edge)
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# the 5 % on-chip variation of sign-off (signoff help timing: sdc), early and late, on cells and nets, so that
# the flow repairs what flow/sta.tcl then times
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- port groups
set analog_in  [get_ports {tdc_q[*] cnt[*]}]
set analog_out [get_ports {dtc_code[*] band[*] fine[*] clkout_en bias_byp}]
set apb_in     [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out    [get_ports {prdata[*] pready pslverr}]
set status_out [get_ports {locked cal_fail ref_lost_o state[*]}]

# ---- drivers and loads
# architecture section 5: analog outputs into the logic load a kit std-cell input, logic outputs reach the analog
# through kit std-cell buffers; the SoC's side is taken alike. Every input, CLK_REF too, from a kit buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# every output loads one kit buffer's input: buf_4's A, 2.4 fF (tt Liberty)
set_load 0.0024 [all_outputs]

# ---- budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# analog in (architecture section 4: "logic captures tdc_q and cnt of cycle k: next FREF rise, 20 ns, >= 10 ns
# setup; hold >= 0.3 ns at fast"): the TDC and the retimed count settle at most 10 ns after the rise, and hold
# their old value at least 0.3 ns after it, the table's hold figure
set_input_delay {*}$outside -max 10.0 $analog_in
set_input_delay {*}$outside -min 0.3 $analog_in

# analog out (architecture section 4: "logic outputs change: CLK_REF + <= 2 ns"): a code may change at most
# 2 ns after the rise, so 18 ns of the period lie outside; the analog samples none of them on CLK_REF (the DTC
# takes its code at the next rise, band and fine are levels), so the hold bound is 0: no code changes ahead of
# the rise that launches it
set_output_delay {*}$outside -max [expr {$clk_period - 2.0}] $analog_out
set_output_delay {*}$outside -min 0.0 $analog_out

# APB3 in: the SoC's bridge launches PSEL, PENABLE, PWRITE, PADDR and PWDATA from its flops on CLK_REF; 6 ns (30 %
# of the period) for its clock-to-out and the wires to the block, and at least 0.3 ns (a kit flop's clock-to-out
# at fast) before they change
set_input_delay {*}$outside -max 6.0 $apb_in
set_input_delay {*}$outside -min 0.3 $apb_in
# APB3 out: the bridge captures PRDATA, PREADY and PSLVERR at the next rise (zero wait states); 6 ns (30 %) for
# the wires back and its setup, 0 for its hold. PRDATA and PSLVERR are combinational from PADDR, PSEL,
# PENABLE and PWRITE in pll_regs (the read mux): that path, in to out, gets what the two budgets leave, 8 ns
set_output_delay {*}$outside -max 6.0 $apb_out
set_output_delay {*}$outside -min 0.0 $apb_out

# status to the SoC (LOCKED, CAL_FAIL, REF_LOST, STATE): read by the SoC's flops on CLK_REF, the APB's budget
set_output_delay {*}$outside -max 6.0 $status_out
set_output_delay {*}$outside -min 0.0 $status_out

# rst_n: asserted asynchronously, released by the SoC's reset synchroniser on CLK_REF: the APB's input budget, so
# that the release's recovery and removal at every register are timed against it
set_input_delay {*}$outside -max 6.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.3 [get_ports rst_n]

# ---- asynchronous input
# ref_lost: the counter's REF_LOST, from the CKV domain with no relation to CLK_REF; it sets flops
# asynchronously (lock_det) and gates clkout_en and ref_lost_o combinationally. Its bound to the registers:
# 10 ns, half a reference period, far inside the 256 CKV edges (at least 284 ns at FCW 18) that the counter has
# already waited; no hold, as nothing captures it on CLK_REF
set_max_delay 10.0 -ignore_clock_latency -from [get_ports ref_lost]
set_false_path -hold -from [get_ports ref_lost]
# to the two outputs that it gates, the bound counts their output budgets (OpenSTA subtracts the output delay):
# 20 ns less 18 leaves clkout_en the 2 ns of every code that faces the analog, 20 less 6 leaves ref_lost_o 14 ns
set_max_delay 20.0 -ignore_clock_latency -from [get_ports ref_lost] -to [get_ports {clkout_en ref_lost_o}]
