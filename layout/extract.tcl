# Run from build/layout, where make layout leaves the GDS
drc off
gds read cavlo_core.gds
load cavlo_core
select top cell
flatten cavlo_core_flat
load cavlo_core_flat
select top cell

# Capacitance only: the sign-off simulates no wire resistance in the core
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o cavlo_core_flat.spice
quit -noprompt
