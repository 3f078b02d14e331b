# ondeltaramp build and checks

PDK_ROOT ?= /opt/pdk
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM := build/cosim/ramp_ctrl_cosim.so
N_MAX := $(shell sed -n 's/^\.param n_max *= *\([0-9]*\).*/\1/p' cells/window.spice)
C_MAX := $(shell sed -n 's/^\.param c_max *= *\([0-9]*\).*/\1/p' cells/window.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),python3)
RTL := rtl/ramp_ctrl.sv rtl/ramp_ctrl_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := ff_hot_low ss_hot_low ff_cold_high ss_passives_low ff_passives_high

.PHONY: all venv cosim layout pictures datasheet-plots test check sequence logic flow crossings crossing-frame clean-build clean

# The benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: venv cosim layout

# Install the Python package with its test and plot extras
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test,plot]"
	touch $@

cosim: $(COSIM)

# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
$(COSIM): $(RTL) cells/window.spice
	test -n "$(N_MAX)" || (echo "no n_max in cells/window.spice"; exit 1)
	test -n "$(C_MAX)" || (echo "no c_max in cells/window.spice"; exit 1)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ramp_ctrl_cosim -Wall -Wno-DECLFILENAME \
		-GN_MAX=$(N_MAX) -GC_MAX=$(C_MAX) \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	mv build/cosim/.so $@

# Draw each block from its Magic script; the script writes CELL.gds into its working folder
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
		|| (cat $*.log; exit 1)
	test -f $@ || (cat build/layout/$*.log; echo "$< wrote no $@"; exit 1)

# Write the layout pictures of the documentation from the drawn blocks
pictures: layout
	for cell in $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)); do \
	  $(PICTURE_PYTHON) layout/picture.py $$cell || exit 1; \
	done

# Draw the datasheet's curves from the runs that make check leaves in build/signoff
datasheet-plots: venv
	$(PYTHON) -m ondeltaramp.datasheet build/signoff/channel build/signoff/channel/spec/values.csv doc

test: venv
	$(PYTHON) -m pytest -q

# pytest, then every sign-off configuration in full
check: venv cosim layout
	$(PYTHON) -m pytest -q
	set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

sequence: venv cosim
	signoff sim signoff/channel.toml sequence --corner tt

# Logic bench and reset test of the conversion control
logic: venv
	rm -rf build/logic
	$(PYTHON) -m ondeltaramp.logic build/logic

# Lay out the conversion control with the stock OpenROAD flow, then time it at both libraries
flow: venv
	$(PYTHON) -m ondeltaramp.flow

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
# Each crossing is a target of its own with its own run folders, so `make -j3 crossings` runs three at once.
CROSSING_BENCHES := pixel currents steering noise model loop startup

crossings: venv cosim layout
	rm -rf build/crossings && mkdir -p build/crossings
	$(MAKE) $(addprefix crossing-,$(CROSSINGS)) crossing-frame
	$(PYTHON) -m ondeltaramp.crossings build/crossings

crossing-%: venv cosim layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench at $*"; \
	  signoff sim crossings/crossings.toml $$bench --corner $* --out build/crossings/run.$$bench.$* \
	    > build/crossings/$$bench.$*.log 2>&1 || echo "$$bench failed at $*"; \
	done
	for vcm in 0.2 0.6; do \
	  echo "comparator at $*, $$vcm V"; \
	  signoff sim crossings/crossings.toml comparator --corner $* --at vcm=$$vcm \
	    --out build/crossings/run.comparator_$$vcm.$* > build/crossings/comparator_$$vcm.$*.log 2>&1 \
	    || echo "comparator failed at $*, $$vcm V"; \
	done

crossing-frame: venv cosim layout
	mkdir -p build/crossings
	echo "frame at ff_passives_high"
	signoff sim crossings/crossings.toml frame --corner ff_passives_high --out build/crossings/run.frame.ff_passives_high \
	  > build/crossings/frame.ff_passives_high.log 2>&1 || echo "frame failed at ff_passives_high"

clean-build:
	rm -rf build/cosim build/layout build/flow build/signoff build/extracted build/logic

clean:
	rm -rf build
