# pocketwave build, simulation and test targets

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/pw_*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := inductor bragg cell sparam compression function headroom bias noise restart

.PHONY: all netlist layout layout-png sim plots datasheet test deps pytest model signoff pending crossings clean
.DELETE_ON_ERROR:

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 1 now and then with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# gain array layout: the kit's npn13G2 PCells from KLayout, the rest from Magic's generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_NX := $(shell sed -n 's/^set \(input\|cascode\)_nx \([0-9]*\).*/\2/p' layout/pw_array.tcl | sort -un | paste -sd, -)

layout: build/layout/pw_array.gds

build/layout/npn13g2.gds: layout/npn13g2.py layout/pw_array.tcl
	@mkdir -p build/layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache klayout -b -r layout/npn13g2.py \
	  -rd output=$@ -rd nx=$(ARRAY_NX)

# Magic ignores a failed script and waits for input, so the script is caught and stdin closed.
build/layout/pw_array.gds: layout/pw_array.tcl layout/extblock.py build/layout/npn13g2.gds
	@rm -f build/layout/pw_array_magic.gds build/layout/*.mag
	@printf '%s\n' 'set npn_gds npn13g2.gds' 'set gds_out pw_array_magic.gds' \
	  'if {[catch {source ../../layout/pw_array.tcl} problem]} {puts "pw_array.tcl failed: $$problem"}' \
	  'quit -noprompt' > build/layout/run.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) run.tcl < /dev/null > magic.log 2>&1
	@if grep -q 'pw_array.tcl failed' build/layout/magic.log || [ ! -s build/layout/pw_array_magic.gds ]; then \
	  grep 'pw_array.tcl failed' build/layout/magic.log; echo "Magic wrote no pw_array GDS"; exit 1; fi
	$(PYTHON) layout/extblock.py build/layout/pw_array_magic.gds $@ --top pw_array

# the committed picture of cell 1; rerun after a layout change
layout-png: build/layout/pw_array.gds
	$(PYTHON) layout/png.py build/layout/pw_array.gds doc/pw_array.png

# The sparam run also leaves a Touchstone file of each range for system simulation.
SIM_TOUCHSTONE := build/signoff/pocketwave.sim.sparam/spec/sparam/tt

sim: netlist layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/pocketwave.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@ls $(SIM_TOUCHSTONE)/pocketwave_hi.s2p $(SIM_TOUCHSTONE)/pocketwave_lo.s2p > /dev/null || exit 1
	@echo "Touchstone at tt: $(SIM_TOUCHSTONE)/pocketwave_hi.s2p and pocketwave_lo.s2p"
	@echo "A full signoff run leaves them at every corner in build/signoff/pocketwave/spec/sparam/CORNER."

# Datasheet plots and tables, from a finished signoff run in SIGNOFF_BUILD; RUN names that run
SIGNOFF_BUILD ?= build/signoff
RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) meas/plots.py $(SIGNOFF_BUILD)/pocketwave --run "$(RUN)"

datasheet: plots
	$(PYTHON) meas/datasheet_tables.py "$(RUN)" --build $(SIGNOFF_BUILD)

# Crossings of the specification's ranges, once outside CI; the logs go into build/crossings
CROSSINGS := signoff/crossings/pocketwave.toml
CROSSING_CORNERS := fast_hot fast_hot_low slow_devices_fast_passives fast_devices_slow_passives sf_cold fs_cold
CROSSING_RUNS := fast_hot:sparam fast_hot:headroom fast_hot:function \
  fast_hot_low:sparam fast_hot_low:function fast_hot_low:dcblock \
  slow_devices_fast_passives:sparam fast_devices_slow_passives:sparam \
  sf_cold:function fs_cold:function \
  $(foreach corner,$(CROSSING_CORNERS),$(corner):plain $(corner):schematic)

crossings: netlist layout
	@mkdir -p build/crossings
	@missed=""; for run in $(CROSSING_RUNS); do \
	  corner=$${run%%:*}; bench=$${run#*:}; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$corner.$$bench.log 2>&1 || missed="$$missed $$run"; \
	  grep -E "^($$bench $$corner|row )" build/crossings/$$corner.$$bench.log; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings with a missed row or a failed run:$$missed"; exit 1; fi

pytest:
	$(PYTHON) -m pytest -q tests

# the model's testbench at its typical-corner parameters
model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_pocketwave.vvp model/tb_pocketwave.sv model/pocketwave.sv
	cd build/model && vvp -n tb_pocketwave.vvp

signoff: netlist layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps netlist layout pytest model signoff pending

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build
