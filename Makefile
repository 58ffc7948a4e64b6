# maaedgepredictclock: builds everything from source.
#   make netlists          xschem leaf cells -> build/sch/*.spice
#   make cosim             the logic as a d_cosim model (Verilator through ngspice vlnggen)
#   make loop              the main job: the closed loop at tt on transistors (started in lock), its progress,
#                          figures and doc/img/lock_transient.png
#   make check             what CI runs: build, pytest, then signoff on every signoff/*.toml (dtc, pll), whole
#   make layout            the drawn DTC (layout/dtc.tcl) -> build/layout/dtc.gds
#   make loop-full CORNER=tt   the full transistor loop from a phase error until settled, recorded in runs/
#   make open-loop CORNER=tt   the loop bench's runs and the settling run with the loop opened, recorded in runs/
#   make startup-sweep     bias start-up at ss -40 C and ff 125 C, recorded in runs/
#   make dco-convergence   the DCO under the loop bench's integration method, step halved, at tt, slow and fast, in runs/
#   make bench-NAME CORNER=tt  one bench of signoff/pll.toml at one corner (dco, dtc, loop, settle, bias_tb, ...)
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

.PHONY: all netlists layout layout-png check test loop loop-full settle open-loop startup-sweep dco-convergence cpu-slow phase-noise
all: netlists layout cosim

include rtl/rtl.mk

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

# pytest on the machine's cores (pytest-xdist): nothing else runs while it does
TEST_JOBS  ?= 8
test: all
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

# The layout plot of the datasheet (doc/img/dtc_layout.png), drawn by KLayout from the GDS.
layout-png: $(BUILD)/layout/dtc.gds
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  -rd png=doc/img/dtc_layout.png -r layout/dtc_png.py

# The README's test command: pytest, then the whole sign-off of every configuration in signoff/ (the drawn DTC's,
# then the PLL's); it fails if any of them fails.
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
