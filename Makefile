# ---------------------------------------------------------------------------
# Makefile  Builds the netlists, the logic and the sign-off runs
# ---------------------------------------------------------------------------

LEAVES  := bias_gen input_mirror threshold_array comparator trim_dac
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON  ?= python3
CONFIG   = signoff/yelquant.toml
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup schematics netlists stimulus test signoff check convert plots clean

all: netlists logic logic-top logic-cases stimulus layout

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
include logic/bench.inc
include layout/Makefile.inc
include crossings/Makefile.inc
include flow/Makefile.inc
include model/Makefile.inc

# ---------------------------------------------------------------------------
# Bench stimulus
# ---------------------------------------------------------------------------

STEPS := convert_steps convert_fast_steps calibrate_steps

stimulus: $(STEPS:%=benches/%.inc)

$(STEPS:%=benches/%.inc) &: benches/steps.py
	$(PYTHON) benches/steps.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# scipy and pytest are the only packages the project adds to the machine
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy pytest

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: setup all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo; echo "Run times (doc/ci_times.py):"; $(PYTHON) doc/ci_times.py build/signoff/yelquant || status=1; \
	  echo; echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

convert: setup all
	signoff sim $(CONFIG) convert --corner tt

# Datasheet curves from the folder of a whole sign-off run, outside CI
PLOT_RUN ?= build/signoff/yelquant

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUN) --out doc

clean:
	rm -rf build
