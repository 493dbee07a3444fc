SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/daufrac.toml
BENCH ?= vco_tune
CORNER ?= tt

.PHONY: all netlists bench loop loop-full plots pytest signoff test clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# BENCHES
bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

loop: netlists
	signoff sim $(CONFIG) loop --corner tt --out build/sim/loop-tt
	$(PYTHON) -m daufrac.plot lock build/sim/loop-tt/spec/loop/tt doc/plots/lock_tt.png

# The whole loop on transistors from preset to lock, timed. Too long for CI.
loop-full: netlists
	signoff sim $(CONFIG) loop_full --corner $(CORNER) --out build/sim/loop_full-$(CORNER)

plots: netlists
	signoff sim $(CONFIG) vco_tune --corner tt --out build/sim/vco_tune-tt
	$(PYTHON) -m daufrac.plot tuning build/sim/vco_tune-tt/spec/vco_tune/tt doc/plots/tuning_tt.png
	$(MAKE) loop

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: netlists pytest signoff

clean:
	rm -rf build
