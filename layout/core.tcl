set top core
source [file join [file dirname [info script]] floorplan.tcl]
source [file join [file dirname [info script]] common.tcl]

# drawn blocks, which make layout builds first

foreach cell {slice ladder bias clock} {
    gds read ../$cell.gds
}

# centre of a label in its own cell
proc pin {cell net} {
    load $cell
    box values 0 0 0 0
    units microns
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    units internal
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# the cell's box in its own coordinates
proc extent {cell} {
    load $cell
    select top cell
    units microns
    set found [box values]
    units internal
    return $found
}

set slices 15
set bits 7
set slice_half [lindex [extent slice] 2]
set ladder_height [lindex [extent ladder] 3]
foreach net {vin tap tapn cal clk nbias q vdd vss t0 t1 t2 t3 t4 t5 t6} {
    set slice_pin($net) [pin slice $net]
}
foreach net {refp refn vss} {
    set ladder_pin($net) [pin ladder $net]
}
for {set k 1} {$k <= $slices} {incr k} {
    set ladder_pin(tap$k) [pin ladder tap$k]
}
foreach net {vdd vss nbias} {
    set bias_pin($net) [pin bias $net]
}
foreach net {clk_in clk_out vdd vss} {
    set clock_pin($net) [pin clock $net]
}

# floor plan
# Slice k stands under joint k of the ladder, one pitch per joint, with its input end towards the
# strip. The empty pitch under the ladder's west end holds the bias reference and the clock buffer,
# and three metal3 columns beside them carry cal, vdd and vss to the south edge, which faces the logic.

set ladder_y 2.0
set south -220.0
set bias_at {15.0 -9.5}
set clock_at {20.0 -181.5}
set cal_x 31.5
set vdd_x 34.0
set vss_x 37.0
set supply_half 1.0
set vdd_straps {-65.0 -125.0}
set vss_straps {-75.0 -135.0}
set cal_y -100.0

proc slice_x {k} {
    global slice_pitch
    return [expr {($k + 1) * $slice_pitch}]
}

# a point of a block placed at origin
proc at {origin point} {
    return [list [expr {[lindex $origin 0] + [lindex $point 0]}] [expr {[lindex $origin 1] + [lindex $point 1]}]]
}

proc place {cell name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

proc hwire {layer y x1 x2 half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# three via3 cuts down a metal3 column, for supply crossings
proc via3_stack {x y} {
    foreach dy {-0.6 0 0.6} {
        via3 $x [expr {$y + $dy}]
    }
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.8}] [expr {$x + 0.17}] [expr {$y + 0.8}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y + 0.8}]
}

load core -silent
box values 0 0 0 0

# blocks

place ladder xladder 0 $ladder_y
for {set k 1} {$k <= $slices} {incr k} {
    place slice xs$k [slice_x $k] 0
}
place bias xbias {*}$bias_at
place clock xclock {*}$clock_at

# taps: the ladder's metal3 wire runs on down to the slice's tap track, and a bar at the slice's
# upper edge takes it across to the tapn track, since both inputs of a slice see the same tap
lassign $slice_pin(tap) tap_dx tap_y
lassign $slice_pin(tapn) tapn_dx tapn_y
set bar_y -1.0
for {set k 1} {$k <= $slices} {incr k} {
    set x [expr {[slice_x $k] + $tap_dx}]
    set xn [expr {[slice_x $k] + $tapn_dx}]
    vwire m3 $x [expr {$ladder_y + 0.4}] $tap_y 0.2
    via2 $x $tap_y
    vwire m3 $xn $bar_y $tapn_y 0.2
    via2 $xn $tapn_y
    hwire m3 $bar_y [expr {$x - 0.2}] [expr {$xn + 0.2}] 0.2
}

# vin, nbias and the clock along the slices, each on the slice's own metal2 track and on into the
# last slice's track
set slice_east [expr {[slice_x $slices] + $slice_half}]
lassign $slice_pin(vin) vin_dx vin_y
hwire m2 $vin_y 0 [expr {[slice_x $slices] + $vin_dx + 0.2}] 0.16

lassign [at $bias_at $bias_pin(nbias)] nbias_x
set nbias_y [lindex $slice_pin(nbias) 1]
hwire m2 $nbias_y [expr {$nbias_x - 0.2}] [expr {[slice_x $slices] + 6.0}] 0.16
via2 $nbias_x $nbias_y

lassign [at $clock_at $clock_pin(clk_out)] clk_out_x
set clk_y [lindex $slice_pin(clk) 1]
hwire m2 $clk_y [expr {$clk_out_x - 0.2}] [expr {[slice_x $slices] + 8.5}] 0.16
via2 $clk_out_x $clk_y

# clock input to the west edge on metal4
lassign [at $clock_at $clock_pin(clk_in)] clk_in_x clk_in_y
set clk_pin_y [expr {$clk_in_y - 1.5}]
via3 $clk_in_x $clk_pin_y
hwire m4 $clk_pin_y 0 [expr {$clk_in_x + 0.2}] 0.2

# references up across the ladder to the north edge on metal4
set north [expr {$ladder_y + $ladder_height}]
foreach net {refp refn} {
    set x [lindex $ladder_pin($net) 0]
    via3 $x [expr {$ladder_y + 3.0}]
    vwire m4 $x [expr {$ladder_y + 2.8}] $north 0.2
}

# supplies
# The slices' own metal3 supply columns and the west columns are joined by metal4 straps across
# the trim arrays, where no metal4 runs down to the trim pins.

vwire m3 $cal_x $cal_y $south 0.17
vwire m3 $vdd_x [lindex [at $bias_at $bias_pin(vdd)] 1] $south $supply_half
vwire m3 $vss_x [expr {$ladder_y + [lindex $ladder_pin(vss) 1] + 0.3}] $south $supply_half

# the ladder's vss rail, on metal1, up to the vss column
set rail_y [expr {$ladder_y + [lindex $ladder_pin(vss) 1]}]
foreach dx {-0.6 0 0.6} {
    via1 [expr {$vss_x + $dx}] $rail_y
    via2 [expr {$vss_x + $dx}] $rail_y
}

# bias: vdd on its metal2 track, vss on a metal3 column
lassign [at $bias_at $bias_pin(vdd)] - bias_vdd_y
hwire m2 $bias_vdd_y [lindex [at $bias_at $bias_pin(vdd)] 0] [expr {$vdd_x + 0.6}] 0.16
foreach dx {-0.4 0.4} {
    via2 [expr {$vdd_x + $dx}] $bias_vdd_y
}
lassign [at $bias_at $bias_pin(vss)] bias_vss_x
set bias_vss_y [expr {[lindex $bias_at 1] - 30.0}]
via3 $bias_vss_x $bias_vss_y
hwire m4 $bias_vss_y $bias_vss_x $vss_x 0.2
via3_stack $vss_x $bias_vss_y

# clock: vdd on a metal3 column, vss on its metal2 track
lassign [at $clock_at $clock_pin(vdd)] clock_vdd_x
set clock_vdd_y [expr {[lindex $clock_at 1] - 33.0}]
via3 $clock_vdd_x $clock_vdd_y
hwire m4 $clock_vdd_y $clock_vdd_x $vdd_x 0.2
via3_stack $vdd_x $clock_vdd_y
lassign [at $clock_at $clock_pin(vss)] clock_vss_x clock_vss_y
hwire m2 $clock_vss_y $clock_vss_x [expr {$vss_x + 0.6}] 0.16
foreach dx {-0.4 0.4} {
    via2 [expr {$vss_x + $dx}] $clock_vss_y
}

# straps
foreach {net x straps column} [list vdd $vdd_x $vdd_straps [lindex $slice_pin(vdd) 0] \
        vss $vss_x $vss_straps [lindex $slice_pin(vss) 0]] {
    foreach y $straps {
        hwire m4 $y [expr {$x - $supply_half}] $slice_east $supply_half
        foreach dx {-0.6 0 0.6} {
            via3_stack [expr {$x + $dx}] $y
        }
        for {set k 1} {$k <= $slices} {incr k} {
            via3_stack [expr {[slice_x $k] + $column}] $y
        }
    }
}

# cal along the slices on metal4, down the west column
set cal_dx [lindex $slice_pin(cal) 0]
hwire m4 $cal_y $cal_x [expr {[slice_x $slices] + $cal_dx}] 0.2
via3 $cal_x $cal_y
for {set k 1} {$k <= $slices} {incr k} {
    via3 [expr {[slice_x $k] + $cal_dx}] $cal_y
}

# trim bits on metal4 from their columns, which metal3 cannot leave past the latch, and q on
# its own metal3 column, both straight down to the south edge
for {set k 1} {$k <= $slices} {incr k} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign $slice_pin(t$bit) dx y
        set x [expr {[slice_x $k] + $dx}]
        via3 $x $y
        vwire m4 $x $y $south 0.2
    }
    lassign $slice_pin(q) dx y
    vwire m3 [expr {[slice_x $k] + $dx}] $y $south 0.17
}

# ports, in the order of analog/core.sp, at the edges

proc port_label {net layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
    port make $index
}

set index 1
set edge [expr {$south + 0.4}]
port_label vdd metal3 [expr {$vdd_x - $supply_half}] $south [expr {$vdd_x + $supply_half}] $edge $index
port use power
incr index
port_label vss metal3 [expr {$vss_x - $supply_half}] $south [expr {$vss_x + $supply_half}] $edge $index
port use ground
incr index
port_label vin metal2 0 [expr {$vin_y - 0.16}] 0.4 [expr {$vin_y + 0.16}] $index
incr index
foreach net {refp refn} {
    set x [lindex $ladder_pin($net) 0]
    port_label $net metal4 [expr {$x - 0.2}] [expr {$north - 0.4}] [expr {$x + 0.2}] $north $index
    incr index
}
port_label clk metal4 0 [expr {$clk_pin_y - 0.2}] 0.4 [expr {$clk_pin_y + 0.2}] $index
incr index
port_label cal metal3 [expr {$cal_x - 0.17}] $south [expr {$cal_x + 0.17}] $edge $index
incr index
for {set k 1} {$k <= $slices} {incr k} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {[slice_x $k] + [lindex $slice_pin(t$bit) 0]}]
        port_label t[expr {$bits * ($k - 1) + $bit}] metal4 [expr {$x - 0.2}] $south [expr {$x + 0.2}] $edge $index
        incr index
    }
}
for {set k 1} {$k <= $slices} {incr k} {
    set x [expr {[slice_x $k] + [lindex $slice_pin(q) 0]}]
    port_label q$k metal3 [expr {$x - 0.17}] $south [expr {$x + 0.17}] $edge $index
    incr index
}

# inner nets labelled with their names in analog/core.sp, so that benches can probe them
proc net_text {net layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}
for {set k 1} {$k <= $slices} {incr k} {
    net_text tap$k metal3 [expr {[slice_x $k] + $tap_dx}] [expr {$ladder_y / 2.0}]
}
net_text nbias metal2 [expr {[slice_x 1] - 14.0}] $nbias_y
net_text clk_out metal2 [expr {[slice_x 1] - 14.0}] $clk_y

# the south-west corner to the origin, as a macro is placed
select top cell
select area
move n [grid [expr {-$south}]]um
select clear

select top cell
units microns
lassign [box values] x1 y1 x2 y2
units internal
puts [format "core: %d slices at %.2f um, %d ports, %.2f x %.2f um" \
    $slices $slice_pitch [expr {$index - 1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
save core
gds write core
file rename -force core.gds ../core.gds
quit -noprompt
