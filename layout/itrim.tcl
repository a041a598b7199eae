drc off
load itrim -silent
units microns
snap internal

set pitch 0.8

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {lower upper cut x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vline {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# A rail spans only the terminals that it serves and its trunk.
proc reach {net y x} {
    global span
    set key [list $net $y]
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# ROW OF UNITS
# A unit is {model w l nf drain gate source}, w per finger, and its strips alternate source, drain,
# source. Sources and drains go up in M1 to M2 rails above the row and gates go down to rails below.
# Every rail meets one M3 trunk per net, and every row gets its own tap ring.
proc row {name floor units well {inner {}}} {
    global pitch
    set x [expr {$::left}]
    set strips {}
    set gates {}
    set tops {}
    set bottoms {}
    foreach unit $units {
        lassign $unit model w l nf drain gate source
        foreach net [list $drain $source] {if {$net ni $tops} {lappend tops $net}}
        if {$gate ni $bottoms} {lappend bottoms $gate}
    }

    # nets named in inner take the rails nearest the devices
    foreach net [lreverse $inner] {
        foreach side {tops bottoms} {
            set at [lsearch -exact [set $side] $net]
            if {$at >= 0} {set $side [linsert [lreplace [set $side] $at $at] 0 $net]}
        }
    }
    set ybottom [expr {$floor + 1.6 + ([llength $bottoms] - 1) * $pitch + 0.7}]

    # devices
    set index 0
    set top 0
    foreach unit $units {
        lassign $unit model w l nf drain gate source
        box values $x $ybottom $x $ybottom
        magic::gencell sg13g2::$model ${name}_$index w $w l $l nf $nf guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0
        select cell ${name}_$index
        lassign [box values] llx lly urx ury
        select clear

        # The generator puts the active area 0.37 um above the cell's lower edge and centres the
        # gate contact pads 0.15 um above that edge.
        set center [expr {($llx + $urx) / 2.0}]
        set step [expr {$l + 0.38}]
        set middle [expr {$lly + 0.37 + $w / 2.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $drain : $source}]
            lappend strips [list [expr {$center + ($i - $nf / 2.0) * $step}] $middle $net]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [list [expr {$center + ($i + 0.5 - $nf / 2.0) * $step}] [expr {$lly + 0.15}] $gate]
        }
        set top [expr {max($top, $ury)}]
        set x [expr {$urx + 0.4}]
        incr index
    }
    set right [expr {$x - 0.4}]

    # terminals to rails
    set k 0
    foreach net $tops {
        set upper($net) [expr {$top + 0.7 + $k * $pitch}]
        incr k
    }
    set ceiling [expr {$top + 0.7 + ($k - 1) * $pitch + 0.8}]
    set k 0
    foreach net $bottoms {
        set lower($net) [expr {$ybottom - 0.7 - $k * $pitch}]
        incr k
    }
    foreach strip $strips {
        lassign $strip sx sy net
        vline metal1 $sx [expr {$sy + 0.15}] $upper($net)
        via metal1 metal2 via1 $sx $upper($net)
        reach $net $upper($net) $sx
    }
    foreach g $gates {
        lassign $g gx gy net
        vline metal1 $gx [expr {$gy - 0.15}] $lower($net)
        via metal1 metal2 via1 $gx $lower($net)
        reach $net $lower($net) $gx
    }
    foreach net {VDD VSS} {
        if {[info exists upper($net)]} {reach $net $upper($net) [expr {$right + 0.8}]}
    }

    # tap ring, tied where its supply rail crosses the right side
    set ring [list [expr {$::left - 0.8}] $floor [expr {$right + 0.8}] $ceiling]
    box values {*}$ring
    if {$well eq "nwell"} {
        sg13g2::nwell_draw
        set supply VDD
    } else {
        sg13g2::subconn_guard_draw
        set supply VSS
    }
    via metal1 metal2 via1 [expr {$right + 0.8}] $upper($supply)
    return [expr {$ceiling + 2.0}]
}

# PLACEMENT
set left 1.0

# The 1x leg sits in the middle of the mirror row, and every other leg and the input diode are
# spread symmetrically about it.
set I {sg13_lv_nmos 1.2 2 1 IREF IREF VSS}
set M {sg13_lv_nmos 1.2 2 1 NM0 IREF VSS}
set T1 {sg13_lv_nmos 1.2 2 1 NM1 IREF VSS}
set T2 {sg13_lv_nmos 1.2 2 1 NM2 IREF VSS}
set T4 {sg13_lv_nmos 1.2 2 1 NM4 IREF VSS}
set D {sg13_lv_nmos 1.2 2 1 VSS VSS VSS}
set half [list $M $I $M $M $I $M $T4 $M $I $M $T2 $M $I $T4 $M $I]
set mirror [concat \
    [list {sg13_lv_nmos 1.2 2 1 VBPI IREF VSS} {sg13_lv_nmos 1.2 2 1 NK NK VSS} $D] \
    [lreverse $half] [list $T1] $half [list $D]]

set K {sg13_lv_nmos 1 0.5 1 NC0 VCAS NM0}
set K1 {sg13_lv_nmos 1 0.5 1 NC1 VCAS NM1}
set K2 {sg13_lv_nmos 1 0.5 1 NC2 VCAS NM2}
set K4 {sg13_lv_nmos 1 0.5 1 NC4 VCAS NM4}
set G {sg13_lv_nmos 1 0.5 1 VSS VSS VSS}
set side [list $K $K $K4 $K $K $K2 $K $K $K $K4 $K]
set cascode [concat [list $G] $side [list $K1] [lreverse $side] [list $G \
    {sg13_lv_nmos 1 0.5 1 VCAS VCAS NK}]]

set switches {
    {sg13_lv_nmos 8 0.13 1 ICP VDD NC0}
    {sg13_lv_nmos 1 0.13 1 ICP TRIM0 NC1}
    {sg13_lv_nmos 2 0.13 1 ICP TRIM1 NC2}
    {sg13_lv_nmos 4 0.13 1 ICP TRIM2 NC4}
    {sg13_lv_nmos 1 0.13 1 IREF PD VSS}
    {sg13_lv_nmos 1 0.13 1 VCAS PD VSS}
    {sg13_lv_nmos 1 0.13 1 VBPI PD VSS}}

set pmos {
    {sg13_lv_pmos 1 0.13 1 NP1 PD VDD}
    {sg13_lv_pmos 2 2 1 VBPI VBPI NP1}
    {sg13_lv_pmos 1 0.13 1 NP2 PD VDD}
    {sg13_lv_pmos 2 2 1 VCAS VBPI NP2}}

set y 0
set y [row mirror $y $mirror psub]
set y [row cascode $y $cascode psub VCAS]
set y [row switch $y $switches psub]
set y [row pmos $y $pmos nwell]

# TRUNKS
# Each trunk stands near the middle of its own rails. Where the wanted places crowd, the trunks
# keep one pitch apart and move as little as they can (least squares, by pooling neighbours).
proc spread {wanted} {
    global pitch
    set order [lsort -real -index 1 $wanted]
    set blocks {}
    set i 0
    foreach item $order {
        lappend blocks [list [expr {[lindex $item 1] - $i * $pitch}] 1]
        while {[llength $blocks] > 1} {
            lassign [lindex $blocks end-1] sum1 count1
            lassign [lindex $blocks end] sum2 count2
            if {$sum1 / $count1 <= $sum2 / $count2} break
            set blocks [lreplace $blocks end-1 end [list [expr {$sum1 + $sum2}] [expr {$count1 + $count2}]]]
        }
        incr i
    }
    set i 0
    set places {}
    foreach block $blocks {
        lassign $block sum count
        set base [expr {round($sum / $count / 0.05) * 0.05}]
        for {set k 0} {$k < $count} {incr k} {
            lappend places [lindex $order $i 0] [expr {$base + $i * $pitch}]
            incr i
        }
    }
    return $places
}

set nets {VSS VDD PD IREF ICP TRIM0 TRIM1 TRIM2 VCAS VBPI NK NP1 NP2 NM0 NM1 NM2 NM4 NC0 NC1 NC2 NC4}
foreach net $nets {set first($net) 1e9; set last($net) -1e9; set low($net) 1e9; set high($net) -1e9}
foreach key [array names span] {
    lassign $key net y
    lassign $span($key) x1 x2
    set first($net) [expr {min($first($net), $x1)}]
    set last($net) [expr {max($last($net), $x2)}]
}
set wanted {}
foreach net $nets {lappend wanted [list $net [expr {($first($net) + $last($net)) / 2.0}]]}
array set trunk [spread $wanted]

foreach key [array names span] {
    lassign $key net y
    lassign $span($key) x1 x2
    set x1 [expr {min($x1, $trunk($net)) - 0.15}]
    set x2 [expr {max(max($x2, $trunk($net)) + 0.15, $x1 + 0.6)}]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via metal2 metal3 via2 $trunk($net) $y
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}
foreach net $nets {
    vline metal3 $trunk($net) [expr {$low($net) - 0.2}] [expr {$high($net) + 0.2}]
}

# PORTS
set order 1
foreach net {VDD VSS PD IREF TRIM0 TRIM1 TRIM2 ICP} {
    set x $trunk($net)
    box values [expr {$x - 0.15}] $low($net) [expr {$x + 0.15}] [expr {$low($net) + 0.3}]
    label $net c metal3
    select area label
    port make $order
    select clear
    incr order
}

select top cell
gds write itrim.gds
quit -noprompt
