# ==============================================================================================================
# rtl/rtl.mk: build targets of the control logic, included by the main Makefile
# ==============================================================================================================
#   make cosim     $(BUILD)/cosim/pll_cosim.so, the logic as a d_cosim model (Verilator through
#                  ngspice's vlnggen script), for benches/logic_cosim.sp and the loop deck
#   make rtl-lint  verilator --lint-only -Wall on the logic sources (pll_cosim, pll_ctrl, pll_top)
#   make logic-reset  Icarus: pll_top's outputs known after reset and after a reset in lock; prints
#                  "unknown_outputs = N" and PASS or FAIL, and exits non-zero only when it cannot run
#   make cells     Yosys (read_slang, synth -top pll_top, ABC on sky130_fd_sc_hd tt_025C_1v80): cells by module
# vlnggen names its output after the first *.v argument; these sources are *.sv, so it writes ".so"
# and "_obj_dir" in its working folder, and the rule renames the library. vlnggen compiles with -Os.
# The rule then checks that the d_cosim port order (inputs.h, outputs.h) is the word order that
# rtl/pll_cosim.sv documents.

BUILD          ?= build
RTL_CORE       := rtl/pll_pkg.sv rtl/tdc_decode.sv rtl/phase_acc.sv rtl/phase_det.sv \
                  rtl/loop_filter.sv rtl/sigma_delta.sv rtl/kr_divider.sv rtl/band_search.sv \
                  rtl/dtc_cal.sv rtl/dtc_lms.sv rtl/lock_det.sv rtl/sequencer.sv rtl/pll_ctrl.sv
RTL_SRC        := $(RTL_CORE) rtl/pll_cosim.sv
RTL_TOP        := $(RTL_CORE) rtl/pll_regs.sv rtl/pll_top.sv
COSIM_DIR      := $(BUILD)/cosim
COSIM_SO       := $(COSIM_DIR)/pll_cosim.so
COSIM_IN_ORDER := in_w0 in_w1 in_w2 in_w3 in_w4
COSIM_OUT_ORDER:= out_w0 out_w1 out_w2

CELLS_LIB      ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: cosim rtl-lint logic-reset cells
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
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_CORE)
	verilator --lint-only -Wall --top-module pll_top $(RTL_TOP)

logic-reset:
	mkdir -p $(BUILD)/logic_reset
	iverilog -g2012 -o $(BUILD)/logic_reset/tb_reset_x.vvp $(RTL_TOP) tests/rtl/tb_reset_x.sv
	vvp -n $(BUILD)/logic_reset/tb_reset_x.vvp > $(BUILD)/logic_reset/out.txt
	@grep -E '^(lost_reference_reads = |unknown_outputs = |PASS|FAIL)' $(BUILD)/logic_reset/out.txt
	@grep -q '^unknown_outputs = [0-9]*$$' $(BUILD)/logic_reset/out.txt

cells:
	mkdir -p $(BUILD)/cells
	yosys -q -l $(BUILD)/cells/yosys.log -p 'read_slang --keep-hierarchy $(RTL_TOP) --top pll_top; synth -top pll_top; dfflibmap -liberty $(CELLS_LIB); abc -liberty $(CELLS_LIB) -dont_use *lpflow* -dont_use *probe*; opt_clean; tee -o $(BUILD)/cells/stat.txt stat -liberty $(CELLS_LIB)'
	@grep -E "^=== |cells$$| +[0-9]+ +[0-9.E+-]* +cells|Chip area" $(BUILD)/cells/stat.txt

# make rtl-identity REF=<commit>: the test mode of the present pll_ctrl against a given commit's, every output at
# every cycle (tests/rtl/tb_ctrl_identity.sv), recorded in runs/rtl-identity.txt. A design check run when the logic
# changes under the loop benches; CI does not run it (its reference is a commit the caller names).
REF_MODULES := pll_pkg tdc_decode phase_acc phase_det loop_filter sigma_delta pll_ctrl
.PHONY: rtl-identity
rtl-identity:
	@test -n "$(REF)" || { echo "make rtl-identity needs REF=<commit>"; exit 1; }
	@mkdir -p $(BUILD)/rtl_identity runs
	@for m in $(REF_MODULES); do git show $(REF):rtl/$$m.sv | \
	  sed -E "$$(for o in $(REF_MODULES); do printf 's/\\<%s\\>/ref_%s/g;' $$o $$o; done)" \
	  > $(BUILD)/rtl_identity/ref_$$m.sv || exit 1; done
	iverilog -g2012 -o $(BUILD)/rtl_identity/tb.vvp $(RTL_TOP) $(addprefix $(BUILD)/rtl_identity/ref_,$(addsuffix .sv,$(REF_MODULES))) \
	  tests/rtl/tb_ctrl_identity.sv
	( echo "# recorded by make rtl-identity REF=$(REF) on $$(date -u +%F): present pll_ctrl against $(REF)'s, test mode"; \
	  vvp -n $(BUILD)/rtl_identity/tb.vvp ) > runs/rtl-identity.txt 2>&1; rc=$$?; cat runs/rtl-identity.txt; \
	  grep -q '^PASS tb_ctrl_identity' runs/rtl-identity.txt && [ $$rc = 0 ]

# make wrap-vectors: tests/cases/wrap_update_vectors.txt, the wrap update of rtl/dtc_lms.sv on held channels from
# seeded random phi (tests/rtl/tb_dtc_lms_vectors.sv, Icarus), which tests/test_model.py replays through the model
.PHONY: wrap-vectors
wrap-vectors:
	@mkdir -p $(BUILD)/wrap_vectors
	iverilog -g2012 -o $(BUILD)/wrap_vectors/tb.vvp $(RTL_TOP) tests/rtl/tb_dtc_lms_vectors.sv 2> $(BUILD)/wrap_vectors/iverilog.log
	vvp -n $(BUILD)/wrap_vectors/tb.vvp +vectors=tests/cases/wrap_update_vectors.txt | tee $(BUILD)/wrap_vectors/out.txt
	@grep -q '^PASS tb_dtc_lms_vectors' $(BUILD)/wrap_vectors/out.txt
