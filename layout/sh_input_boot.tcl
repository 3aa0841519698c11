# sh_input_boot layout: the two bootstrapped input switches with their boost capacitors

# Device sizes as in the schematic: MOS total w, l (um) and fingers, MIM w, l (um)
array set size {
    sw      {nfet_01v8_lvt  32    0.15  8}
    tie     {nfet_01v8_lvt  1     0.15  1}
    cas     {nfet_01v8_lvt  4     0.15  2}
    pullc   {nfet_01v8_lvt  2     0.15  2}
    cc      {nfet_01v8      2     1     2}
    brst    {nfet_01v8      2     0.15  2}
    held    {nfet_01v8      16    0.15  4}
    small_n {nfet_01v8      1     0.15  1}
    chg     {pfet_01v8      2     0.15  2}
    bst     {pfet_01v8      4     0.15  2}
    off     {pfet_01v8      2     0.15  2}
    pullp   {pfet_01v8      4     0.15  2}
    small_p {pfet_01v8      1     0.15  1}
    cb      {cap_mim_m3_1   30    30    1}
}

# Drain, gate, source and body of every device of one side, in the terms of
# boot_switch (in out on onb vdd vss and its inner nets)
array set roles {
    XSW     {in gate out well}
    XTIE    {in gate well well}
    XWELL   {well clamp bottom well}
    XBIN    {in gate bottom well}
    XBRST   {bottom onb vss vss}
    XCHG    {vdd gate top top}
    XBST    {top control gate top}
    XOFF    {vdd on control vdd}
    XKICK   {control on bottom vss}
    XHOLD   {control gate bottom well}
    XCC     {bottom control bottom well}
    XCAS    {gate vdd mid well}
    XPULL   {mid onb bottom well}
    XPULLP  {mid on bottom vdd}
    XPULLC  {mid control bottom well}
    XINVP   {clamp mid vdd vdd}
    XINVN   {clamp mid vss vss}
    XHELD   {bottom clamp vss vss}
}

# Flattened per side. Inner nets take the names of the schematic's flattened
# netlist (xp_gate for XP's gate), so that benches reach them.
foreach {side in out} {p inp ap n inn an} {
    foreach {device terminals} [array get roles] {
        set nets {}
        foreach t $terminals {
            switch $t {
                in      { lappend nets $in }
                out     { lappend nets $out }
                on      { lappend nets p1 }
                onb     { lappend nets p1b }
                vdd - vss { lappend nets $t }
                default { lappend nets x${side}_$t }
            }
        }
        set conn(${device}_$side) $nets
    }
}

# Ports in schematic order, then the inner nets, labelled for probing
set ports {inp inn ap an p1 p1b vdd vss}
set inner {gate top bottom well mid control clamp}

set root [file normalize [file dirname [info script]]/..]
source $root/layout/common.tcl
begin_cell sh_input_boot

proc unit {device side group} {
    return [list ${device}_$side $group [fingers $group]]
}

# Rows of single fingers have their gates contacted from above only, which
# leaves one gate strap a row. The generator puts the contacts of short
# multi-finger gates on both sides.
proc onerow {units body gap {sides {top bottom}}} {
    global y x
    next [row $units $body [base $sides] $x $sides] $gap
}

# The row helper leaves 1.55 um free under a row with a lower gate channel,
# so such rows start lower.
proc base {sides} {
    global y
    return [expr {"bottom" in $sides ? $y - 1.5 : $y}]
}

# One side in a column from x, bottom to top: the substrate NMOS, the PMOS on
# vdd, XINVN, the lvt NMOS and the small NMOS of the well in an isolated
# p-well over deep n-well, then the two PMOS on the boosted node in an n-well
# of their own. The rows on mid follow each other, and so do the rows on the
# gate, which end next to the boosted PMOS.
proc bootswitch {side xstart tapside} {
    global y x rowgap
    set x $xstart
    set y 0.0
    onerow [list [unit XHELD $side held]] vss $rowgap
    onerow [list [unit XBRST $side brst]] vss $rowgap
    onerow [list [unit XKICK $side small_n]] vss 3.0 top

    onerow [list [unit XOFF $side off]] vdd $rowgap
    onerow [list [unit XPULLP $side pullp]] vdd 0.5
    onerow [list [unit XINVP $side small_p]] vdd 1.0 top
    onerow [list [unit XINVN $side small_n]] vss 0.5 top

    set y0 [expr {$y + 1.5}]
    set y $y0
    set well x${side}_well
    onerow [list [unit XWELL $side tie]] $well 0.5 top
    onerow [list [unit XPULLC $side pullc] [unit XCC $side cc]] $well 0.5
    onerow [list [unit XPULL $side cas]] $well 0.5
    onerow [list [unit XCAS $side cas]] $well 0.5
    onerow [list [unit XHOLD $side tie]] $well 0.5 top
    onerow [list [unit XBIN $side tie]] $well 0.5 top
    onerow [list [unit XTIE $side tie]] $well 0.5 top
    set last [row [list [unit XSW $side sw]] $well [base {top bottom}] $x]
    isolated_pwell [expr {$x - 3.5}] [expr {$y0 - 1.5}] [expr {[lindex $last 2] + 1.5}] [expr {[lindex $last 3] + 1.5}] vdd $tapside

    # The boosted PMOS as close to the deep n-well as its 4.5 um spacing to
    # another n-well allows, XBST on top, so that the gate track ends at its
    # source strap.
    set y [expr {[lindex $last 3] + 1.5 + 4.3}]
    set top x${side}_top
    onerow [list [unit XCHG $side chg]] $top 0.5
    onerow [list [unit XBST $side bst]] $top 0.0
}

# The p side left of the bus and the n side right of it, at the same heights.
# The gate, mid and top plate of a side leave the bus for tracks of their own
# just left of the side's rows, mid and the top plate sharing one column.
set nets {ap inp}
foreach net {well bottom control clamp} { lappend nets xp_$net }
lappend nets vdd p1 p1b vss
foreach net {clamp control bottom well} { lappend nets xn_$net }
lappend nets inn an

set xp 1.0
bootswitch p $xp right
set busright [bus [expr {[rows_right] + 3.0}] $nets]
set xn [expr {$busright + 4.0}]
bootswitch n $xn left
foreach side {p n} start [list $xp $xn] {
    track_at x${side}_gate [expr {$start - 1.6}]
    track_at x${side}_mid [expr {$start - 2.9}]
    track_at x${side}_top [expr {$start - 2.9}]
}
bus_straps

# Boost capacitors above the stack, one over each side's rows. Every track
# ends below them except the bottom plates' tracks, which run on into their
# plates on metal3. The top plates come down on metal4 onto the ends of their
# tracks.
set tracktop 0.0
foreach net $busnets {
    set tracktop [expr {max($tracktop, [tcl::mathfunc::max {*}$span($net)] + 1.5)}]
}
set capy [expr {$tracktop + 1.5}]
lassign $size(cb) - cw cl
# the generator's metal3 is 31.86 um wide for a 30 um capacitor
set middle [expr {([trackx p1] + [trackx p1b]) / 2.0}]
foreach side {p n} {
    if {$side eq "p"} { set cx [expr {$middle - 1.0 - 31.86}] } else { set cx [expr {$middle + 1.0}] }
    set g [place cap_mim_m3_1 XCB_$side $cx $capy [list w $cw l $cl]]
    lassign [capgeom $g] plate strap bottom
    reach x${side}_bottom [expr {[lindex $bottom 1] + 1.0}] [expr {[lindex $bottom 1] + 2.0}]
    set tx [trackx x${side}_top]
    set ty [expr {[tcl::mathfunc::max {*}$span(x${side}_top)] + 1.2}]
    via via3 $tx $ty
    set px [expr {max($tx + 0.4, [lindex $plate 0] + 1.0)}]
    rect metal4 [expr {$tx - 0.4}] [expr {$ty - 0.2}] $px [expr {[lindex $plate 1] + 1.0}]
}

set probes {}
foreach side {p n} {
    foreach net $inner { lappend probes x${side}_$net }
}
bus_draw $ports $probes
end_cell sh_input_boot
quit -noprompt
