# ondeltaramp build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
COSIM := build/cosim/ramp_ctrl_cosim.so
N_MAX := $(shell sed -n 's/^\.param n_max *= *\([0-9]*\).*/\1/p' cells/window.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RTL := rtl/ramp_ctrl.sv rtl/ramp_ctrl_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout test check sequence clean-build clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
$(COSIM): $(RTL) cells/window.spice
	test -n "$(N_MAX)" || (echo "no n_max in cells/window.spice"; exit 1)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ramp_ctrl_cosim -Wall -Wno-DECLFILENAME \
		-GN_MAX=$(N_MAX) \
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

test:
	$(PYTHON) -m pytest -q

# pytest, then every sign-off configuration in full
check: cosim
	$(PYTHON) -m pytest -q
	set -e; for config in $(CONFIGS); do signoff run $$config; done

sequence: cosim
	signoff sim signoff/channel.toml sequence --corner tt

clean-build:
	rm -rf build/cosim build/layout build/signoff

clean:
	rm -rf build
