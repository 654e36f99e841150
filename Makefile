# Ondalo: netlists, simulation and tests

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := term gatenet dac buffer
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds) build/layout/ondalo_core.gds
PYTHON ?= python3
comma := ,
space := $(subst ,, )

.PHONY: all netlist layout picture plots codes sim taps test check crossings records mismatch access access-check clean
.NOTPARALLEL:

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem wants a ~/.xschem folder, and CI may run with an empty HOME, so it gets one of its own.
# Runs that start in the same second can fail, hence one cell at a time and undo kept in memory.
# With PDK set, the kit's xschemrc sources its GUI menus and the batch run loses every symbol.
build/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/home/.xschem
	env -u PDK HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbols in $@"; rm -f $@; exit 1; }

# Magic runs each layout script in build/layout, where the core script finds the leaves.
# A Tcl error leaves Magic at its prompt, so stdin is closed and the GDS must be new.
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/resistor_layers.py build/python.stamp
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { rm -f $@; tail -20 build/layout/$*.log; echo "no $@: see build/layout/$*.log"; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@ $*

build/layout/ondalo_core.gds: $(CELLS:%=build/layout/%.gds)

# The README's picture of the core, committed with this target as its generator
picture: build/layout/ondalo_core.gds build/python.stamp
	$(PYTHON) layout/picture.py $< doc/core_layout.png

# The datasheet's plots in doc/ from the last sign-off run, committed with ondalo/plots.py as their
# generator. The core picture comes first, so this one target redraws every datasheet figure.
plots: picture build/python.stamp
	$(PYTHON) -m ondalo.plots build/signoff/ondalo/spec

# The datasheet's code tables from the same run: insertion phase and |S21| at 90 GHz
# for every code and corner, and the spread about equal dB steps
codes: build/python.stamp
	$(PYTHON) -m ondalo.records codes build/signoff/ondalo/spec/sparam

# Python packages of the post scripts and tests
build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

sim: netlist layout build/python.stamp
	signoff sim signoff/ondalo.toml sparam --corner tt
	SIGNOFF_DIR=build/signoff/ondalo.sim.sparam/spec/sparam/tt $(PYTHON) -m ondalo.sparam

test: netlist build/python.stamp
	$(PYTHON) -m pytest -q tests

# CI's command: tests, every configuration in signoff/ (the drawn cells first), then what is
# still open. A failed configuration fails the target only after the rest have run.
CONFIGS := $(filter-out %.limits.toml %.corners.toml signoff/ondalo.toml,$(wildcard signoff/*.toml)) signoff/ondalo.toml
check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# The gate sweep behind the DAC taps, at the five corners. signoff sim empties its
# run folder each time, so each corner's run is kept under build/taps.
TAP_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
taps: netlist layout build/python.stamp
	rm -rf build/taps
	@mkdir -p build/taps
	for corner in $(TAP_CORNERS); do \
	  signoff sim signoff/ondalo.toml taps --corner $$corner || exit 1; \
	  cp -r build/signoff/ondalo.sim.taps/spec/taps/$$corner build/taps/; \
	done
	$(PYTHON) -m ondalo.taps build/taps

# Each block's benches at the four crossing corners, outside CI. CI runs every configuration
# in signoff/, so this one is written under build/; it has no locked limits, hence --only spec.
crossings: netlist layout build/python.stamp
	$(PYTHON) -m ondalo.crossings build/crossings.toml
	signoff run build/crossings.toml --only spec; status=$$?; \
	$(PYTHON) -m ondalo.crossings --record build/crossings.toml; exit $$status

# Long records of the model, outside CI: the model bench at the five corners, its
# fine gate sweep against the taps sweep, and its spectra against the element's
records: taps
	signoff sim signoff/ondalo.toml model --corner $(subst $(space),$(comma),$(TAP_CORNERS)) -j 5 --out build/records
	$(PYTHON) -m ondalo.records model build/records/spec/model build/taps

# The sparam bench on the extracted core with 100 mismatch samples at tt, outside CI
mismatch: netlist layout build/python.stamp
	signoff sim signoff/ondalo.toml sparam --corner tt --samples 100 -j 8 --out build/mismatch
	$(PYTHON) -m ondalo.records mismatch build/mismatch/spec/sparam

# The RF access sensitivity, outside CI: code 0 and code 15 |S21| at 90 GHz at tt and
# slow_hot with the drain resistance and the return inductance each taken to four
# times their estimates in spice/access.sp, and the table that the deck echoes
access: netlist layout build/python.stamp
	signoff sim signoff/ondalo.toml access_sweep --corner tt,slow_hot --out build/access
	@for corner in tt slow_hot; do \
	  echo "$$corner:"; grep '^access ' build/access/spec/access_sweep/$$corner/run.log || exit 1; \
	done

# Magic's resistance extraction of the drawn term cell beside the values of spice/access.sp,
# outside CI. Magic writes its flattened copy and every file of its own under build/access-check.
access-check: build/layout/term.gds build/python.stamp
	rm -rf build/access-check
	@mkdir -p build/access-check
	cd build/access-check && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extresist.tcl < /dev/null > extresist.log 2>&1
	@test -s build/access-check/term_flat.spice || { tail -20 build/access-check/extresist.log; \
	  echo "no build/access-check/term_flat.spice: see build/access-check/extresist.log"; exit 1; }
	$(PYTHON) -m ondalo.access_check build/access-check/term_flat.spice spice/access.sp

clean:
	rm -rf build
