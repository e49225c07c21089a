set top ladder
source [file join [file dirname [info script]] floorplan.tcl]
source [file join [file dirname [info script]] common.tcl]

# Each tap pin stands where the slice below it has its own tap pin, so that a straight metal3
# wire joins them. The offset is read from the drawn slice, which make layout builds first.
gds read ../slice.gds
load slice
box values 0 0 0 0
units microns
findlabel tap
lassign [box values] tap_x1 tap_y1 tap_x2 tap_y2
set tap_offset [grid [expr {($tap_x1 + $tap_x2) / 2.0}]]
units internal

# unit resistor on its side, bars stacked at the generator's own bar pitch (0.48 um apart)
set unit [resistor_cell res_high_po_5p73 7.54]
set unit_pitch [expr {5.73 + 0.48}]

# pads and body from the upright cell, whose y is the strip's x
load ${unit}_upright
units microns
box values -50 0 50 50
select area m1
lassign [select bbox] - pad_inner pad_half pad_outer
select area xhrpoly
lassign [select bbox] - - poly_half
select clear
units internal

# the tap rows keep 1 um from the resistor implant, which reaches 0.2 um past the poly
set implant_half [expr {$poly_half + 0.2}]

# strip plan: column 0 and column 17 are dummy segments, column k holds segment k; row 0 and row 9
# are dummy units, rows 1 to 8 the eight parallel units of each segment
set columns 18
set rows 10
set rail_y 1.0
set row_y0 [expr {$rail_y + 0.25 + 1.0 + $implant_half + 0.04}]
set top_rail_y [expr {$row_y0 + ($rows - 1) * $unit_pitch + $implant_half + 1.0 + 0.25 + 0.04}]
set strip_length [expr {$columns * $slice_pitch}]

proc column_x {column} {
    global slice_pitch
    return [expr {($column + 0.5) * $slice_pitch}]
}

proc row_y {row} {
    global row_y0 unit_pitch
    return [expr {$row_y0 + $row * $unit_pitch}]
}

set placed 0
proc place_unit {x y} {
    global unit placed
    incr placed
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $unit child 0 0 parent [grid $x]um [grid $y]um
}

load ladder_units -silent
box values 0 0 0 0

# units
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    for {set level 0} {$level < $rows} {incr level} {
        place_unit $x [row_y $level]
    }
}

# vss rails with substrate taps along both long sides
foreach y [list $rail_y $top_rail_y] {
    tap_strip p 0.3 [expr {$strip_length - 0.3}] $y
    rect m1 0.3 [expr {$y - 0.4}] [expr {$strip_length - 0.3}] [expr {$y + 0.4}]
}

# dummies: every pad of the end columns and of the outer rows joins the nearer rail
set bottom [expr {$rail_y - 0.4}]
set top_edge [expr {$top_rail_y + 0.4}]
foreach column [list 0 [expr {$columns - 1}]] {
    set x [column_x $column]
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * $pad_inner}] $bottom [expr {$x + $side * $pad_outer}] $top_edge
    }
}
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [column_x $column]
    foreach side {-1 1} {
        set x1 [expr {$x + $side * $pad_inner}]
        set x2 [expr {$x + $side * $pad_outer}]
        rect m1 $x1 $bottom $x2 [expr {[row_y 0] + $pad_half}]
        rect m1 $x1 [expr {[row_y [expr {$rows - 1}]] - $pad_half}] $x2 $top_edge
    }
}

# joints: one metal1 plate over the facing pads of two segments, refn and refp beside the dummies
set plate_y1 [expr {[row_y 1] - $pad_half}]
set plate_y2 [expr {[row_y [expr {$rows - 2}]] + $pad_half}]
set nets {refn}
for {set k 1} {$k < $columns - 2} {incr k} {
    lappend nets tap$k
}
lappend nets refp
set pins {}
set joint 0
foreach net $nets {
    set x [expr {($joint + 1) * $slice_pitch}]
    set x1 [expr {[column_x $joint] + $pad_inner}]
    set x2 [expr {[column_x [expr {$joint + 1}]] - $pad_inner}]
    if {$net eq "refn"} {
        set x1 [expr {[column_x 0] + $pad_outer + 1.5}]
    } elseif {$net eq "refp"} {
        set x2 [expr {[column_x [expr {$columns - 1}]] - $pad_outer - 1.5}]
    }
    rect m1 $x1 $plate_y1 $x2 $plate_y2

    # tap wire on metal3 straight down to the slice side
    set pin_x [expr {$x + $tap_offset}]
    set via_y [row_y 1]
    via1 $pin_x $via_y
    via2 $pin_x $via_y
    rect m3 [expr {$pin_x - 0.2}] 0 [expr {$pin_x + 0.2}] [expr {$via_y + 0.2}]
    lappend pins $net $pin_x
    incr joint
}
save ladder_units

# top cell: flattened, ports labelled at the slice side
flatten ladder
load ladder

set index 1
foreach net {refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15} {
    set pin_x [dict get $pins $net]
    box values [grid [expr {$pin_x - 0.2}]]um 0um [grid [expr {$pin_x + 0.2}]]um 0.4um
    label $net c metal3
    port make $index
    incr index
}
box values 0.6um [grid [expr {$rail_y - 0.3}]]um 1.4um [grid [expr {$rail_y + 0.3}]]um
label vss c metal1
port make $index

select top cell
units microns
lassign [box values] x1 y1 x2 y2
units internal
puts [format "ladder: %d units in %d pitches of %.2f um, tap offset %.3f um, %.2f x %.2f um" \
    $placed $columns $slice_pitch $tap_offset [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
save ladder
gds write ladder
file rename -force ladder.gds ../ladder.gds
file rename -force ladder.mag ../ladder.mag
quit -noprompt
