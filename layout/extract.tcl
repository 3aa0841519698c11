# sh_core extraction with parallel fingers merged, for the whole-circuit benches
# Magic writes each finger as its own device, which made every bench four to five times
# slower than the schematic. Merged fingers come back as one device with M, which
# kraalhold/fingers.py turns into the schematic's w and nf.

set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/extracted/magic
cd $root/build/extracted/magic
foreach f [glob -nocomplain *.ext] { file delete $f }

crashbackups stop
drc off
gds read $root/build/gds/sh_core.gds
if {[cellname list exists sh_core] eq 0} {
    puts "error: no cell sh_core in the GDS"
    quit -noprompt
}
# Flattened first: in a hierarchical extraction the isolated p-wells inside the generators'
# cells came out as nets of their own, apart from the well taps that tie them.
load sh_core
cellname rename sh_core sh_core_drawn
flatten sh_core
load sh_core
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $root/build/extracted/sh_core.magic.spice
puts "EXTRACTED"
quit -noprompt
