# Flat extraction of one drawn leaf with parallel fingers merged, for the whole-circuit benches
# The leaf is named by the environment (CELL=sh_input, set by the Makefile). Magic writes each
# finger as its own device, which made every bench four to five times slower than the
# schematic. Merged fingers come back as one device with M, which kraalhold/fingers.py turns
# into the schematic's w and nf.

set root [file normalize [file dirname [info script]]/..]
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
    puts "error: CELL names no leaf"
    quit -noprompt
}
set cell $::env(CELL)
file mkdir $root/build/extracted/magic/$cell
cd $root/build/extracted/magic/$cell
foreach f [glob -nocomplain *.ext] { file delete $f }

crashbackups stop
drc off
gds read $root/build/gds/$cell.gds
if {[cellname list exists $cell] eq 0} {
    puts "error: no cell $cell in the GDS"
    quit -noprompt
}
# Flattened first: in a hierarchical extraction the isolated p-wells inside the generators'
# cells came out as nets of their own, apart from the well taps that tie them.
load $cell
cellname rename $cell ${cell}_drawn
flatten $cell
load $cell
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
ext2spice -o $root/build/extracted/$cell.magic.spice
puts "EXTRACTED"
quit -noprompt
