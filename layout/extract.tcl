# Extraction of the drawn core: the capacitance-only netlist that the merge reads, and the GDS
load core
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o core_magic.spice
gds write core.gds
quit -noprompt
