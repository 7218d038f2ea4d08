# BOUMIX build: netlists the xschem leaves into build/xschem, runs the main job and the tests.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
# the project's Python: a venv under build/ with the packages that the project imports (make venv)
VENV     := build/venv
PYTHON   ?= $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all netlist mix test clean signoff layout layout-png core model plots datasheet sweeps venv
all: netlist

# Set-up: numpy and scipy (model, measurement), pytest (tests), matplotlib (plots), never into the system Python.
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem (an empty HOME in CI) and one run at a time.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The test command of the README: the measurement code's, the model's and the extraction's tests.
test: venv
	$(PYTHON) -m pytest -q tests

# The main job: the whole mixer at the typical corner, gain, power and the IF spectrum's main tones.
mix: netlist layout venv
	signoff sim signoff/boumix.toml mix --corner tt

# The drawn blocks: Magic draws each from the kit's generators (layout/CELL.tcl); KLayout then adds EXTBlock over
# every rppd, which Magic omits. Nothing under build/ is committed.
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN     := bmx_core bmx_lobuf bmx_sf bmx_bias
DRAWN     := $(filter $(DRAWN),$(basename $(notdir $(wildcard layout/bmx_*.tcl))))

layout: $(DRAWN:%=build/layout/%.ext.spice)

build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.magic.log 2>&1 \
	  || { tail -20 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# the schematic that each drawn block's extraction is named from: the core's hand-written level, a leaf's netlist
schematic_of = $(if $(filter bmx_core,$(1)),netlist/bmx_core.spice,build/xschem/$(1).spice)

# the extraction for simulation, with the schematic's device names (it stops on a layout that does not match);
# for the core, the wiring capacitance from TAIL to the IF nodes is printed
.SECONDEXPANSION:
build/layout/%.ext.spice: build/layout/%.gds layout/extract.tcl layout/fingers.py $$(call schematic_of,$$*) $(NETLISTS) | $(VENV)/.done
	mkdir -p build/layout/$*.ext.d && cd build/layout/$*.ext.d && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > ../$*.extract.log 2>&1 \
	  || { tail -20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) layout/fingers.py build/layout/$*.merged.spice $(call schematic_of,$*) $@
	$(if $(filter bmx_core,$*),$(PYTHON) layout/coupling.py $@ TAIL IFP_C IFN_C)

# The layout pictures for the datasheet (committed, < 150 kB each) and the blocks' areas.
layout-png: $(DRAWN:%=build/layout/%.gds) venv
	for c in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$c.gds doc/$${c}_layout.png || exit 1; done

# The core's own gain on the extracted netlist at the typical corner.
core: netlist layout venv
	signoff sim signoff/bmx_core.toml core --corner tt

# The model at the typical corner: block simulations, the model's figures, its agreement with the circuit.
model: netlist layout venv
	signoff sim signoff/boumix.toml model --corner tt

# The datasheet's model and corner plots from the committed CSVs (matplotlib), and the datasheet itself from a
# CI run's build folder: make datasheet RUN="what run, when, commit".
plots: venv
	$(PYTHON) doc/results/corners.py build/signoff/boumix/spec "$(RUN)"
	$(PYTHON) doc/plots.py

datasheet: venv
	$(PYTHON) doc/datasheet.py "$(RUN)" build

# The long transistor sweeps (an hour or more; CI never runs them): gain against RF power, LO power and IF
# frequency, IIP3 against LO power, offset and leakage over 30 seeds, the two-tone spectrum, each through
# signoff sim with the core extracted, into doc/results/*.csv; then the plots doc/sweep_*.png.
# ONLY="if_freq iip3_lo" runs those sweeps alone.
# The model's own sweeps (gain against RF power at five corners, offset and leakage over 1,000 draws) run
# with them, from the model bench at the five corners.
sweeps: netlist layout venv
	$(PYTHON) doc/results/sweeps.py $(ONLY)
	$(PYTHON) doc/results/model_sweeps.py
	$(PYTHON) doc/results/plot_sweeps.py

# The corner crossings (design review DR-21; CI never runs them): slow MOS with bcs passives and fast MOS with
# wcs passives, at -40 and 105 C and at 1.08 and 1.32 V (doc/results/crossings.corners.toml). The whole mixer's
# benches (headroom also with 8 mismatch seeds), the drawn core's and LO buffer's benches and the block checks,
# into doc/results/crossings.csv. At most JOBS ngspice runs at a time (default 2).
.PHONY: crossings
crossings: netlist layout venv
	JOBS=$${JOBS:-2} $(PYTHON) doc/results/crossings.py
