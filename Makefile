# pocketwave build, simulation and test targets

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/pw_*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := inductor bragg cell sparam compression function headroom bias noise

.PHONY: all netlist sim test deps pytest signoff pending crossings clean
.DELETE_ON_ERROR:

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 now and then with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

sim: netlist
	@for bench in $(BENCHES); do \
	  signoff sim signoff/pocketwave.toml $$bench --corner tt || exit 1; \
	done

# Crossings of the specification's ranges, once outside CI; the logs go into build/crossings
CROSSINGS := signoff/crossings/pocketwave.toml
CROSSING_RUNS := fast_hot:sparam fast_hot:headroom fast_hot:function \
  fast_hot_low:sparam fast_hot_low:function \
  slow_devices_fast_passives:sparam fast_devices_slow_passives:sparam \
  sf_cold:function fs_cold:function

crossings: netlist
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

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: deps netlist pytest signoff pending

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

clean:
	rm -rf build
