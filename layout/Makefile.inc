# ---------------------------------------------------------------------------
# layout/Makefile.inc  The threshold array's layout, drawn by a Magic script
# ---------------------------------------------------------------------------

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/threshold_array.gds

build/layout/threshold_array.gds: layout/threshold_array.tcl xschem/threshold_array.devices
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/threshold_array.tcl \
	  < /dev/null > build/layout/threshold_array.log 2>&1
	@grep -q '^threshold_array:' build/layout/threshold_array.log && test -s $@ \
	  || { echo "Magic wrote no layout; see build/layout/threshold_array.log"; rm -f $@; exit 1; }

# the picture in doc/, from the GDS
layout-plot: build/layout/threshold_array.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/threshold_array.gds -rd png=doc/threshold_array_layout.png
