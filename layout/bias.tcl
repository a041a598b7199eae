drc off
load bias -silent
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
set left 4.0

set A {sg13_lv_nmos 5 1 2 N1B N1B VSS}
set B {sg13_lv_nmos 5 1 2 ND N1B NR}
set C {sg13_lv_nmos 5 1 2 X N1B VSS}
set D {sg13_lv_nmos 5 1 2 VSS VSS VSS}
set core [list $D $B $B $A $B $B $D $B $B $A $B $B $D]

set E {sg13_lv_nmos 5 0.5 2 N1 N1 N1B}
set F {sg13_lv_nmos 5 0.5 2 N2S N1 ND}
set G {sg13_lv_nmos 5 0.5 2 VSS VSS VSS}
# The start-up detector C sits beside the injector and the X switches to keep X short, because
# every femtofarad on X delays the start.
set cascode [list $G $E $F $F $E $G \
    {sg13_lv_nmos 0.5 0.5 1 PDB PD VSS} \
    {sg13_lv_nmos 0.5 0.5 1 N1 PD VSS} \
    {sg13_lv_nmos 2 0.13 1 N2 PDB N2S} \
    {sg13_lv_nmos 2 0.5 1 N2S X N1} \
    $C {sg13_lv_nmos 0.5 0.13 1 X PD VSS} $C]

set P {sg13_lv_pmos 3 3 1 N2 N2 VDD}
set Q {sg13_lv_pmos 3 3 1 N1 N2 VDD}
set S {sg13_lv_pmos 3 3 1 IREF N2 VDD}
set T {sg13_lv_pmos 3 3 1 VDD VDD VDD}
set mirror [list $T $S $Q $S $S $P $S $S $P $S $S $Q $S $T]

set switches {
    {sg13_lv_pmos 1 0.5 1 PDB PD VDD}
    {sg13_lv_pmos 0.5 0.13 1 N2 PDB VDD}
    {sg13_lv_pmos 0.3 20 1 X PD VDD}}

set y 0
set y [row core1 $y $core psub N1B]
set y [row core2 $y $core psub N1B]
set y [row cascode $y $cascode psub X]
set y [row switch $y $switches nwell X]
set y [row mirror $y $mirror nwell N2]
set height [expr {$y - 2.0}]

# RESISTOR
# One straight rppd bar beside the rows. Its end contacts sit 0.37 um inside the cell and go up to M4,
# which crosses the rails to the trunks.
box values 0 0 0 0
magic::gencell sg13g2::rppd r1 w 1 l 62.1 bar 0 guard 0 vias 0 doports 0
select cell r1
lassign [box values] llx lly urx ury
select clear
set rise [expr {($height - ($ury - $lly)) / 2.0}]
select cell r1
move n ${rise}um
select clear
set rx [expr {($llx + $urx) / 2.0}]
set ends [list [list NR [expr {$ury + $rise - 0.37}]] [list VSS [expr {$lly + $rise + 0.37}]]]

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

set nets {VSS VDD PD PDB IREF N1 N1B N2 N2S ND NR X}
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
foreach end $ends {
    lassign $end net y
    via metal1 metal2 via1 $rx $y
    via metal2 metal3 via2 $rx $y
    foreach layer {metal2 metal3} {
        rect $layer [expr {$rx - 0.25}] [expr {$y - 0.25}] [expr {$rx + 0.25}] [expr {$y + 0.25}]
    }
    via metal3 metal4 via3 $rx $y
    rect metal4 [expr {$rx - 0.15}] [expr {$y - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$y + 0.15}]
    via metal3 metal4 via3 $trunk($net) $y
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}
foreach net $nets {
    vline metal3 $trunk($net) [expr {$low($net) - 0.2}] [expr {$high($net) + 0.2}]
}

# PORTS
set order 1
foreach net {VDD VSS PD IREF} {
    set x $trunk($net)
    box values [expr {$x - 0.15}] $low($net) [expr {$x + 0.15}] [expr {$low($net) + 0.3}]
    label $net c metal3
    select area label
    port make $order
    select clear
    incr order
}

select top cell
gds write bias.gds
quit -noprompt
