drc off
load cp -silent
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

set N {sg13_lv_nmos 3.75 8 1 VBN VBN SNL}
set M {sg13_lv_nmos 3.75 8 1 OUT VBN SND}
set G {sg13_lv_nmos 3.75 8 1 VSS VSS VSS}
set pair_n [list $G $N $M $M $N $G]

set nswitch {
    {sg13_lv_nmos 0.15 12 1 BT VDD VSS}
    {sg13_lv_nmos 0.5 0.13 1 BT PD VSS}
    {sg13_lv_nmos 4 0.5 1 ICP BT BS}
    {sg13_lv_nmos 4 0.13 1 BS PDB VSS}
    {sg13_lv_nmos 0.5 0.13 1 PDB PD VSS}
    {sg13_lv_nmos 1 0.13 1 VBN PD VSS}
    {sg13_lv_nmos 5 0.13 1 SNL VDD VSS}
    {sg13_lv_nmos 5 0.13 1 SND DN VSS}
    {sg13_lv_nmos 1.5 0.13 1 VBN DNB SND}
    {sg13_lv_nmos 1 0.13 1 OUT PD VSS}
    {sg13_lv_nmos 1 0.13 1 SNX DNB SNY}
    {sg13_lv_nmos 2 0.13 1 SNY PDB VSS}
    {sg13_lv_nmos 2 0.13 1 VDD DN SNX}
    {sg13_lv_nmos 5.6 8 1 SNX VBN SNX}}

# The diode halves flank the up source and the leg, which form the matched pair.
set C {sg13_lv_pmos 10 1.5 1 ICP ICP SPD}
set U {sg13_lv_pmos 10 1.5 1 OUT ICP SPU}
set L {sg13_lv_pmos 10 1.5 1 VBN ICP SPL}
set T {sg13_lv_pmos 10 1.5 1 VDD VDD VDD}
set pair_p [list $T $C $U $L $L $U $C $T]

set pswitch {
    {sg13_lv_pmos 1 0.13 1 PDB PD VDD}
    {sg13_lv_pmos 1 0.13 1 ICP PDB VDD}
    {sg13_lv_pmos 8 0.13 1 SPD VSS VDD}
    {sg13_lv_pmos 8 0.13 1 SPU UPB VDD}
    {sg13_lv_pmos 8 0.13 1 SPL VSS VDD}
    {sg13_lv_pmos 2 0.13 1 ICP UP SPU}
    {sg13_lv_pmos 4 0.13 1 SPY PD VDD}
    {sg13_lv_pmos 2 0.13 1 SPX UP SPY}
    {sg13_lv_pmos 1 0.13 1 VSS UPB SPX}
    {sg13_lv_pmos 10 1.5 1 SPX ICP SPX}}

# The switch rows sit outside the matched rows. The NMOS switches and the boost go on top, next to
# the bus, to keep BT and KC short. SPU takes the innermost rails, because the charge on its wiring
# is lost from every up pulse. The charge dummies of VBN and ICP and their drivers close each
# switch row on the right. Each driver is of one device type, so that it stays in its own row: a CMOS
# inverter split over the two rows put 12 fF of trunk on UP and DNB and slowed the off-switches.
set y 0
set y [row pswitch $y $pswitch nwell SPU]
set y [row up $y $pair_p nwell SPU]
set y [row down $y $pair_n psub]
set switch_floor $y
set y [row nswitch $y $nswitch psub]
set rows_top [expr {$y - 2.0}]

# RESISTOR
# The kick network's rppd stands left of the NMOS switches, its ends taken up to M4 as in bias.
box values 0 0 0 0
magic::gencell sg13g2::rppd r1 w 0.5 l 7.5 bar 0 guard 0 vias 0 doports 0
select cell r1
move n ${switch_floor}um
lassign [box values] llx lly urx ury
select clear
set rx [expr {($llx + $urx) / 2.0}]
set ends [list [list DNB [expr {$ury - 0.37}]] [list KC [expr {$lly + 0.37}]]]

# CAPACITORS
# Each capacitor is a grid of single cap_cmim units of at most 30 um, the largest that the generator
# draws, joined by M5 and TopMetal1 bridges. The generator's own arrays are not used, because they
# left some units unconnected. The grids stand in one band above the rows, and an M4 bus links them
# to the trunks. The small capacitors come first, nearest the trunks, because wiring on BT weakens
# the wake-up boost and wiring on KC the kick compensation.
set caps {
    {cboost BT PDB 15 1 1}
    {ckick KC OUT 4.5 1 1}
    {cicp ICP VDD 30 3 3}
    {cvbn VBN VSS 30 4 2}}
set bus_nets {BT PDB KC OUT ICP VDD VBN VSS}
set bus_floor [expr {$rows_top + 1.0}]
set k 0
foreach net $bus_nets {
    set bus($net) [expr {$bus_floor + $k * $pitch}]
    incr k
}
set band [expr {$bus_floor + $k * $pitch + 6.0}]
set x $left
set taps {}
foreach cap $caps {
    lassign $cap name top bottom w columns rows
    set size [expr {$w + 1.2}]
    set step [expr {$size + 1.8}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set ux [expr {$x + $c * $step}]
            set uy [expr {$band + $r * $step}]
            box values $ux $uy $ux $uy
            magic::gencell sg13g2::cap_cmim ${name}_${r}_$c w $w l $w doports 0
            select cell ${name}_${r}_$c
            lassign [box values] llx lly urx ury
            move e [expr {$ux - $llx}]um
            move n [expr {$uy - $lly}]um
            select clear

            # bridges to the right and upper neighbours
            set middle_x [expr {$ux + $size / 2.0}]
            set middle_y [expr {$uy + $size / 2.0}]
            if {$c < $columns - 1} {
                rect metal5 [expr {$ux + $size - 0.5}] [expr {$middle_y - 2.0}] [expr {$ux + $step + 0.5}] [expr {$middle_y + 2.0}]
                rect metal6 [expr {$ux + $size - 1.5}] [expr {$middle_y - 2.0}] [expr {$ux + $step + 1.5}] [expr {$middle_y + 2.0}]
            }
            if {$r < $rows - 1} {
                rect metal5 [expr {$middle_x - 2.0}] [expr {$uy + $size - 0.5}] [expr {$middle_x + 2.0}] [expr {$uy + $step + 0.5}]
                rect metal6 [expr {$middle_x - 2.0}] [expr {$uy + $size - 1.5}] [expr {$middle_x + 2.0}] [expr {$uy + $step + 1.5}]
            }
        }
    }

    # bottom plate: an M5 tab down to a stacked via
    set bx [expr {$x + 1.0}]
    rect metal5 [expr {$bx - 0.5}] [expr {$band - 1.5}] [expr {$bx + 0.5}] [expr {$band + 0.3}]
    lappend taps [list $bottom $bx [expr {$band - 1.2}] metal5]

    # top plate: a TopMetal1 tab past the bottom plate, then a stacked via clear of it
    set tx [expr {$x + 3.5}]
    rect metal6 [expr {$tx - 1.05}] [expr {$band - 4.5}] [expr {$tx + 1.05}] [expr {$band + 2.0}]
    lappend taps [list $top $tx [expr {$band - 3.6}] metal6]
    set x [expr {$x + $columns * $step + 4.0}]
}
foreach tap $taps {
    lassign $tap net tx ty metal
    box values $tx $ty $tx $ty
    magic::gencell sg13g2::via via_${net}_cap metalbot metal3 metaltop $metal nxcuts 2 nycuts 2
    select cell via_${net}_cap
    lassign [box values] llx lly urx ury
    set dx [expr {$tx - ($llx + $urx) / 2.0}]
    set dy [expr {$ty - ($lly + $ury) / 2.0}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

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

set nets {VSS VDD PD UP UPB DN DNB ICP OUT VBN SPD SPL SPU SNL SND PDB BT BS KC SNX SPX SNY SPY}
foreach net $nets {set first($net) 1e9; set last($net) -1e9; set low($net) 1e9; set high($net) -1e9}
foreach key [array names span] {
    lassign $key net y
    lassign $span($key) x1 x2
    set first($net) [expr {min($first($net), $x1)}]
    set last($net) [expr {max($last($net), $x2)}]
}
foreach end $ends {
    lassign $end net y
    if {$first($net) > $last($net)} {
        set first($net) $rx
        set last($net) [expr {$rx + 2.0}]
    }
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

# BUS
# Each capacitor net runs in M4 from its trunk to a riser under its tap.
foreach tap $taps {
    lassign $tap net tx ty
    set y $bus($net)
    vline metal3 $tx $y $ty
    via metal3 metal4 via3 $tx $y
    via metal3 metal4 via3 $trunk($net) $y
    rect metal4 [expr {min($tx, $trunk($net)) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($tx, $trunk($net)) + 0.15}] [expr {$y + 0.15}]
    set high($net) [expr {max($high($net), $y)}]
}
foreach net $nets {
    vline metal3 $trunk($net) [expr {$low($net) - 0.2}] [expr {$high($net) + 0.2}]
}

# PORTS
set order 1
foreach net {VDD VSS PD UP UPB DN DNB ICP OUT} {
    set x $trunk($net)
    box values [expr {$x - 0.15}] $low($net) [expr {$x + 0.15}] [expr {$low($net) + 0.3}]
    label $net c metal3
    select area label
    port make $order
    select clear
    incr order
}

select top cell
gds write cp.gds
quit -noprompt
