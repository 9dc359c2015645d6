PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/welmir.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

JOBS ?= $(shell nproc)
B ?= main
C ?= tt

.PHONY: all netlist sim bench test clean

all: netlist

netlist: $(NETLISTS)

# The ladder's schematic is generated: see its generator for the segment values.
xschem/ladder.sch: xschem/gen_ladder.py
	$(PYTHON) xschem/gen_ladder.py --output $@

# xschem needs a ~/.xschem of its own, and undo in memory when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<)
	@test -s $@

sim: netlist
	signoff sim $(CONFIG) main --corner tt

bench: netlist
	signoff sim $(CONFIG) $(B) --corner $(C)

test: netlist
	$(PYTHON) -m pytest -q tests
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config; \
	done

clean:
	rm -rf build
