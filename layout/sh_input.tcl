# sh_input layout: the two input transmission gates with their switched wells

# Device sizes as in the schematic: MOS total w, l (um) and fingers
array set size {
    in_n    {nfet_01v8_lvt  52    0.15  13}
    in_p    {pfet_01v8_lvt  440   0.35  88}
    tie_n   {nfet_01v8_lvt  1     0.15  1}
    tie_p   {pfet_01v8_lvt  1     0.35  1}
    pull_n  {nfet_01v8      4     0.15  1}
    pull_p  {pfet_01v8      4     0.15  1}
}

# Drain, gate, source and body of every device, flattened
foreach {side a b} {p inp ap n inn an} {
    set conn(XSI${side}_MN)   [list $a p1 $b bn$side]
    set conn(XSI${side}_MP)   [list $a p1b $b bp$side]
    set conn(XSI${side}_BNN)  [list $a p1 bn$side bn$side]
    set conn(XSI${side}_BNP)  [list $a p1b bn$side bp$side]
    set conn(XSI${side}_BNR)  [list bn$side p1b vss vss]
    set conn(XSI${side}_BPN)  [list $a p1 bp$side bn$side]
    set conn(XSI${side}_BPP)  [list $a p1b bp$side bp$side]
    set conn(XSI${side}_BPR)  [list bp$side p1 vdd vdd]
}

# Ports in schematic order
set ports {inp inn ap an p1 p1b vdd vss}

# The PMOS of a side is split over this many rows in place of one row 90 um
# long. Four gave the smallest box of two to eight rows (8,440 um2, against
# 9,220 um2 for three and 8,530 um2 for five).
set pmosrows 4

set root [file normalize [file dirname [info script]]/..]
source $root/layout/common.tcl
begin_cell sh_input

# One side in a column from x, bottom to top: the rail pulls of its wells,
# the lvt NMOS and their ties in an isolated p-well over deep n-well (body
# bn), then the lvt PMOS and their ties in n-wells of their own (body bp).
# The ring tap of the deep n-well goes on the side that faces the bus.
proc inputswitch {side x tapside} {
    global y rowgap pmosrows
    set y 0.0
    next [row [list [list XSI${side}_BNR pull_n 1]] vss $y $x] 3.0
    next [row [list [list XSI${side}_BPR pull_p 1]] vdd $y $x] 4.0

    set y0 [expr {$y + 3.0}]
    set y $y0
    set b1 [row [list [list XSI${side}_MN in_n [fingers in_n]]] bn$side $y $x]
    next $b1 $rowgap
    set b2 [row [list [list XSI${side}_BNN tie_n 1]] bn$side $y $x]
    next $b2 $rowgap
    set b3 [row [list [list XSI${side}_BPN tie_n 1]] bn$side $y $x]
    set x1 [expr {max([lindex $b1 2], [lindex $b3 2])}]
    isolated_pwell [expr {$x - 3.5}] [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {[lindex $b3 3] + 1.5}] vdd $tapside

    set y [expr {[lindex $b3 3] + 5.0}]
    set total [fingers in_p]
    for {set k 0} {$k < $pmosrows} {incr k} {
        set share [expr {($total * ($k + 1)) / $pmosrows - ($total * $k) / $pmosrows}]
        next [row [list [list XSI${side}_MP in_p $share]] bp$side $y $x] $rowgap
    }
    next [row [list [list XSI${side}_BNP tie_p 1]] bp$side $y $x] $rowgap
    next [row [list [list XSI${side}_BPP tie_p 1]] bp$side $y $x] 3.0
}

# The p side left of the bus and the n side right of it, at the same heights,
# so that a strap of one side never meets a strap of the other on another net.
# The tracks run from the p side's own nets through the shared ones to the n
# side's, in mirror order.
set nets {bnp bpp inp ap p1 p1b vss vdd an inn bpn bnn}
inputswitch p 1.0 right
set busright [bus [expr {[rows_right] + 3.0}] $nets]
inputswitch n [expr {$busright + 4.0}] left

bus_straps
bus_draw $ports {}
end_cell sh_input
quit -noprompt
