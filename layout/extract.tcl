# The drawn core's extraction for simulation: Magic reads build/layout/amp_core.gds (the mended
# GDS that signoff judges), flattens it and extracts devices and wiring capacitance (C only, no
# threshold) into build/layout/ext/amp_core.spice, one device a finger. layout/merge_ext.py then
# merges the fingers into build/layout/amp_core.spice. `make layout` runs both.
crashbackups stop
drc off
gds read build/layout/amp_core.gds
if {[cellname list exists amp_core] eq 0} { error "no cell amp_core in build/layout/amp_core.gds" }
load amp_core
select top cell
flatten amp_core_flat
load amp_core_flat
select top cell
cd build/layout/ext
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o amp_core.spice
quit -noprompt
