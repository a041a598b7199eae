drc off
load bias -silent
units microns
snap internal

set pitch 0.8
set rails {}
set rows_right 0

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

# ROW OF UNITS
# A unit is {model w l nf drain gate source}, w per finger, and its strips alternate source, drain,
# source. Sources and drains go up in M1 to M2 rails above the row and gates go down to rails below.
# Every rail runs right to one M3 trunk per net, and every row gets its own tap ring.
proc row {name floor units well} {
    global pitch rails rows_right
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
    set rows_right [expr {max($rows_right, $right)}]

    # terminals to rails
    set k 0
    foreach net $tops {
        set y [expr {$top + 0.7 + $k * $pitch}]
        set upper($net) $y
        lappend rails [list $net $y [expr {$::left - 0.15}]]
        incr k
    }
    set ceiling [expr {$top + 0.7 + ($k - 1) * $pitch + 0.8}]
    set k 0
    foreach net $bottoms {
        set y [expr {$ybottom - 0.7 - $k * $pitch}]
        set lower($net) $y
        lappend rails [list $net $y [expr {$::left - 0.15}]]
        incr k
    }
    foreach strip $strips {
        lassign $strip sx sy net
        vline metal1 $sx [expr {$sy + 0.15}] $upper($net)
        via metal1 metal2 via1 $sx $upper($net)
    }
    foreach g $gates {
        lassign $g gx gy net
        vline metal1 $gx [expr {$gy - 0.15}] $lower($net)
        via metal1 metal2 via1 $gx $lower($net)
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
set core [list $D $B $B $A $B $B $C $B $B $A $B $B $D]

set E {sg13_lv_nmos 5 0.5 2 N1 N1 N1B}
set F {sg13_lv_nmos 5 0.5 2 N2S N1 ND}
set G {sg13_lv_nmos 5 0.5 2 VSS VSS VSS}
set cascode [list $G $E $F $F $E $G \
    {sg13_lv_nmos 0.5 0.5 1 PDB PD VSS} \
    {sg13_lv_nmos 2 0.5 1 N2S X N1} \
    {sg13_lv_nmos 0.5 0.13 1 X PD VSS} \
    {sg13_lv_nmos 0.5 0.5 1 N1 PD VSS} \
    {sg13_lv_nmos 2 0.13 1 N2 PDB N2S}]

set P {sg13_lv_pmos 3 3 1 N2 N2 VDD}
set Q {sg13_lv_pmos 3 3 1 N1 N2 VDD}
set S {sg13_lv_pmos 3 3 1 IREF N2 VDD}
set T {sg13_lv_pmos 3 3 1 VDD VDD VDD}
set mirror [list $T $S $Q $S $S $P $S $S $P $S $S $Q $S $T]

set switches {
    {sg13_lv_pmos 1 0.5 1 PDB PD VDD}
    {sg13_lv_pmos 0.3 20 1 X PD VDD}
    {sg13_lv_pmos 0.5 0.13 1 N2 PDB VDD}}

set y 0
set y [row core1 $y $core psub]
set y [row core2 $y $core psub]
set y [row cascode $y $cascode psub]
set y [row mirror $y $mirror nwell]
set y [row switch $y $switches nwell]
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
set nets {VSS VDD PD PDB IREF N1 N1B N2 N2S ND NR X}
set trunk_x [expr {$rows_right + 2.0}]
foreach net $nets {
    set trunk($net) $trunk_x
    set trunk_x [expr {$trunk_x + $pitch}]
}
foreach net $nets {set low($net) 1e9; set high($net) -1e9}
foreach r $rails {
    lassign $r net y x
    rect metal2 $x [expr {$y - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$y + 0.15}]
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
