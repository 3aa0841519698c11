# sh_core layout from the kit's device generators

# Device sizes as in the schematic: MOS total w, l (um) and fingers, MIM w, l
# (um) and units
array set size {
    XMT     {pfet_01v8      2304  1     48}
    pair    {pfet_01v8      342   0.35  19}
    sink    {nfet_01v8      114   1.5   19}
    sinkc   {nfet_01v8      38    0.5   19}
    ncas    {nfet_01v8      168   0.75  14}
    pcas    {pfet_01v8      672   0.75  14}
    psrc    {pfet_01v8      672   1     14}
    in_n    {nfet_01v8_lvt  52    0.15  13}
    in_p    {pfet_01v8_lvt  440   0.35  88}
    tie_n   {nfet_01v8_lvt  1     0.15  1}
    tie_p   {pfet_01v8_lvt  1     0.35  1}
    pull_n  {nfet_01v8      4     0.15  1}
    pull_p  {pfet_01v8      4     0.15  1}
    bot_n   {nfet_01v8      4     0.15  1}
    bot_p   {pfet_01v8      4     0.15  1}
    cmo_n   {nfet_01v8_lvt  4     0.15  1}
    cmo_p   {pfet_01v8_lvt  16    0.35  2}
    cmf_n   {nfet_01v8_lvt  4     0.15  1}
    cmf_p   {pfet_01v8_lvt  16    0.35  2}
    cs      {cap_mim_m3_1   10    10    12}
    cc      {cap_mim_m3_1   11.07 11.07 1}
    cr      {cap_mim_m3_1   15.66 15.66 1}
    cl      {cap_mim_m3_1   25    25    4}
}

# Drain, gate, source and body of every device, flattened
array set conn {
    XMT    {tail vbp vdd vdd}
    XMIP   {foldn xn tail tail}
    XMIN   {foldp xp tail tail}
    XMSP1  {foldp vbn vss vss}
    XMSP2  {foldp vcmfb vss vss}
    XMSN1  {foldn vbn vss vss}
    XMSN2  {foldn vcmfb vss vss}
    XMCNP  {outp vbnc foldp vss}
    XMCNN  {outn vbnc foldn vss}
    XMCPP  {outp vbpc topp vdd}
    XMCPN  {outn vbpc topn vdd}
    XMPP   {topp vbp vdd vdd}
    XMPN   {topn vbp vdd vdd}
}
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
foreach {name a b on onb} {
    XSBP xp vcmx p1a p1ab   XSBN xn vcmx p1a p1ab
    XSPO rbp outp p1 p1b    XSNO rbn outn p1 p1b
    XSPF rtp vcmfb p1 p1b   XSNF rtn vcmfb p1 p1b
    XRPO rbp vcmo p2 p2b    XRNO rbn vcmo p2 p2b
    XRPB rtp vbcm p2 p2b    XRNB rtn vbcm p2 p2b
} {
    set conn(${name}_MN) [list $a $on $b vss]
    set conn(${name}_MP) [list $a $onb $b vdd]
}

# Ports in schematic order, then inner nets that benches probe
set ports {vdd vss inp inn ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b}
set probes {xp xn vcmfb}

set root [file normalize [file dirname [info script]]/..]
file mkdir $root/build/magic $root/build/gds
cd $root/build/magic
foreach f [glob -nocomplain *.mag] { file delete $f }

# Geometry helpers, all in um on the 5 nm grid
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
set straps {}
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

# One row of MOS units of equal finger width, each unit {device group fingers}.
# The units sit side by side between taps. Sources and drains go to metal2
# straps over the diffusion, gates to straps in channels above and below, and
# the taps to a body strap at the bottom.
set rowgap 1.5
proc row {units body ybase} {
    global size conn rows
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

    # Units wider than the tap reach are split into parts of near equal
    # fingers, and a tap column goes in wherever the diffusion since the last
    # one would pass 10 um, so every diffusion stays within 15 um of a tap.
    set parts {}
    foreach u $units {
        lassign $u dev group fingers
        set l [lindex $size($group) 2]
        set most [expr {max(1, int(10.0 / ($l + 0.33)))}]
        set count [expr {($fingers + $most - 1) / $most}]
        for {set k 0} {$k < $count} {incr k} {
            set share [expr {($fingers * ($k + 1)) / $count - ($fingers * $k) / $count}]
            lappend parts [list $dev $group $share]
        }
    }

    set x 1.0
    set placed {}
    set taps {}
    set i 0
    set lasttap ""
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dcont [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    foreach u $parts {
        lassign $u dev group fingers
        lassign $size($group) model wtot l nf
        set name ${dev}_$i
        set g [place $model $name $x [expr {$ybase + $bchan + 2.0}] \
            [list w $wf l $l nf $fingers guard 0 topc 1 botc 1 full_metal 1]]
        lassign [extent [dict get $g $diff]] ux0 - ux1 -
        if {$lasttap eq ""} {
            set lasttap [expr {$ux0 - 0.7}]
            lappend taps $lasttap
        } elseif {$ux1 - $lasttap > 10.0} {
            # move this part right to make room for a tap before it
            set tapx [expr {$xprev + 0.7}]
            set shift [expr {$tapx + 0.7 - $ux0}]
            select cell $name
            delete
            set g [place $model $name [expr {$x + $shift}] [expr {$ybase + $bchan + 2.0}] \
                [list w $wf l $l nf $fingers guard 0 topc 1 botc 1 full_metal 1]]
            lassign [extent [dict get $g $diff]] ux0 - ux1 -
            lappend taps $tapx
            set lasttap $tapx
        }
        lappend placed [list $dev $g]
        set fixed [dict get $g fixed]
        set x [expr {[lindex $fixed 2] + 0.4}]
        set xprev $ux1
        incr i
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
        strap $gn $xl $yu $xr [expr {$yu + 0.5}]
        strap $gn $xl [expr {$yl - 0.5}] $xr $yl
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
        foreach side {top bot} ych [list $yu $yl] {
            set list [set $side]
            if {![llength $list]} continue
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
    set yb [expr {$ybot - 0.5 - 0.8 * $ng - 0.3}]
    strap $body $xl [expr {$yb - 0.5}] $xr $yb
    foreach tx $taps {
        tap $kind $tx $yd0 $yd1
        rect metal1 [expr {$tx - 0.145}] [expr {$yb - 0.45}] [expr {$tx + 0.145}] [expr {$yd0 + 0.3}]
        via via1 $tx [expr {$yb - 0.25}]
    }

    set ytopall [expr {$ytop + 0.5 + 0.8 * $ng + 0.3}]
    set ybotall [expr {$yb - 0.8}]
    if {$kind eq "p"} {
        rect nwell [expr {$xl - 0.2}] [expr {$yd0 - 1.0}] [expr {$xr + 0.2}] [expr {$yd1 + 1.0}]
    }
    lappend rows [list $xl $ybotall $xr $ytopall]
    return [list $xl $ybotall $xr $ytopall $yd0 $yd1]
}

load sh_core
box 0um 0um 0um 0um
set rows {}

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

# Transistor stack, bottom to top
set y 0.0
proc next {box gap} {
    global y
    set y [expr {[lindex $box 3] + $gap}]
}

# Input switches. The lvt NMOS sit in an isolated p-well over deep n-well,
# body bn; the lvt PMOS in their own n-wells, body bp.
set dnwells {}
proc inputswitch {side} {
    global y dnwells rowgap
    set y0 [expr {$y + 3.0}]
    set y $y0
    set b1 [row [list [list XSI${side}_MN in_n [fingers in_n]]] bn$side $y]
    next $b1 $rowgap
    set b2 [row [list [list XSI${side}_BNN tie_n 1]] bn$side $y]
    next $b2 $rowgap
    set b3 [row [list [list XSI${side}_BPN tie_n 1]] bn$side $y]
    set x1 [expr {max([lindex $b1 2], [lindex $b3 2])}]
    lappend dnwells [list -2.5 [expr {$y0 - 1.5}] [expr {$x1 + 1.5}] [expr {[lindex $b3 3] + 1.5}]]
    set y [expr {[lindex $b3 3] + 8.0}]
    next [row [list [list XSI${side}_MP in_p [fingers in_p]]] bp$side $y] 3.0
    next [row [list [list XSI${side}_BNP tie_p 1]] bp$side $y] 3.0
    next [row [list [list XSI${side}_BPP tie_p 1]] bp$side $y] 7.0
}

# rail switches: bottom plates, CMFB, rail pulls of the input switches
proc railswitches {} {
    global y rowgap
    set u {}
    foreach d {XSIp_BNR XSIn_BNR} { lappend u [list $d pull_n 1] }
    foreach d {XSBP_MN XSBN_MN} { lappend u [list $d bot_n 1] }
    next [row $u vss $y] $rowgap
    set u {}
    foreach d {XSPF_MN XSNF_MN XRPB_MN XRNB_MN} { lappend u [list $d cmf_n [fingers cmf_n]] }
    next [row $u vss $y] $rowgap
    set u {}
    foreach d {XSPO_MN XSNO_MN XRPO_MN XRNO_MN} { lappend u [list $d cmo_n [fingers cmo_n]] }
    next [row $u vss $y] 3.0
    set u {}
    foreach d {XSIp_BPR XSIn_BPR} { lappend u [list $d pull_p 1] }
    foreach d {XSBP_MP XSBN_MP} { lappend u [list $d bot_p 1] }
    next [row $u vdd $y] 3.0
    set u {}
    foreach d {XSPF_MP XSNF_MP XRPB_MP XRNB_MP} { lappend u [list $d cmf_p [fingers cmf_p]] }
    next [row $u vdd $y] 3.0
    set u {}
    foreach d {XSPO_MP XSNO_MP XRPO_MP XRNO_MP} { lappend u [list $d cmo_p [fingers cmo_p]] }
    next [row $u vdd $y] 7.0
}

# amplifier: pair and sinks interleaved by single fingers
proc amplifier {} {
    global y rowgap
    next [row [interleave XMIP XMIN pair [fingers pair] 1] tail $y] 3.0
    next [row [list [list XMCNP ncas [fingers ncas]] [list XMCNN ncas [fingers ncas]]] vss $y] $rowgap
    next [row [interleave XMSP1 XMSN1 sink [fingers sink] 1] vss $y] $rowgap
    next [row [interleave XMSP2 XMSN2 sinkc [fingers sinkc] 1] vss $y] 3.0
    next [row [list [list XMCPP pcas [fingers pcas]] [list XMCPN pcas [fingers pcas]]] vdd $y] 3.0
    next [row [list [list XMPP psrc [fingers psrc]] [list XMT XMT [fingers XMT]] [list XMPN psrc [fingers psrc]]] vdd $y] 3.0
}

# The summing-node and plate switches sit in the middle, level with the
# capacitor array, so that xp, xn, ap and an stay short.
inputswitch p
set railbottom $y
railswitches
set railtop $y
inputswitch n
amplifier
set stacktop $y

foreach d $dnwells {
    lassign $d x0 y0 x1 y1
    rect pwell $x0 $y0 $x1 $y1
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    sky130::deep_nwell_draw
    # Ring tap to vdd on the ring's own li, which the generator draws 0.03 um outside the box.
    set rx [expr {$x1 + 0.03}]
    set ry [expr {$y0 + 0.6}]
    rect mcon [expr {$rx - 0.085}] [expr {$ry - 0.3}] [expr {$rx + 0.085}] [expr {$ry + 0.3}]
    rect metal1 [expr {$rx - 0.145}] [expr {$ry - 0.36}] [expr {$rx + 0.145}] [expr {$ry + 0.36}]
    via via1 $rx $ry
    strap vdd [expr {$rx - 0.2}] [expr {$ry - 0.25}] [expr {$rx + 0.2}] [expr {$ry + 0.25}]
}

# Bus: one metal3 track per net, right of the widest row
set xmax 0.0
foreach r $rows { set xmax [expr {max($xmax, [lindex $r 2])}] }
foreach d $dnwells { set xmax [expr {max($xmax, [lindex $d 2] + 2.0)}] }
# The tracks nearest the capacitors keep the summing nodes apart: each has a
# quiet or low-impedance neighbour, never the other summing node or a clock.
set last {p1 p1b p1a p1ab p2 p2b vdd outp outn vcmfb vss xp ap an xn}
set nets {}
foreach n [concat $ports $probes] { if {$n ni $nets && $n ni $last} { lappend nets $n } }
foreach s $straps { if {[lindex $s 0] ni $nets && [lindex $s 0] ni $last} { lappend nets [lindex $s 0] } }
lappend nets {*}$last
set x [expr {$xmax + 3.0}]
foreach n $nets {
    set w [expr {$n in {vdd vss} ? 2.0 : 0.5}]
    set track($n) [list [expr {$x + $w / 2.0}] $w]
    set span($n) {}
    set x [expr {$x + $w + 0.8}]
}
set busright $x

proc reach {net y0 y1} {
    global span
    lappend span($net) $y0 $y1
}

proc trackx {net} {
    global track
    return [lindex $track($net) 0]
}

foreach s $straps {
    lassign $s net x0 y0 x1 y1
    set tx [trackx $net]
    rect metal2 $x1 $y0 [expr {$tx + 0.2}] $y1
    reach $net $y0 $y1
    via via2 $tx [expr {($y0 + $y1) / 2.0}] 0.28 [expr {min($y1 - $y0, 2.0)}] {0.06 0} {0.06 0.06}
}

# Line on metal4 or metal5 from x1 left to its net's track, dropping to metal3
proc line {net layer y x1 h} {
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

# Sampling capacitors: columns P N P N N P N P, three units each, in a ring
# of dummies with both plates on vss. Top plates leave north on metal5,
# bottom plates south on metal5, each onto a metal4 line to the bus.
set pitchx 13.4
set pitchy 12.0
set pattern {p n p n n p n p}
set csunits [lindex $size(cs) 3]
set nrow [expr {$csunits / ([llength $pattern] / 2)}]
set ncol [expr {[llength $pattern] + 2}]
set arrayx [expr {$busright + 4.0}]
set arrayy [expr {($railbottom + $railtop) / 2.0 - ($csunits / ([llength $pattern] / 2) + 2) * $pitchy / 2.0}]
lassign $size(cs) - cw cl
set k 0
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j < $nrow + 2} {incr j} {
        set g [place cap_mim_m3_1 CS_${i}_$j [expr {$arrayx + $i * $pitchx}] [expr {$arrayy + $j * $pitchy}] [list w $cw l $cl]]
        set cell($i,$j) $g
        incr k
    }
}
proc capgeom {g} {
    set plate [extent [dict get $g mimcapcontact]]
    set strap [extent [dict get $g via3]]
    set bottom [extent [dict get $g metal3]]
    return [list $plate $strap $bottom]
}

set last [expr {$nrow + 1}]
for {set i 0} {$i < $ncol} {incr i} {
    for {set j 0} {$j <= $last} {incr j} {
        lassign [capgeom $cell($i,$j)] plate strap bottom
        set dummy [expr {$i == 0 || $i == $ncol - 1 || $j == 0 || $j == $last}]
        if {$dummy} {
            set ym [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
            rect metal4 [expr {[lindex $plate 2] - 0.5}] [expr {$ym - 1.0}] [expr {[lindex $strap 2] + 0.08}] [expr {$ym + 1.0}]
            # join the ring on metal3
            if {$i + 1 < $ncol && ($j == 0 || $j == $last)} {
                lassign [capgeom $cell([expr {$i + 1}],$j)] - - nb
                rect metal3 [lindex $bottom 2] [expr {$ym - 3.0}] [lindex $nb 0] [expr {$ym + 3.0}]
            }
            if {$j + 1 <= $last && ($i == 0 || $i == $ncol - 1)} {
                lassign [capgeom $cell($i,[expr {$j + 1}])] - - nb
                set xm [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}]
                rect metal3 [expr {$xm - 3.0}] [lindex $bottom 3] [expr {$xm + 3.0}] [lindex $nb 1]
            }
        } elseif {$j < $last - 1} {
            lassign [capgeom $cell($i,[expr {$j + 1}])] np - nb
            rect metal4 [lindex $plate 0] [lindex $plate 3] [lindex $plate 2] [lindex $np 1]
            rect metal3 [lindex $bottom 0] [lindex $bottom 3] [lindex $bottom 2] [lindex $nb 1]
        }
    }
}

lassign [capgeom $cell(0,$last)] - - topleft
lassign [capgeom $cell(0,0)] - - botleft
lassign [capgeom $cell([expr {$ncol - 1}],0)] - - botright
set north1 [expr {[lindex $topleft 3] + 3.0}]
set north2 [expr {$north1 + 3.5}]
set south1 [expr {[lindex $botleft 1] - 3.0}]
set south2 [expr {$south1 - 3.5}]
set arrayright [lindex $botright 2]
line xp metal4 $north1 $arrayright 1.0
line xn metal4 $north2 $arrayright 1.0
line ap metal4 $south1 $arrayright 1.0
line an metal4 $south2 $arrayright 1.0
for {set c 0} {$c < [llength $pattern]} {incr c} {
    set i [expr {$c + 1}]
    set side [lindex $pattern $c]
    lassign [capgeom $cell($i,$nrow)] plate
    set px [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    set py [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    set yl [expr {$side eq "p" ? $north1 : $north2}]
    via via4 $px $py
    rect metal5 [expr {$px - 0.8}] $py [expr {$px + 0.8}] [expr {$yl + 0.8}]
    via via4 $px $yl
    lassign [capgeom $cell($i,1)] - strap
    set sx [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]
    set sy [expr {([lindex $strap 1] + [lindex $strap 3]) / 2.0}]
    set yl [expr {$side eq "p" ? $south1 : $south2}]
    via via4 $sx $sy
    rect metal5 [expr {$sx - 0.8}] [expr {$yl - 0.8}] [expr {$sx + 0.8}] $sy
    via via4 $sx $yl
}
lassign [capgeom $cell(0,2)] plate
line vss metal4 [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}] [expr {[lindex $plate 0] + 1.0}] 2.0

# One MIM capacitor of the stack at height cy: the top plate leaves on metal4 from the upper
# quarter of the plate, the bottom plate on metal5 from the lower quarter. Returns the next
# free height, 4 um above this capacitor.
proc stack_cap {name cw cl cy top bottom} {
    global arrayx
    set g [place cap_mim_m3_1 $name $arrayx $cy [list w $cw l $cl]]
    lassign [capgeom $g] plate strap bottomplate
    set h [expr {[lindex $plate 3] - [lindex $plate 1]}]
    set ym [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    line $top metal4 [expr {$ym + $h / 4.0}] [expr {[lindex $plate 0] + 1.0}] 1.0
    set sx [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]
    via via4 $sx [expr {$ym - $h / 4.0}]
    line $bottom metal5 [expr {$ym - $h / 4.0}] [expr {$sx + 0.8}] 1.6
    return [expr {[lindex $bottomplate 3] + 4.0}]
}

# CMFB capacitors stacked above the array, sense pair in the middle
set cy [expr {$north2 + 6.0}]
foreach {name group top bottom} {
    XCRP cr rtp rbp   XCCP cc vcmfb outp   XCCN cc vcmfb outn   XCRN cr rtn rbn
} {
    lassign $size($group) - cw cl
    set cy [stack_cap $name $cw $cl $cy $top $bottom]
}

# Hold load above them, top plates on the outputs, bottom plates on vss
set loads {}
for {set k 1} {$k <= [lindex $size(cl) 3]} {incr k} {
    if {$k % 2} { lappend loads XCLP$k outp XCLN$k outn } else { lappend loads XCLN$k outn XCLP$k outp }
}
lassign $size(cl) - cw cl
foreach {name net} $loads {
    set cy [stack_cap $name $cw $cl $cy $net vss]
}
set captop $cy

# Tracks over the span of their own connections, labelled at the top
set index 1
foreach n $nets {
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
foreach n $ports {
    lassign $track($n) tx w
    set y1 [expr {[tcl::mathfunc::max {*}$span($n)] + 1.5}]
    box [grid [expr {$tx - 0.2}]]um [grid [expr {$y1 - 1.0}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$y1 - 0.5}]]um
    port make $index
    incr index
}

select top cell
puts "sh_core: [box width] x [box height] internal units"
gds write $root/build/gds/sh_core.gds
quit -noprompt
