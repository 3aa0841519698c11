# Geometry helpers for the drawn leaves, sourced by each leaf's script

# A leaf script sets root, defines the arrays size (group -> model, total w, l, fingers) and
# conn (device -> drain gate source body), calls begin_cell, draws rows and capacitors, and
# ends with bus, bus_straps, bus_draw and end_cell.

# Fresh top cell, with the leaf's generated cells in a folder of their own
proc begin_cell {cell} {
    global root rows straps dnwells parts
    file mkdir $root/build/magic/$cell $root/build/gds
    cd $root/build/magic/$cell
    foreach f [glob -nocomplain *.mag] { file delete $f }
    load $cell
    box 0um 0um 0um 0um
    set rows {}
    set straps {}
    set dnwells {}
    set parts 0
}

proc end_cell {cell} {
    global root
    select top cell
    puts "$cell: [box width] x [box height] internal units"
    gds write $root/build/gds/$cell.gds
}

# All in um on the 5 nm grid
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Via of one kind centred at x y, with its two metals around it
array set viaspec {
    via1 {metal1 metal2 0.26 0.06}
    via2 {metal2 metal3 0.28 0.06}
    via3 {metal3 metal4 0.32 0.06}
    via4 {metal4 metal5 1.18 0.21}
}
proc via {kind x y {w 0} {h 0} {lower {}} {upper {}}} {
    global viaspec
    lassign $viaspec($kind) lowlayer uplayer min margin
    if {$w < $min} { set w $min }
    if {$h < $min} { set h $min }
    # centre on the grid and keep both sizes even, so no cut is lost to rounding
    set x [grid $x]
    set y [grid $y]
    set w [expr {ceil($w * 100 - 1e-6) / 100.0}]
    set h [expr {ceil($h * 100 - 1e-6) / 100.0}]
    if {$lower eq ""} { set lower [list $margin $margin] }
    if {$upper eq ""} { set upper [list $margin $margin] }
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    foreach layer [list $lowlayer $uplayer] grow [list $lower $upper] {
        lassign $grow mx my
        rect $layer [expr {$x0 - $mx}] [expr {$y0 - $my}] [expr {$x1 + $mx}] [expr {$y1 + $my}]
    }
    rect $kind $x0 $y0 $x1 $y1
}

# Generated cells: place with the lower-left of the fixed box at x y and read
# the shapes back from the written cell, in top-cell um.
array set geomcache {}
proc place {gen name x y params} {
    global geomcache
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$params
    set def [instance list celldef $name]
    if {![info exists geomcache($def)]} {
        writeall force $def
        set geomcache($def) [readmag $def.mag]
    }
    set g $geomcache($def)
    lassign [dict get $g fixed] fx0 fy0
    set dx [expr {$x - $fx0}]
    set dy [expr {$y - $fy0}]
    set out [dict create]
    dict for {layer rects} $g {
        if {$layer eq "fixed"} { set rects [list $rects] }
        set moved {}
        foreach r $rects {
            lassign $r a b c d
            lappend moved [list [grid [expr {$a + $dx}]] [grid [expr {$b + $dy}]] \
                [grid [expr {$c + $dx}]] [grid [expr {$d + $dy}]]]
        }
        if {$layer eq "fixed"} { set moved [lindex $moved 0] }
        dict set out $layer $moved
    }
    return $out
}

proc readmag {file} {
    set fp [open $file]
    set text [read $fp]
    close $fp
    set g [dict create]
    set layer ""
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {
        set unit [expr {0.01 * $num / $den}]
    }
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ni {"" checkpaint}} {
            dict lappend g $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set g fixed [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    # without a fixed box the cell's own extent places it
    if {![dict exists $g fixed]} {
        set all {}
        dict for {layer rects} $g { lappend all {*}$rects }
        if {![llength $all]} { error "empty cell in $file" }
        dict set g fixed [extent $all]
    }
    return $g
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Straps: every strap is metal2 and runs right to its net's track
proc strap {net x0 y0 x1 y1} {
    global straps
    rect metal2 $x0 $y0 $x1 $y1
    lappend straps [list $net $x0 $y0 $x1 $y1]
}

# Tap column of a row, metal1 up to its height
proc tap {kind x y0 y1} {
    if {$kind eq "n"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.21}] [expr {$y0 - 0.04}] [expr {$x + 0.21}] [expr {$y1 + 0.04}]
    rect locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.08}] [expr {$x + 0.085}] [expr {$y1 - 0.08}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.08}] [expr {$x + 0.085}] [expr {$y1 - 0.08}]
    rect metal1 [expr {$x - 0.145}] [expr {$y0 + 0.02}] [expr {$x + 0.145}] [expr {$y1 - 0.02}]
}

# One row of MOS units of equal finger width, each unit {device group fingers},
# from x rightwards. The units sit side by side between taps. Sources and
# drains go to metal2 straps over the diffusion, gates to straps in channels
# above and below (or on the sides listed), and the taps to a body strap at
# the bottom.
set rowgap 1.5
proc row {units body ybase {xstart 1.0} {sides {top bottom}}} {
    global size conn rows parts
    set wf ""
    foreach u $units {
        lassign $size([lindex $u 1]) model wtot l nf
        set w [expr {double($wtot) / $nf}]
        if {$wf ne "" && abs($w - $wf) > 1e-6} { error "row mixes finger widths: $units" }
        set wf $w
    }
    set kind [string index $model 0]

    set sdnets {}
    set gatenets {}
    foreach u $units {
        lassign $conn([lindex $u 0]) d g s b
        foreach n [list $s $d] { if {$n ni $sdnets} { lappend sdnets $n } }
        if {$g ni $gatenets} { lappend gatenets $g }
    }
    set ng [llength $gatenets]
    set chan [expr {0.3 + 0.8 * $ng}]
    set bchan [expr {$chan + 0.8}]
    set above [expr {"top" in $sides}]
    set below [expr {"bottom" in $sides}]
    set lift [expr {$below ? $bchan + 2.0 : 1.5}]
    set contacts [list topc $above botc $below]

    # Units wider than the tap reach are split into pieces of near equal
    # fingers, and a tap column goes in wherever the diffusion since the last
    # one would pass 10 um, so every diffusion stays within 15 um of a tap.
    set pieces {}
    foreach u $units {
        lassign $u dev group fingers
        set l [lindex $size($group) 2]
        set most [expr {max(1, int(10.0 / ($l + 0.33)))}]
        set count [expr {($fingers + $most - 1) / $most}]
        for {set k 0} {$k < $count} {incr k} {
            set share [expr {($fingers * ($k + 1)) / $count - ($fingers * $k) / $count}]
            lappend pieces [list $dev $group $share]
        }
    }

    set x $xstart
    set placed {}
    set taps {}
    set lasttap ""
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dcont [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    foreach u $pieces {
        lassign $u dev group fingers
        lassign $size($group) model wtot l nf
        # instance names count through the cell, so a device may span several rows
        set name ${dev}_$parts
        incr parts
        set g [place $model $name $x [expr {$ybase + $lift}] \
            [list w $wf l $l nf $fingers guard 0 {*}$contacts full_metal 1]]
        lassign [extent [dict get $g $diff]] ux0 - ux1 -
        if {$lasttap eq ""} {
            set lasttap [expr {$ux0 - 0.7}]
            lappend taps $lasttap
        } elseif {$ux1 - $lasttap > 10.0} {
            # move this piece right to make room for a tap before it
            set tapx [expr {$xprev + 0.7}]
            set shift [expr {$tapx + 0.7 - $ux0}]
            select cell $name
            delete
            set g [place $model $name [expr {$x + $shift}] [expr {$ybase + $lift}] \
                [list w $wf l $l nf $fingers guard 0 {*}$contacts full_metal 1]]
            lassign [extent [dict get $g $diff]] ux0 - ux1 -
            lappend taps $tapx
            set lasttap $tapx
        }
        lappend placed [list $dev $g]
        set fixed [dict get $g fixed]
        set x [expr {[lindex $fixed 2] + 0.4}]
        set xprev $ux1
    }
    lassign [extent [dict get [lindex $placed 0 1] $diff]] dx0 yd0 - yd1
    lassign [extent [dict get [lindex $placed end 1] $diff]] - - dx1 -
    set lefttap [lindex $taps 0]
    set righttap [expr {$dx1 + 0.7}]
    lappend taps $righttap
    set xl [expr {$lefttap - 0.4}]
    set xr [expr {$righttap + 0.4}]

    # source and drain straps
    set n [llength $sdnets]
    set span [expr {$yd1 - $yd0 - 0.1}]
    set slot [expr {$span / $n}]
    set hb [expr {min($slot - 0.16, 3.0)}]
    if {$hb < 0.28} { error "fingers too short for [llength $sdnets] straps: $units" }
    set bands {}
    for {set k 0} {$k < $n} {incr k} {
        set yc [expr {$yd0 + 0.05 + ($k + 0.5) * $slot}]
        set y0 [expr {$yc - $hb / 2.0}]
        set y1 [expr {$yc + $hb / 2.0}]
        strap [lindex $sdnets $k] $xl $y0 $xr $y1
        dict set bands [lindex $sdnets $k] [list $yc $hb]
    }
    foreach p $placed {
        lassign $p dev g
        lassign $conn($dev) d gnet s b
        set cols [lsort -real -index 0 [dict get $g $dcont]]
        set k 0
        foreach c $cols {
            set net [expr {$k % 2 ? $d : $s}]
            set cx [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
            lassign [dict get $bands $net] yc hv
            via via1 $cx $yc 0.26 $hv {0 0.06} {0.06 0}
            incr k
        }
    }

    # gate channels: nets in order, below and above
    set ytop [expr {$yd1 + 0.39}]
    set ybot [expr {$yd0 - 0.39}]
    set k 0
    foreach gn $gatenets {
        set yu [expr {$ytop + 0.5 + 0.8 * $k}]
        set yl [expr {$ybot - 0.5 - 0.8 * $k}]
        if {$above} { strap $gn $xl $yu $xr [expr {$yu + 0.5}] }
        if {$below} { strap $gn $xl [expr {$yl - 0.5}] $xr $yl }
        dict set gy $gn [list [expr {$yu + 0.25}] [expr {$yl - 0.25}]]
        incr k
    }
    foreach p $placed {
        lassign $p dev g
        lassign $conn($dev) d gnet s b
        lassign [dict get $gy $gnet] yu yl
        set pads [dict get $g polycont]
        set top {}
        set bot {}
        foreach r $pads {
            if {[lindex $r 1] > $yd1} { lappend top $r } else { lappend bot $r }
        }
        foreach side {top bot} ych [list $yu $yl] open [list $above $below] {
            set list [set $side]
            if {![llength $list]} continue
            # the generator alternates the contacts of short multi-finger gates
            if {!$open} { error "gate contacts on a side with no channel: $units" }
            lassign [extent $list] px0 py0 px1 py1
            rect metal1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]
            set mid [lindex [lsort -real -index 0 $list] [expr {[llength $list] / 2}]]
            set rx [expr {([lindex $mid 0] + [lindex $mid 2]) / 2.0}]
            if {$side eq "top"} {
                rect metal1 [expr {$rx - 0.15}] $py0 [expr {$rx + 0.15}] [expr {$ych + 0.2}]
            } else {
                rect metal1 [expr {$rx - 0.15}] [expr {$ych - 0.2}] [expr {$rx + 0.15}] $py1
            }
            via via1 $rx $ych
        }
    }

    # taps and body strap below the lower gate channel
    set yb [expr {$below ? $ybot - 0.5 - 0.8 * $ng - 0.3 : $ybot - 0.3}]
    strap $body $xl [expr {$yb - 0.5}] $xr $yb
    foreach tx $taps {
        tap $kind $tx $yd0 $yd1
        rect metal1 [expr {$tx - 0.145}] [expr {$yb - 0.45}] [expr {$tx + 0.145}] [expr {$yd0 + 0.3}]
        via via1 $tx [expr {$yb - 0.25}]
    }

    set ytopall [expr {$above ? $ytop + 0.5 + 0.8 * $ng + 0.3 : $ytop + 0.3}]
    set ybotall [expr {$yb - 0.8}]
    if {$kind eq "p"} {
        rect nwell [expr {$xl - 0.2}] [expr {$yd0 - 1.0}] [expr {$xr + 0.2}] [expr {$yd1 + 1.0}]
    }
    lappend rows [list $xl $ybotall $xr $ytopall]
    return [list $xl $ybotall $xr $ytopall $yd0 $yd1]
}

# Interleave two matched devices in single units, ABBA by pairs
proc interleave {a b group count fingers} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {
            lappend out [list $b $group $fingers] [list $a $group $fingers]
        } else {
            lappend out [list $a $group $fingers] [list $b $group $fingers]
        }
    }
    return $out
}

proc fingers {group} {
    global size
    return [lindex $size($group) 3]
}

# Rows stack upwards from y
set y 0.0
proc next {box gap} {
    global y
    set y [expr {[lindex $box 3] + $gap}]
}

# Isolated p-well over deep n-well on the box x0 y0 x1 y1, for rows whose body
# is a net of its own. The n-well ring is tied to ring (vdd as a rule) by a
# strap at its lower corner on the bus's side. The boxes that the leaves draw
# keep 1.5 um around the rows inside and 3.5 um left of a row's start x.
proc isolated_pwell {x0 y0 x1 y1 {ring vdd} {tapside right}} {
    global dnwells
    rect pwell $x0 $y0 $x1 $y1
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    sky130::deep_nwell_draw
    # Ring tap on the ring's own li, which the generator draws 0.03 um outside the box.
    set rx [expr {$tapside eq "right" ? $x1 + 0.03 : $x0 - 0.03}]
    set ry [expr {$y0 + 0.6}]
    rect mcon [expr {$rx - 0.085}] [expr {$ry - 0.3}] [expr {$rx + 0.085}] [expr {$ry + 0.3}]
    rect metal1 [expr {$rx - 0.145}] [expr {$ry - 0.36}] [expr {$rx + 0.145}] [expr {$ry + 0.36}]
    via via1 $rx $ry
    strap $ring [expr {$rx - 0.2}] [expr {$ry - 0.25}] [expr {$rx + 0.2}] [expr {$ry + 0.25}]
    lappend dnwells [list $x0 $y0 $x1 $y1]
}

# Right edge of the rows and wells drawn so far
proc rows_right {} {
    global rows dnwells
    set xmax 0.0
    foreach r $rows { set xmax [expr {max($xmax, [lindex $r 2])}] }
    foreach d $dnwells { set xmax [expr {max($xmax, [lindex $d 2] + 2.0)}] }
    return $xmax
}

# Bus: one metal3 track per net from x rightwards, in the order given, with
# the supplies 2 um wide. Returns the bus's right edge.
proc bus {x nets} {
    global track span busnets
    set busnets $nets
    set x [grid $x]
    array unset track
    array unset span
    foreach n $nets {
        set w [expr {$n in {vdd vss} ? 2.0 : 0.5}]
        set track($n) [list [expr {$x + $w / 2.0}] $w]
        set span($n) {}
        set x [expr {$x + $w + 0.8}]
    }
    return $x
}

# Nets of the straps drawn so far that are not in the list yet, in order
proc strap_nets {nets} {
    global straps
    foreach s $straps {
        if {[lindex $s 0] ni $nets} { lappend nets [lindex $s 0] }
    }
    return $nets
}

proc reach {net y0 y1} {
    global span
    lappend span($net) $y0 $y1
}

proc trackx {net} {
    global track
    return [lindex $track($net) 0]
}

# Every strap onto its track, from whichever end faces it
proc bus_straps {} {
    global straps
    foreach s $straps {
        lassign $s net x0 y0 x1 y1
        set tx [trackx $net]
        if {$x0 > $tx} {
            rect metal2 [expr {$tx - 0.2}] $y0 $x0 $y1
        } else {
            rect metal2 $x1 $y0 [expr {$tx + 0.2}] $y1
        }
        reach $net $y0 $y1
        via via2 $tx [expr {($y0 + $y1) / 2.0}] 0.28 [expr {min($y1 - $y0, 2.0)}] {0.06 0} {0.06 0.06}
    }
}

# Line on metal4 or metal5 from x1 left to its net's track, dropping to metal3
proc line {net layer y x1 h} {
    # centre on the grid, so that rounding both edges cannot take the width under its minimum
    set y [grid $y]
    set tx [trackx $net]
    rect $layer [expr {$tx - 0.8}] [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
    reach $net [expr {$y - 2.0}] [expr {$y + $h / 2.0}]
    if {$layer eq "metal5"} {
        # Magic keeps no via3 under a via4, so the drop steps down beside it
        via via4 $tx $y
        rect metal4 [expr {$tx - 0.8}] [expr {$y - 2.0}] [expr {$tx + 0.8}] $y
        via via3 $tx [expr {$y - 1.5}]
    } else {
        via via3 $tx $y 0.32 [expr {$h - 0.12}]
    }
}

# One more track at x, away from the bus, for a net that only joins rows next
# to it. Call it after bus.
proc track_at {net x {w 0.5}} {
    global track span busnets
    set track($net) [list [grid $x] $w]
    set span($net) {}
    lappend busnets $net
}

# Tracks over the span of their own connections, labelled at the top. The
# ports become the cell's ports in the order given.
proc bus_draw {ports probes} {
    global track span busnets
    foreach n $busnets {
        lassign $track($n) tx w
        if {![llength $span($n)]} { error "net $n has no connection" }
        set y0 [expr {[tcl::mathfunc::min {*}$span($n)] - 0.5}]
        set y1 [expr {[tcl::mathfunc::max {*}$span($n)] + 1.5}]
        rect metal3 [expr {$tx - $w / 2.0}] $y0 [expr {$tx + $w / 2.0}] $y1
        if {$n in $ports || $n in $probes} {
            box [grid [expr {$tx - 0.2}]]um [grid [expr {$y1 - 1.0}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$y1 - 0.5}]]um
            label $n c metal3
        }
    }
    set index 1
    foreach n $ports {
        if {![info exists track($n)]} { error "port $n has no track" }
        lassign $track($n) tx w
        set y1 [expr {[tcl::mathfunc::max {*}$span($n)] + 1.5}]
        box [grid [expr {$tx - 0.2}]]um [grid [expr {$y1 - 1.0}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$y1 - 0.5}]]um
        port make $index
        incr index
    }
}

# MIM shapes: plate contact, top-plate via3 strap, bottom plate
proc capgeom {g} {
    set plate [extent [dict get $g mimcapcontact]]
    set strap [extent [dict get $g via3]]
    set bottom [extent [dict get $g metal3]]
    return [list $plate $strap $bottom]
}

# One MIM capacitor at x y (lower left): the top plate leaves on metal4 from the upper quarter
# of the plate, the bottom plate on metal5 from the lower quarter, each onto its net's track.
# Returns the next free height, 4 um above this capacitor.
proc stack_cap {name cw cl x y top bottom} {
    set g [place cap_mim_m3_1 $name $x $y [list w $cw l $cl]]
    lassign [capgeom $g] plate strap bottomplate
    set h [expr {[lindex $plate 3] - [lindex $plate 1]}]
    set ym [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    line $top metal4 [expr {$ym + $h / 4.0}] [expr {[lindex $plate 0] + 1.0}] 1.0
    set sx [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]
    via via4 $sx [expr {$ym - $h / 4.0}]
    line $bottom metal5 [expr {$ym - $h / 4.0}] [expr {$sx + 0.8}] 1.6
    return [expr {[lindex $bottomplate 3] + 4.0}]
}
