# ---------------------------------------------------------------------------
# layout/Makefile.inc  The threshold array's layout, drawn by a Magic script
# ---------------------------------------------------------------------------

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/threshold_array.gds build/extracted/threshold_array.spice

build/layout/threshold_array.gds: layout/threshold_array.tcl xschem/threshold_array.devices
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/threshold_array.tcl \
	  < /dev/null > build/layout/threshold_array.log 2>&1
	@grep -q '^threshold_array:' build/layout/threshold_array.log && test -s $@ \
	  || { echo "Magic wrote no layout; see build/layout/threshold_array.log"; rm -f $@; exit 1; }

# Magic's flat extraction with its capacitance, and the netlist that the
# transistor benches simulate: the same, less the dummies (all four terminals
# on VSS) and zero capacitors, with the schematic's port order
build/extracted/threshold_array.magic.spice: build/layout/threshold_array.gds layout/extract.tcl
	@mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	  < /dev/null > build/extracted/threshold_array.log 2>&1
	@grep -q '^extract: done' build/extracted/threshold_array.log && test -s $@ \
	  || { echo "Magic wrote no netlist; see build/extracted/threshold_array.log"; rm -f $@; exit 1; }

build/extracted/threshold_array.spice: build/extracted/threshold_array.magic.spice build/xschem/threshold_array.spice layout/active.py
	$(PYTHON) layout/active.py $< build/xschem/threshold_array.spice $@

# the picture in doc/, from the GDS
layout-plot: build/layout/threshold_array.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/threshold_array.gds -rd png=doc/threshold_array_layout.png
