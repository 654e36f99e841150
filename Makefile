# Ondalo: netlists, simulation and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := term gatenet dac buffer
NETLISTS := $(CELLS:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlist sim test check clean
.NOTPARALLEL:

all: netlist

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, and CI may run with an empty HOME, so it gets one of its own.
# Runs that start in the same second can fail, hence one cell at a time and undo kept in memory.
# With PDK set, the kit's xschemrc sources its GUI menus and the batch run loses every symbol.
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/home/.xschem
	env -u PDK HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbols in $@"; rm -f $@; exit 1; }

# Python packages of the post scripts and tests
build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

sim: netlist build/python.stamp
	signoff sim signoff/ondalo.toml sparam --corner tt
	SIGNOFF_DIR=build/signoff/ondalo.sim.sparam/spec/sparam/tt $(PYTHON) -m ondalo.sparam

test: netlist build/python.stamp
	$(PYTHON) -m pytest -q tests

# CI's command: tests, the whole sign-off run, then what is still open
check: test
	signoff run signoff/ondalo.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
