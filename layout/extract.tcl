# ---------------------------------------------------------------------------
# extract.tcl  Flat netlist of the drawn threshold array with its capacitance
# ---------------------------------------------------------------------------
# Device sizes and every wire's capacitance to the substrate and to its
# neighbours, no wire resistance, as the sign-off command's "c" extraction
# reads the same layout. layout/active.py then leaves out the dummies.

drc off
crashbackups stop
gds read build/layout/threshold_array.gds
load threshold_array
select top cell
expand
# one flat cell, so that every device's body is the one substrate net
flatten threshold_array_flat
load threshold_array_flat
select top cell
file mkdir build/extracted
cd build/extracted
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o threshold_array.magic.spice
puts "extract: done"
quit -noprompt
