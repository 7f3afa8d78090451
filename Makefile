# ---------------------------------------------------------------------------
# Makefile  Builds the netlists, the logic and the sign-off runs
# ---------------------------------------------------------------------------

LEAVES  := bias_gen input_mirror threshold_array comparator trim_dac
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON  ?= python3
CONFIG   = signoff/yelquant.toml

.PHONY: all schematics netlists stimulus test signoff convert clean

all: netlists logic stimulus

# ---------------------------------------------------------------------------
# Leaf schematics and their netlists
# ---------------------------------------------------------------------------

schematics: $(LEAVES:%=xschem/%.sch)

xschem/%.sch: xschem/%.devices xschem/draw.py
	$(PYTHON) xschem/draw.py $*

netlists: $(LEAVES:%=build/xschem/%.spice)

# xschem needs its user folder, and runs started together need the memory undo.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

include logic/Makefile.inc

# ---------------------------------------------------------------------------
# Bench stimulus
# ---------------------------------------------------------------------------

stimulus: benches/convert_steps.inc benches/convert_fast_steps.inc

benches/convert_steps.inc benches/convert_fast_steps.inc &: benches/steps.py
	$(PYTHON) benches/steps.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

convert: all
	signoff sim $(CONFIG) convert --corner tt

clean:
	rm -rf build
