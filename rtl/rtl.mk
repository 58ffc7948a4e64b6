# rtl/rtl.mk: build targets of the control logic, included by the main Makefile.
#   make cosim     $(BUILD)/cosim/pll_cosim.so, the logic as a d_cosim model (Verilator through
#                  ngspice's vlnggen script), for benches/logic_cosim.sp and the loop deck
#   make rtl-lint  verilator --lint-only -Wall on the logic sources
# vlnggen names its output after the first *.v argument; these sources are *.sv, so it writes ".so"
# and "_obj_dir" in its working folder, and the rule renames the library. vlnggen compiles with -Os.
# The rule then checks that the d_cosim port order (inputs.h, outputs.h) is the word order that
# rtl/pll_cosim.sv documents.

BUILD          ?= build
RTL_SRC        := rtl/pll_pkg.sv rtl/tdc_decode.sv rtl/phase_acc.sv rtl/phase_det.sv \
                  rtl/loop_filter.sv rtl/sigma_delta.sv rtl/pll_ctrl.sv rtl/pll_cosim.sv
COSIM_DIR      := $(BUILD)/cosim
COSIM_SO       := $(COSIM_DIR)/pll_cosim.so
COSIM_IN_ORDER := in_w0 in_w1 in_w2 in_w3 in_w4
COSIM_OUT_ORDER:= out_w0 out_w1 out_w2

.PHONY: cosim rtl-lint
cosim: $(COSIM_SO)

$(COSIM_SO): $(RTL_SRC) rtl/rtl.mk
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --top-module pll_cosim $(abspath $(RTL_SRC)) \
	  > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/vlnggen/.so || { tail -30 $(COSIM_DIR)/vlnggen/vlnggen.log; exit 1; }
	@got_in="$$(sed -n 's/^VL_DATA([^,]*,\([A-Za-z0-9_]*\),.*/\1/p' $(COSIM_DIR)/vlnggen/_obj_dir/inputs.h | xargs)"; \
	 got_out="$$(sed -n 's/^VL_DATA([^,]*,\([A-Za-z0-9_]*\),.*/\1/p' $(COSIM_DIR)/vlnggen/_obj_dir/outputs.h | xargs)"; \
	 [ "$$got_in" = "$(COSIM_IN_ORDER)" ] && [ "$$got_out" = "$(COSIM_OUT_ORDER)" ] || \
	 { echo "d_cosim port order is '$$got_in' / '$$got_out', pll_cosim.sv documents '$(COSIM_IN_ORDER)' / '$(COSIM_OUT_ORDER)'"; exit 1; }
	mv -f $(COSIM_DIR)/vlnggen/.so $@

rtl-lint:
	verilator --lint-only -Wall --top-module pll_cosim $(RTL_SRC)
	verilator --lint-only -Wall --top-module pll_ctrl $(filter-out rtl/pll_cosim.sv,$(RTL_SRC))
