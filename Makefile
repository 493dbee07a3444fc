SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
# Command benches call python3, so the environment's interpreter comes first for signoff too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/daufrac.toml
TANK_CONFIG := signoff/vco_tank.toml
BENCH ?= vco_tune
CORNER ?= tt
CROSSINGS := benches/crossings.toml
# plots name the commit whose circuits made them
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
RUN_LABEL = make plots at $(COMMIT)
CROSSING_BENCHES := vco_open aac pfd cp lpf bias div2 div15 outbuf varactor_ac tap
CROSSING_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high

.PHONY: all venv netlists layout layout-plot flow bench bank-sweep crossings loop loop-full relock standby-exit step-check sweep-settle pushing model-cases plots pytest signoff test clean

all: netlists layout

# PYTHON ENVIRONMENT
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pip==26.3.1
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | build/xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@

build/xschem:
	mkdir -p $@ $(HOME)/.xschem

# LAYOUT
# The drawn tank, from its Magic script; the GDS stays in build/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The benches simulate the extraction with each transistor's parallel fingers merged, as LVS merges
# them: ngspice's time goes into device evaluation, and 260 finger instances would triple it.
layout: build/layout/vco_tank.gds build/layout/vco_tank.spice

build/layout/vco_tank.gds: layout/vco_tank.tcl
	mkdir -p build/layout
	cd layout && magic -dnull -noconsole -rcfile $(MAGICRC) vco_tank.tcl > ../build/layout/magic.log 2>&1
	test -s build/layout/vco_tank.gds
	test -s build/layout/vco_tank.ext.spice

build/layout/vco_tank.ext.spice: build/layout/vco_tank.gds
	test -s $@

build/layout/vco_tank.spice: build/layout/vco_tank.ext.spice build/xschem/vco_tank.spice daufrac/netlist.py
	python3 -m daufrac.netlist build/layout/vco_tank.ext.spice build/xschem/vco_tank.spice $@

# Metal and MIM layers of the drawn tank, with the PDK's layer colours; klayout's Python is $(PYTHON_EXE).
layout-plot: layout
	$(PYTHON_EXE) layout/render.py build/layout/vco_tank.gds doc/plots/layout.png "vco_tank"

# CONTROLLER FLOW
# The kit's OpenROAD flow on the controller, with its layout, SPEFs and reports in build/flow.
flow:
	bash flow/run.sh build/flow

# BENCHES
# Every bench of $(CONFIG) that holds vco_tank simulates its extraction, so each target that runs one
# builds the layout as well as the netlists. The crossings' configuration keeps the tank's schematic.
bench: netlists layout venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# Every band at both ends of the control range against the bank fitted from its carries.
bank-sweep: netlists layout venv
	signoff sim $(CONFIG) bank_sweep --corner $(CORNER) --out build/sim/bank_sweep-$(CORNER)

# Every block bench at the crossings of the corners' ranges, once and outside CI. Each run keeps its
# deck and log in build/crossings/BENCH-CORNER, figures.txt collects what they print, and the make
# fails if any run or row fails.
crossings: netlists venv
	rm -rf build/crossings
	mkdir -p build/crossings
	set -o pipefail; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	      | tee -a build/crossings/figures.txt || status=1; \
	  done; \
	done; \
	if grep '^row ' build/crossings/figures.txt | grep -v ', met '; then status=1; fi; \
	exit $$status

loop: netlists layout venv
	signoff sim $(CONFIG) loop --corner tt --out build/sim/loop-tt
	$(PYTHON) -m daufrac.plot lock build/sim/loop-tt/spec/loop/tt doc/plots/lock_tt.png \
	  "make loop at $(COMMIT) (loop bench, tank extracted)"

# Standby exit on transistors at one corner, driven by the controller's recorded exit sequence.
relock: netlists layout venv
	signoff sim $(CONFIG) relock --corner $(CORNER) --out build/sim/relock-$(CORNER)

# The controller's exit sequence, recorded by the logic bench's standby case. The case fails while the
# committed copy differs, so its verdict is ignored here and the logic bench must pass afterwards.
standby-exit: venv
	-$(PYTHON) tests/logic/run.py --top harness --filter '^cases\.standby$$'
	cp build/logic/harness/standby_exit.json tests/cases/standby_exit.json

# The whole loop on transistors from preset to lock, timed. Too long for CI.
loop-full: netlists layout venv
	signoff sim $(CONFIG) loop_full --corner $(CORNER) --out build/sim/loop_full-$(CORNER)

# Every bench with frequency reads, at its own steps and with every read at 200 steps a cycle, at tt, ss
# and ff without mismatch samples, and each row's change against its margin. Run with make -j.
STEP_CHECK_BENCHES := loop model aac_sweep pfd_cp vco_tune vco_noise
STEP_CHECK_RUNS := $(foreach steps,200 own,$(foreach bench,$(STEP_CHECK_BENCHES),$(foreach corner,tt ss ff,\
  build/step_check/$(bench)-$(corner)-$(steps)/spec/values.csv)))

# The runs at 200 steps take up to eight times as long, so their configuration gives every bench eight
# times the patience.
STEP_CHECK_CONFIG := build/step_check/config.toml

step-check: netlists layout venv
	rm -rf build/step_check
	$(MAKE) $(STEP_CHECK_RUNS)
	set -o pipefail; $(PYTHON) -m daufrac.step_check build/step_check | tee build/step_check/table.txt

$(STEP_CHECK_CONFIG):
	mkdir -p build/step_check
	printf 'include = "$(CONFIG)"\npatience = 24\n' > $@

# A run whose row is missed still leaves its values, which the table shows.
build/step_check/%/spec/values.csv: | $(STEP_CHECK_CONFIG)
	-$(if $(filter 200,$(word 3,$(subst -, ,$*))),DAUFRAC_STEPS_PER_CYCLE=200) \
	  signoff sim $(STEP_CHECK_CONFIG) $(word 1,$(subst -, ,$*)) \
	  --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/step_check/$* > build/step_check/$*.log 2>&1
	grep -q '[0-9]' $@

# The tail sweep at ss and ff at -40 C without mismatch samples, with every settle of the sweep as built
# and doubled, and the penalty and each level's estimate side by side. Run with make -j4.
SWEEP_SETTLE_RUNS := $(foreach scale,1 2,$(foreach corner,ss ff,build/sweep_settle/$(corner)-$(scale)/spec/values.csv))

sweep-settle: netlists layout venv
	rm -rf build/sweep_settle
	$(MAKE) $(SWEEP_SETTLE_RUNS)
	set -o pipefail; $(PYTHON) -m daufrac.sweep_settle build/sweep_settle | tee build/sweep_settle/table.txt

# A run whose row is missed still leaves its values, which the table shows.
build/sweep_settle/%/spec/values.csv:
	mkdir -p build/sweep_settle
	-DAUFRAC_SWEEP_SETTLE_SCALE=$(word 2,$(subst -, ,$*)) signoff sim $(CONFIG) aac_sweep \
	  --corner $(word 1,$(subst -, ,$*)) --samples 0 --at temp=-40 --out build/sweep_settle/$* \
	  > build/sweep_settle/$*.log 2>&1
	grep -q '[0-9]' $@

# Frequency against supply, the datasheet's pushing, at tt, ss and ff.
pushing: netlists layout venv
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) pushing --corner $$corner --out build/sim/pushing-$$corner || exit 1; \
	done

# The model's parameter sets of each corner, for the controller's testbench.
model-cases: netlists layout venv
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/sim/model-$$corner || exit 1; \
	  cp build/sim/model-$$corner/spec/model/$$corner/parameters.json tests/cases/model_$$corner.json; \
	done

plots: netlists layout venv
	signoff sim $(CONFIG) vco_tune --corner tt --out build/sim/vco_tune-tt
	signoff sim $(CONFIG) vco_tune --corner tt --schematic --out build/sim/vco_tune-tt-schematic
	$(PYTHON) -m daufrac.plot tuning build/sim/vco_tune-tt/spec/vco_tune/tt doc/plots/tuning_tt.png \
	  "$(RUN_LABEL): extracted tank and schematic" build/sim/vco_tune-tt-schematic/spec/vco_tune/tt
	signoff sim $(CONFIG) vco_noise --corner tt --at coil_q=10 --out build/sim/vco_noise-tt
	$(PYTHON) -m daufrac.plot phase_noise build/sim/vco_noise-tt/spec/vco_noise/tt* doc/plots/phase_noise_tt.png \
	  "$(RUN_LABEL) (vco_noise, tt, coil_q=10)"
	$(MAKE) loop

# TESTS
pytest: venv
	$(PYTHON) -m pytest -q tests

# Both configurations run whole, and the make fails if either does.
signoff: netlists layout venv
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(TANK_CONFIG) || status=1; \
	exit $$status

test: netlists layout pytest signoff

clean:
	rm -rf build
