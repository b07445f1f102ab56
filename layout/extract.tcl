set top $::env(CELL)
set folder build/layout/extract_$top

gds read build/layout/$top.gds
load $top
units microns
source build/layout/${top}_nets.tcl

file mkdir $folder
extract path $folder
extract all

# hierarchical, so each drawn device stays one subcircuit whose fingers can be joined
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice hierarchy on
ext2spice -p $folder -o build/layout/${top}_hierarchy.spice
quit -noprompt
