PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# PYTHON
# Every Python step, the benches that signoff starts included, runs in the project's own
# environment, made from requirements.txt on first use.
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/welmir.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

JOBS ?= $(shell nproc)
B ?= main
C ?= tt

.PHONY: all venv netlist layout sim bench test clean

all: venv netlist

venv: $(VENV)/made

$(VENV)/made: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlist: venv $(NETLISTS) build/netlist/bias_core.spice

# The ladder's schematic is generated: see its generator for the segment values.
xschem/ladder.sch: xschem/gen_ladder.py
	$(PYTHON) xschem/gen_ladder.py --output $@

# xschem needs a ~/.xschem of its own, and undo in memory when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $(notdir $<)
	@test -s $@

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := build/netlist/bootstrap.spice build/netlist/snacc.spice build/netlist/startup.spice

layout: venv build/gds/bias_core.gds build/gds/bias_core.drains build/lvs/bias_core.spice \
  build/benches/snacc_strikes.sp

# Magic writes the GDS into the folder that it runs in, and leaves out two layers of rhigh.
build/gds/bias_core.gds: layout/bias_core.tcl layout/rhigh_layers.py
	@mkdir -p $(@D)
	rm -f $@ $(@D)/bias_core.nets
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >bias_core.log 2>&1
	@! grep -i error $(@D)/bias_core.log
	@test -s $@
	$(PYTHON) layout/rhigh_layers.py $@ || { rm -f $@; false; }

# Every drain on pb, c and d must be faced over its whole length by a drain of its paired net.
# The planted layout faults build the GDS alone, so that the sign-off row meets them.
build/gds/bias_core.drains: build/gds/bias_core.gds layout/drains.py
	$(PYTHON) layout/drains.py --strict $< $(@D)/bias_core.nets >$@.new || { cat $@.new; rm -f $@.new; false; }
	mv $@.new $@
	cat $@

# The snacc bench strikes what the drain measure finds: every drawn pair in both orders, and every
# unfaced length with the whole charge.
build/benches/snacc_strikes.sp: build/gds/bias_core.gds benches/snacc_deck.py benches/strike.py layout/drains.py
	@mkdir -p $(@D)
	$(PYTHON) benches/snacc_deck.py $< build/gds/bias_core.nets >$@.new || { rm -f $@.new; false; }
	mv $@.new $@

# The drawn core's schematic for simulation keeps the leaves' wire-load estimates
build/netlist/bias_core.spice: spice/bias_core.spice $(CORE_LEAVES)
	cat $(CORE_LEAVES) spice/bias_core.spice >$@

# Plain capacitors, the leaves' estimated wire loads, fail LVS
build/lvs/bias_core.spice: spice/bias_core.spice $(CORE_LEAVES)
	@mkdir -p $(@D)
	sed '/^[Cc]/d' $(CORE_LEAVES) spice/bias_core.spice >$@

doc/bias_core_layout.png: build/gds/bias_core.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

sim: netlist layout
	signoff sim $(CONFIG) main --corner tt

bench: netlist layout
	signoff sim $(CONFIG) $(B) --corner $(C)

test: netlist layout
	$(PYTHON) -m pytest -q tests
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config; \
	done

# MODEL RECORDS
# Not run in CI: the model's currents at every code, temperature and supply, and its noise
# spectrum, at the three corners, committed under doc/records
.PHONY: model-records
model-records: netlist layout
	$(PYTHON) model/records.py

# DATASHEET PLOTS
# From the last sign-off run. PLOT_RUNS may put folders of signoff sim runs
# (build/signoff/welmir.sim.BENCH/spec) ahead of it.
PLOT_RUNS ?= build/signoff/welmir/spec
.PHONY: plots
plots: doc/bias_core_layout.png
	$(PYTHON) doc/plots.py --output doc --dose build/signoff/dose/spec $(PLOT_RUNS)

# Not run in CI: every result, misses too, goes into doc/crossings.rst
.PHONY: crossings
crossings: netlist layout
	$(PYTHON) crossings/run.py

clean:
	rm -rf build
