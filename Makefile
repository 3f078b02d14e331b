# ondeltaramp build and checks

PYTHON ?= python3
COSIM := build/cosim/ramp_ctrl_cosim.so
RTL := rtl/ramp_ctrl.sv rtl/ramp_ctrl_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim test check sequence clean-build clean

all: cosim

cosim: $(COSIM)

# vlnggen names its library after the first .v file; with .sv sources it writes ".so"
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ramp_ctrl_cosim -Wall -Wno-DECLFILENAME \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	mv build/cosim/.so $@

test:
	$(PYTHON) -m pytest -q

# pytest, then every sign-off configuration in full
check: cosim
	$(PYTHON) -m pytest -q
	set -e; for config in $(CONFIGS); do signoff run $$config; done

sequence: cosim
	signoff sim signoff/channel.toml sequence --corner tt

clean-build:
	rm -rf build/cosim build/signoff

clean:
	rm -rf build
