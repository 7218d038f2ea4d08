# BOUMIX build: netlists the xschem leaves into build/xschem, runs the main job and the tests.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlist mix test clean signoff
all: netlist

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem (an empty HOME in CI) and one run at a time.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# The test command of the README: the measurement code's tests.
test:
	$(PYTHON) -m pytest -q tests

# The main job: the whole mixer at the typical corner, gain, power and the IF spectrum's main tones.
mix: netlist
	signoff sim signoff/boumix.toml mix --corner tt
