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
set ports {vdd vss ap an outp outn vcmo vcmx vbp vbpc vbnc vbn vbcm p1 p1b p1a p1ab p2 p2b}
set probes {xp xn vcmfb}

set root [file normalize [file dirname [info script]]/..]
source $root/layout/common.tcl
begin_cell sh_core

# Transistor stack, bottom to top

# rail switches: bottom plates, CMFB
proc railswitches {} {
    global y rowgap
    set u {}
    foreach d {XSBP_MN XSBN_MN} { lappend u [list $d bot_n 1] }
    next [row $u vss $y] $rowgap
    set u {}
    foreach d {XSPF_MN XSNF_MN XRPB_MN XRNB_MN} { lappend u [list $d cmf_n [fingers cmf_n]] }
    next [row $u vss $y] $rowgap
    set u {}
    foreach d {XSPO_MN XSNO_MN XRPO_MN XRNO_MN} { lappend u [list $d cmo_n [fingers cmo_n]] }
    next [row $u vss $y] 3.0
    set u {}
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
set railbottom $y
railswitches
set railtop $y
amplifier
set stacktop $y

# The tracks nearest the capacitors keep the summing nodes apart: each has a
# quiet or low-impedance neighbour, never the other summing node or a clock.
set last {p1 p1b p1a p1ab p2 p2b vdd outp outn vcmfb vss xp ap an xn}
set nets {}
foreach n [concat $ports $probes] { if {$n ni $nets && $n ni $last} { lappend nets $n } }
foreach n [strap_nets $nets] { if {$n ni $nets && $n ni $last} { lappend nets $n } }
lappend nets {*}$last
set busright [bus [expr {[rows_right] + 3.0}] $nets]
bus_straps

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
    set px [grid [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]]
    set py [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    set yl [expr {$side eq "p" ? $north1 : $north2}]
    via via4 $px $py
    rect metal5 [expr {$px - 0.8}] $py [expr {$px + 0.8}] [expr {$yl + 0.8}]
    via via4 $px $yl
    lassign [capgeom $cell($i,1)] - strap
    set sx [grid [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]]
    set sy [expr {([lindex $strap 1] + [lindex $strap 3]) / 2.0}]
    set yl [expr {$side eq "p" ? $south1 : $south2}]
    via via4 $sx $sy
    rect metal5 [expr {$sx - 0.8}] [expr {$yl - 0.8}] [expr {$sx + 0.8}] $sy
    via via4 $sx $yl
}
lassign [capgeom $cell(0,2)] plate
line vss metal4 [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}] [expr {[lindex $plate 0] + 1.0}] 2.0

# CMFB capacitors stacked above the array, sense pair in the middle
set cy [expr {$north2 + 6.0}]
foreach {name group top bottom} {
    XCRP cr rtp rbp   XCCP cc vcmfb outp   XCCN cc vcmfb outn   XCRN cr rtn rbn
} {
    lassign $size($group) - cw cl
    set cy [stack_cap $name $cw $cl $arrayx $cy $top $bottom]
}

# Hold load above them, top plates on the outputs, bottom plates on vss
set loads {}
for {set k 1} {$k <= [lindex $size(cl) 3]} {incr k} {
    if {$k % 2} { lappend loads XCLP$k outp XCLN$k outn } else { lappend loads XCLN$k outn XCLP$k outp }
}
lassign $size(cl) - cw cl
foreach {name net} $loads {
    set cy [stack_cap $name $cw $cl $arrayx $cy $net vss]
}
set captop $cy

bus_draw $ports $probes
end_cell sh_core
quit -noprompt
