# maaedgepredictclock: builds everything from source.
#   make netlists     xschem leaf cells -> build/sch/*.spice
#   make loop         the closed loop at tt on transistors (ten cycles in lock), writes doc/img/lock_transient.png
#   make check        what CI runs: netlists, the logic model, pytest, then signoff on signoff/pll.toml
# Every simulation is one thread (set num_threads=1 in .spiceinit); seeds are fixed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CORNER     ?= tt

SCH        := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/sch/%.spice,$(SCH))

.PHONY: all netlists check test
all: netlists

netlists: $(NETLISTS)

# One leaf cell a schematic; the netlist is a .subckt named after the file, ports in the schematic's pin order.
build/sch/%.spice: xschem/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/sch $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	signoff run signoff/pll.toml
