# ==============================================================================================================
# maaedgepredictclock: builds everything from source. `make help` lists every target with what it needs and how
# long it takes (figures of the runs in runs/ that it names).
# ==============================================================================================================
# Every simulation is one thread (signoff's .spiceinit sets num_threads=1); seeds are fixed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CORNER     ?= tt
BUILD      ?= build
CONFIG     := signoff/pll.toml

SCH        := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/sch/%.spice,$(SCH))

.PHONY: flow help all netlists layout layout-png check test loop loop-full settle open-loop startup-sweep dco-convergence dco-crossings cpu-slow phase-noise datasheet
all: netlists layout cosim

include rtl/rtl.mk

# ---- make help: the lines below that start with "#:" are its text
#: make TARGET: what each target does and needs, and how long it took in the run named (runs/). Times are wall
#: unless CPU is said; every simulation is one ngspice thread; CI's machine has 8 cores. Tools: README section 6.
#:
#: Build (the SKY130 kit under $PDK_ROOT)
#:   all                  netlists, layout and cosim
#:                        11.3 s from an empty build/ (runs/make-times.txt)
#:   netlists             xschem: the leaf cells to build/sch, and build/sch/dtc.spice for LVS
#:                        1.2 s (runs/make-times.txt)
#:   layout               Magic: the drawn DTC (layout/dtc.tcl) to build/layout/dtc.gds
#:                        1.1 s (runs/make-times.txt)
#:   layout-png           KLayout and the GDS: doc/img/dtc_layout.png
#:                        2.4 s, its command writing into build/ (runs/make-times.txt)
#:   cosim                ngspice's vlnggen and Verilator: the logic as a d_cosim model, build/cosim/pll_cosim.so
#:                        9.1 s (runs/make-times.txt)
#:   rtl-lint             Verilator --lint-only on the logic
#:                        0.5 s (runs/make-times.txt)
#:   logic-reset          Icarus: pll_top's outputs known after reset (prints unknown_outputs)
#:                        0.1 s (runs/make-times.txt)
#:   wrap-vectors         Icarus: tests/cases/wrap_update_vectors.txt, dtc_lms's wrap update on held channels, which
#:                        tests/test_model.py replays through the model (tests/rtl/tb_dtc_lms_vectors.sv)
#:                        0.2 s (runs/model-follows-rtl.txt)
#:   cells                Yosys (read_slang) and ABC on sky130_fd_sc_hd: the logic's cell count
#:                        18.3 s (runs/make-times.txt)
#:   rtl-identity REF=c   Icarus and git: the test mode against commit c's logic, recorded in runs/rtl-identity.txt
#:                        no time recorded (runs/rtl-identity.txt holds the result only)
#:   flow                 OpenROAD-flow-scripts ($FLOW_HOME), OpenROAD and Yosys: the logic through the stock sky130hd
#:                        flow to routing, timed at slow and fast (prints violations, setup_slack_ns, hold_slack_ns)
#:                        1,469 s of CPU on one thread, 1,123 s of it detailed routing (design run build/flow-a3,
#:                        runs/flow-a3.txt)
#:
#: Test and sign-off
#:   test                 netlists and cosim (the tests never read the layout); pytest, pytest-xdist, Icarus, ngspice
#:                        66 s with 8 jobs (275 passed, the clean-clone CI of commit 081c736, runs/ci-081c736.txt);
#:                        39 s with TEST_JOBS=2 (275 passed, runs/make-times.txt)
#:   check                all and test, then signoff run on signoff/dtc.toml and signoff/pll.toml, whole (what CI runs)
#:                        4,423 s (73.7 min) and 28,761 s of CPU on 8 cores (the clean-clone CI of commit 483d890,
#:                        runs/ci-483d890.txt); only a last line of SIGNOFF PASS is signed off
#:   bench-NAME CORNER=C  all and signoff: one bench of signoff/pll.toml at one corner
#:                        CPU at slow: loop 1,662 s, settle 2,036 s and the model's blocks 327 s of ngspice (CI of
#:                        commit 8896df8, runs/ci-8896df8.txt); from runs/cpu-slow.txt dco 222 s, count_path 474 s,
#:                        r2_timing 763 s, retime_tb 237 s, snap_tb 234 s, cnt_tb 229 s, tdc_tb 196 s, ref_buf_tb 13.7 s,
#:                        bias_tb 3.7 s
#:
#: Recorded runs (each writes its record into runs/; start the long ones with nohup)
#:   loop CORNER=tt       all, signoff and matplotlib: the loop bench, its figures and doc/img/lock_transient.png
#:                        2,005 s of ngspice CPU at tt, one ngspice at a time (the loop bench in the clean-clone CI of
#:                        commit 8896df8, runs/ci-8896df8.txt); make loop itself was not run in this change
#:   loop-full CORNER=tt  all and signoff: the whole transistor loop for 60 cycles from a 0.1 UI phase error
#:                        never completed: stopped by hand after 51 min, its calibration and two placing runs (1,329 s
#:                        of ngspice CPU) on an older loop bench (runs/loop-full-tt.txt)
#:   settle CORNER=tt     all and signoff: the settling run (behavioural DCO and counter)
#:                        2,257 s of ngspice CPU at tt (the settle bench in the clean-clone CI of commit 8896df8)
#:   open-loop CORNER=tt  all and signoff: loop_open and settle_open side by side, the hold bit set
#:                        1,721 s and 1,706 s of user CPU at tt on the schematic DTC (runs/loop_open-tt.txt, runs/settle_open-tt.txt)
#:   startup-sweep        all and signoff: the bias start-up at ss -40 C and ff 125 C
#:                        2.5 s and 2.2 s (runs/startup-sweep.txt)
#:   dco-convergence      all and signoff: the DCO's step-halving test at tt, slow and fast side by side
#:                        4,814 / 4,606 / 4,945 s at tt / slow / fast (runs/dco-convergence.txt; slow's rerun)
#:   dco-crossings        all and signoff: the dco bench at the twelve crossings of tt, ss and ff with 1.71 and
#:                        1.89 V and -40 and 125 C, six at a time (runs/dco-crossings.txt)
#:   cpu-slow             all and signoff: the nine block benches at slow, one after another
#:                        about 1,905 s of CPU, the sum of their figures in runs/cpu-slow.txt
#:   phase-noise BLOCKS=f python (numpy, scipy, matplotlib) and a model bench's blocks.json: doc/img/phase_noise.png
#:                        the model alone 23 to 28 s (runs/cpu-slow.txt, model row)
#:
#: Datasheet
#:   datasheet            python (numpy, scipy, matplotlib, Pillow), git, KLayout and a whole sign-off run of this commit
#:                        in SIGNOFF_RUN (default build/signoff) with this tree's build/ products: doc/datasheet.md and
#:                        its four plots in doc/img; refuses a partial run or one of another commit (ACCEPT_REBUILT=
#:                        "build/layout/dtc.gds" where make drew the GDS again after the run: Magic dates it)
#:                        21.4 s on the clean-clone CI of commit 483d890's build/signoff (runs/datasheet-483d890.txt)
help:
	@sed -n 's/^#: \{0,1\}//p' $(firstword $(MAKEFILE_LIST))

netlists: $(NETLISTS) $(BUILD)/sch/dtc.spice

# The DTC's whole schematic for LVS: the level above its leaves and the leaves' netlists, in one file.
$(BUILD)/sch/dtc.spice: spice/dtc.spice $(patsubst %,$(BUILD)/sch/dtc_%.spice,line mux fine latch)
	cat $^ > $@

# The drawn DTC (layout/dtc.tcl and its four parts), written to build/layout/dtc.gds; never into the repository.
LAYOUT_TCL := $(wildcard layout/*.tcl)
layout: $(BUILD)/layout/dtc.gds
$(BUILD)/layout/dtc.gds: $(LAYOUT_TCL)
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && rm -f *.mag && echo 'source $(CURDIR)/layout/dtc.tcl; dtc_build dtc.gds; quit -noprompt' \
	  | magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc > magic.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# One leaf cell a schematic; the netlist is a .subckt named after the file, ports in the schematic's pin order.
$(BUILD)/sch/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/sch $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(BUILD)/sch $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# pytest on the machine's cores (pytest-xdist): nothing else runs while it does. The tests read the leaf netlists
# (build/sch) and the d_cosim model (build/cosim), never the layout, so `make test` does not draw the DTC.
TEST_JOBS  ?= 8
test: netlists cosim
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

# The layout plot of the datasheet (doc/img/dtc_layout.png), drawn by KLayout from the GDS.
layout-png: $(BUILD)/layout/dtc.gds
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd png=doc/img/dtc_layout.png -r layout/dtc_png.py

# The README's test command: pytest, then the whole sign-off of every configuration in signoff/ (the drawn DTC's,
# then the PLL's); it fails if any of them fails. `all` draws the layout, which signoff/dtc.toml checks.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all test
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The main job: the closed loop on transistors at tt (CORNER=...), its progress, figures and lock-transient plot.
loop: all
	PYTHON=$(PYTHON) benches/run_loop.sh $(CORNER) doc/img/lock_transient.png

# Recorded runs (failures too): the output goes to runs/ with the date, the corner and the CPU time.
loop-full: all
	@mkdir -p runs
	( echo "# recorded by make loop-full on $$(date -u +%F): the full transistor loop at $(CORNER)"; \
	  /usr/bin/time -f "%U s user, %e s wall" signoff sim $(CONFIG) loop_full --corner $(CORNER) ) \
	  > runs/loop-full-$(CORNER).txt 2>&1; \
	  rc=$$?; echo "exit $$rc" >> runs/loop-full-$(CORNER).txt; tail -40 runs/loop-full-$(CORNER).txt; exit $$rc

settle: all
	@mkdir -p runs
	( echo "# recorded by make settle on $$(date -u +%F): the settling run at $(CORNER) (behavioural DCO and counter)"; \
	  /usr/bin/time -f "%U s user, %e s wall" signoff sim $(CONFIG) settle --corner $(CORNER) ) \
	  > runs/settle-$(CORNER).txt 2>&1; rc=$$?; echo "exit $$rc" >> runs/settle-$(CORNER).txt; \
	  tail -30 runs/settle-$(CORNER).txt; exit $$rc

# The records with the loop opened (design review V17): the loop bench's runs and the settling run with the hold
# bit set, at one corner, recorded in runs/ (each must fail its row; no row reads them).
open-loop: all
	@mkdir -p runs
	for b in loop_open settle_open; do \
	  ( echo "# recorded by make open-loop on $$(date -u +%F): $$b at $(CORNER) (signoff sim, schematic)"; \
	    /usr/bin/time -f "%U s user, %e s wall" signoff sim $(CONFIG) $$b --corner $(CORNER) -j 2 --out build/$$b-$(CORNER); \
	    echo "exit $$?"; echo "# ---- the bench's output (command.log)"; \
	    cat build/$$b-$(CORNER)/spec/$$b/$(CORNER)/command.log ) > runs/$$b-$(CORNER).txt 2>&1 & \
	done; wait

startup-sweep: all
	@mkdir -p runs
	( echo "# recorded by make startup-sweep on $$(date -u +%F) (signoff sim, schematic)"; \
	  echo "# bias start-up, ss at -40 C and ff at 125 C (design review R15)"; \
	  time signoff sim $(CONFIG) bias_startup --corner slow --at temp=-40; \
	  time signoff sim $(CONFIG) bias_startup --corner fast --at temp=125 ) > runs/startup-sweep.txt 2>&1; \
	  rc=$$?; echo "exit $$rc" >> runs/startup-sweep.txt; cat runs/startup-sweep.txt; exit $$rc

# The dco bench at every crossing of process, supply end and temperature end (tt, ss and ff, each with its sign-off
# corner's passives; 1.71 and 1.89 V; -40 and 125 C), six ngspice at a time, each with its CPU: every band's two fine
# codes and the bench's figures, recorded in runs/dco-crossings.txt.
DCOX_RECORD ?= runs/dco-crossings.txt
dco-crossings: all
	@mkdir -p runs $(BUILD)
	@start=$$(date -u '+%F %H:%M UTC'); n=0; \
	for c in tt slow fast; do for t in -40 125; do for v in 1.71 1.89; do \
	  ( /usr/bin/time -f "$$c, $$t C, $$v V: %U s user, %S s system, %e s wall" \
	      signoff sim $(CONFIG) dco --corner $$c --at temp=$$t --at vdd=$$v --out $(BUILD)/dcox-$$c-$$t-$$v; \
	    echo "exit $$?" ) > $(BUILD)/dcox-$$c-$$t-$$v.txt 2>&1 & \
	  n=$$((n + 1)); if [ $$n -eq 6 ]; then wait; n=0; fi; \
	done; done; done; wait; \
	( echo "# recorded by make dco-crossings, started $$start: signoff sim $(CONFIG) dco at each crossing (schematic)"; \
	  for c in tt slow fast; do for t in -40 125; do for v in 1.71 1.89; do \
	    echo "# ======== $$c, $$t C, $$v V"; grep -E "^(exit|$$c, )" $(BUILD)/dcox-$$c-$$t-$$v.txt; \
	    log=$$(ls $(BUILD)/dcox-$$c-$$t-$$v/spec/dco/*/run.log); \
	    grep -E '^(f_low_mhz|f_high_mhz|overlap_min|bands_failed|ramp_started|vsn_min_v|dac_vdsat_v|p_mw|f_p_mhz) ' $$log; \
	    echo "band  f(fine 255) MHz  f(fine 0) MHz  K_DCO kHz"; \
	    for b in 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31; do \
	      echo "$$b  $$(grep -E "^f_b$${b}_f255_mhz " $$log | cut -d= -f2)  $$(grep -E "^f_b$${b}_f000_mhz " $$log | cut -d= -f2)" \
	           " $$(grep -E "^kdco_b$${b}_khz " $$log | cut -d= -f2)"; \
	    done; \
	  done; done; done ) > $(DCOX_RECORD); \
	cat $(DCOX_RECORD); ! grep -Eq '^exit [^0]' $(DCOX_RECORD)

# The DCO's convergence under the loop bench's one integration method (design review V24): the dco_convergence bench
# at tt, slow and fast side by side (three ngspice), each with its CPU, recorded in runs/dco-convergence.txt.
DCOCONV_CORNERS ?= tt slow fast
DCOCONV_RECORD  ?= runs/dco-convergence.txt
dco-convergence: all
	@mkdir -p runs $(BUILD)
	@start=$$(date -u '+%F %H:%M UTC'); \
	for c in $(DCOCONV_CORNERS); do \
	  ( /usr/bin/time -f "$$c: %U s user, %S s system, %e s wall" \
	      signoff sim $(CONFIG) dco_convergence --corner $$c --out $(BUILD)/dcoconv-$$c; \
	    echo "$$c: exit $$?"; echo "# ---- $$c: the bench's output (command.log)"; \
	    cat $(BUILD)/dcoconv-$$c/spec/dco_convergence/$$c/command.log ) > $(BUILD)/dcoconv-$$c.txt 2>&1 & \
	done; wait; \
	( echo "# recorded by make dco-convergence, started $$start: signoff sim $(CONFIG) dco_convergence at" \
	       "$(DCOCONV_CORNERS) side by side (schematic; the loop bench's own DCO decks and options)"; \
	  for c in $(DCOCONV_CORNERS); do echo "# ======== $$c"; cat $(BUILD)/dcoconv-$$c.txt; done ) > $(DCOCONV_RECORD); \
	cat $(DCOCONV_RECORD); ! grep -Eq '^(tt|slow|fast): exit [^0]' $(DCOCONV_RECORD)

# The CPU time of every block bench at the slow corner (design review R9), recorded in runs/cpu-slow.txt.
BLOCK_BENCHES := bias_tb ref_buf_tb out_buf_tb cnt_tb retime_tb snap_tb tdc_tb r2_timing dco
cpu-slow: all
	@mkdir -p runs
	( echo "# recorded by make cpu-slow on $$(date -u +%F): user CPU of signoff sim BENCH --corner slow (schematic)"; \
	  for b in $(BLOCK_BENCHES); do /usr/bin/time -f "$$b %U s user, %e s wall" \
	    signoff sim $(CONFIG) $$b --corner slow --samples 0 > /dev/null || echo "$$b FAILED"; done ) \
	  > runs/cpu-slow.txt 2>&1; cat runs/cpu-slow.txt

# The model on a given block measurement (a blocks.json from the model bench's run folder), with the phase-noise plot.
phase-noise:
	@test -n "$(BLOCKS)" || { echo "make phase-noise needs BLOCKS=<blocks.json>"; exit 1; }
	$(PYTHON) -m maaedgepredictclock.modelbench --blocks $(BLOCKS) --plot doc/img/phase_noise.png

# The datasheet from a whole sign-off run of this commit (maaedgepredictclock/datasheet.py): doc/datasheet.md, doc/img.
SIGNOFF_RUN    ?= $(BUILD)/signoff
ACCEPT_REBUILT ?=
datasheet:
	$(PYTHON) -m maaedgepredictclock.datasheet doc/datasheet.md --build $(SIGNOFF_RUN) \
	  $(foreach f,$(ACCEPT_REBUILT),--accept-rebuilt $(f))

# The flow bench: the logic (RTL_TOP, rtl/rtl.mk) through ORFS on sky130hd into build/flow, then flow/sta.tcl at the
# slow and the fast corner; one thread (NUM_CORES = 1 in maaedgepredictclock/flowbench.py).
flow:
	$(PYTHON) -m maaedgepredictclock.flowbench --rtl "$(RTL_TOP)" --out $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/flow)
