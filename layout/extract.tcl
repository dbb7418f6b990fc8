# Run from build/layout, where make layout leaves the GDS of the cell that CELL names
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "cavlo_core"}]
drc off
gds read $cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Capacitance only: the sign-off simulates no wire resistance in its netlists
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_flat.spice
quit -noprompt
