# BOUMIX: a drawn block's extraction for simulation (make layout; the cell's name in $CELL): Magic reads the built
# GDS (with EXTBlock), extracts devices and wiring capacitance (no resistance: Magic extracts none worth having
# here, and no inductance), and merges the parallel fingers of each device (ext2spice merge aggressive).
# layout/fingers.py then writes each merged device as one multi-finger device of the kit. Run from
# build/layout/CELL.ext.d, a folder of its own, so that blocks extracted side by side keep their .ext files apart.
set cell $env(CELL)
crashbackups stop
drc off
gds read ../$cell.gds
load $cell
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract no resistance
extract do aliases
extract all
ext2spice -o ../$cell.merged.spice
quit -noprompt
