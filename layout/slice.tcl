set top slice
source [file join [file dirname [info script]] common.tcl]

# mirrored nets, and the preamplifier outputs kept apart from their neighbours to lower coupling
set mirror {{outp outn} {dn dp} {on op} {snb spb} {na nb}}
set quiet {outp outn}

# The latch outputs cross the axis to the regeneration gates, so below the nmos row they cannot
# share a track. clkb runs between them there, one track from each.
set centred {{on clkb op}}

# device cells

set unit [device_cell pfet_01v8 0.6 0.21 1]
set pullup [device_cell pfet_01v8 0.84 0.15 1]
set native [device_cell nfet_03v3_nvt 2 0.5 1]
set pair [device_cell nfet_01v8_lvt 6 0.5 2]
set pair_dummy [device_cell nfet_01v8_lvt 6 0.5 1]
set tail [device_cell nfet_01v8 4 1 2]
set inverter_n [device_cell nfet_01v8 0.42 0.15 1]
set latch_in [device_cell pfet_01v8_lvt 5 0.5 2]
set latch_tail [device_cell pfet_01v8 4 0.15 2]
set latch_plvt [device_cell pfet_01v8_lvt 2 0.35 1]
set latch_n075 [device_cell nfet_01v8 0.75 0.15 1]
set latch_n1 [device_cell nfet_01v8 1 0.15 1]
set latch_nhalf [device_cell nfet_01v8 0.5 0.15 1]
set latch_p15 [device_cell pfet_01v8 1.5 0.15 1]
set latch_p2 [device_cell pfet_01v8 2 0.15 1]
set latch_p1 [device_cell pfet_01v8 1 0.15 1]

# trim switches, 0.84 um of width for every unit behind them
array set switch {}
foreach {bit fingers} {6 8 5 4 4 2 3 2 2 1} {
    set switch($bit) [device_cell pfet_01v8 3.36 0.15 $fingers]
}
set switch(1) [device_cell pfet_01v8 1.68 0.15 1]
set switch(0) $pullup
set switch(fixed) [device_cell pfet_01v8 3.36 0.15 13]

# input switches, thick-oxide natives mirrored about the axis with the midpoint pull-ups outside them
# The positive input's t-switches from vin and from tap lie west, and the negative input's copies in their
# calibration states lie east, so that inp and inn see the same devices and wiring.

row head
row switches_in
pack switches_in 0.6 [list \
    [list $native calb {vin mid}] \
    [list $native calb {mid inp}] \
    [list $native cal {inp tmid}] \
    [list $native cal {tmid tap}] \
    [list $native vdd {tapn dtmid}] \
    [list $native vdd {dtmid inn}] \
    [list $native vss {inn dmid}] \
    [list $native vss {dmid tapn}]]
set native_right [expr {[lindex $row(switches_in,items) end 2] + [width $native] / 2.0}]
set pullup_x [expr {$native_right + 2.6}]
item switches_in $pullup [expr {-$pullup_x - 1.6}] calb {vdd mid}
item switches_in $pullup -$pullup_x cal {vdd tmid}
item switches_in $pullup $pullup_x vdd {dtmid vdd}
item switches_in $pullup [expr {$pullup_x + 1.6}] vss {dmid vdd}
row switches_in_taps gap 1.6
tap switches_in_taps n [expr {-$pullup_x - 2.2}] [expr {-$pullup_x + 0.6}] vdd
tap switches_in_taps mvp [expr {-$native_right - 0.3}] [expr {$native_right + 0.3}] vss
tap switches_in_taps n [expr {$pullup_x - 0.6}] [expr {$pullup_x + 2.2}] vdd

# preamplifier input pair, ABBA with a dummy at each end, and its tail

row pair_taps
tap pair_taps p -9.0 9.0 vss
row pair
pack pair 0.5 [list \
    [list $pair_dummy vss {vss vss}] \
    [list $pair inp {outn tail outn}] \
    [list $pair inn {outp tail outp}] \
    [list $pair inn {outp tail outp}] \
    [list $pair inp {outn tail outn}] \
    [list $pair_dummy vss {vss vss}]]
row tail
pack tail 0.5 [lrepeat 4 [list $tail nbias {vss tail vss}]]
row tail_taps gap 1.6
tap tail_taps p -9.0 9.0 vss

# load and trim array
# Each pair of neighbouring units holds the same weight of both banks, in an order that alternates
# from row to row, so both banks see the same gradients. F is the fixed load, b6 to b0 the trim
# bits, hu the half-step unit with a dummy as its partner, and - a pair of dummies. A ring of dummy
# units surrounds the array.

set trim_map {
    {F F F F F F F F}
    {F F F F F F F F}
    {F F F F F F F F}
    {b6 b6 b6 b6 b6 b6 b6 b6}
    {b5 b5 b5 b5 b5 b5 b5 b5}
    {b6 b6 b6 b6 b6 b6 b6 b6}
    {b4 b4 b4 b4 b4 b4 b4 b4}
    {b2 b2 b2 b2 b1 b1 b0 hu}
    {b3 b3 b3 b3 b3 b3 b3 b3}
    {b6 b6 b6 b6 b6 b6 b6 b6}
    {b5 b5 b5 b5 b5 b5 b5 b5}
    {b6 b6 b6 b6 b6 b6 b6 b6}
    {F F F F F F F F}
    {F F F F F F F F}
    {F F F F F F F F}
    {F F F F F - - -}
}
set unit_pitch 1.3
set array_half [expr {9 * $unit_pitch + 0.3}]

proc unit_x {column} {
    global unit_pitch
    return [expr {($column - 8.5) * $unit_pitch}]
}

proc source_net {weight bank} {
    if {$weight eq "F"} {
        return "s$bank"
    }
    return "s[string range $weight 1 end]$bank"
}

proc dummy_row {name} {
    global unit
    row $name
    for {set column 0} {$column < 18} {incr column} {
        item $name $unit [unit_x $column] vdd {vdd vdd}
    }
}

proc unit_row {name index weights} {
    global unit
    row $name
    item $name $unit [unit_x 0] vdd {vdd vdd}
    set column 1
    foreach weight $weights {
        set banks [expr {$index % 2 ? {n p} : {p n}}]
        foreach bank $banks {
            set x [unit_x $column]
            if {$weight eq "-" || ($weight eq "hu" && $bank eq "n")} {
                item $name $unit $x vdd {vdd vdd}
            } elseif {$weight eq "hu"} {
                item $name $unit $x outp {hs outp} 1
            } else {
                set out [expr {$bank eq "p" ? "outp" : "outn"}]
                item $name $unit $x $out [list [source_net $weight $bank] $out] 1
            }
            incr column
        }
    }
    item $name $unit [unit_x 17] vdd {vdd vdd}
}

proc array_taps {name} {
    global array_half
    row $name
    # the stub meets the gate stub of the ring dummy below, on the same net
    tap $name n -$array_half $array_half vdd [unit_x 0]
}

array_taps array_taps_0
dummy_row ring_top
set index 0
foreach weights $trim_map {
    unit_row trim_$index $index $weights
    incr index
    if {$index % 3 == 2} {
        array_taps array_taps_$index
    }
}
dummy_row ring_bottom
array_taps array_taps_end

# trim switches, code bank on inverted bits, complement bank on the bits

foreach {bank gate_prefix} {p tb n t} {
    set entries [list \
        [list $switch(fixed) vss [alternate 13 s$bank]] \
        [list $pullup vss [list vdd s$bank]]]
    foreach bit {6 5 4 3 2 1 0} {
        set fingers [llength $device($switch($bit),gates)]
        lappend entries [list $switch($bit) $gate_prefix$bit [alternate $fingers s$bit$bank]]
    }
    if {$bank eq "p"} {
        lappend entries [list $pullup cal {vdd hs}]
    }
    row switches_$bank
    pack switches_$bank 0.5 $entries
}
row switch_taps
tap switch_taps n -$array_half $array_half vdd

# control inverters

row inverters_p
set entries [list [list $pullup cal {calb vdd}]]
foreach bit {0 1 2 3 4 5 6} {
    lappend entries [list $pullup t$bit [list tb$bit vdd]]
}
pack inverters_p 0.6 $entries
row inverter_taps_p gap 1.6
tap inverter_taps_p n -$array_half $array_half vdd
row inverters_n
set entries [list [list $inverter_n cal {calb vss}]]
foreach bit {0 1 2 3 4 5 6} {
    lappend entries [list $inverter_n t$bit [list tb$bit vss]]
}
pack inverters_n 0.6 $entries
row inverter_taps_n
tap inverter_taps_n p -$array_half $array_half vss

# latch, input pair mirrored about the slice axis
# Every nmos of the latch stands straight above the pmos that shares its gate, in one flipped nmos
# row and one pmos row, so the gates of both meet in the channel between them. The pmos input pair
# and its tail sit in a flipped row below, in the same well, so that the pair's drains meet the
# sources of the regeneration pmos in one channel and the pair's gates face the channel below.

# The input pair stands 1.6 um from its tail so that its drains clear the strips of the buffer pmos
# above it.
row latch_n flip 1 gap 2.6
row latch_p
row latch_in flip 1
pack latch_in 1.6 [list \
    [list $latch_in outp {dn ltail dn}] \
    [list $latch_tail clkb {ltail vdd ltail}] \
    [list $latch_in outn {dp ltail dp}]]

# one latch column each side of the axis, outward from the centre: pmos, then the nmos above it
# The clock inverter is split into one half a side and the output inverter closes the west side. The
# buffer inverters stand next to the regeneration pair, so that the tracks of on and op end short of
# the reset devices' clkb gates.
set latch_pitch [expr {[width $latch_p1] + 0.5}]
set latch_west {
    {plvt op {on dn} n1 op {on vss}}
    {p1 on {snb vdd} n1 on {snb vss}}
    {{} {} {} nhalf clkb {on vss}}
    {{} {} {} nhalf clkb {dn vss}}
    {p1 snb {qs vdd} n1 snb {qs na}}
    {p1 qr {qs vdd} n1 qr {na vss}}
    {p15 clk {clkb vdd} n075 clk {clkb vss}}
    {p2 qs {q vdd} n1 qs {q vss}}
}
set latch_east {
    {plvt on {dp op} n1 on {vss op}}
    {p1 op {vdd spb} n1 op {vss spb}}
    {{} {} {} nhalf clkb {vss op}}
    {{} {} {} nhalf clkb {vss dp}}
    {p1 spb {vdd qr} n1 spb {nb qr}}
    {p1 qs {vdd qr} n1 qs {vss nb}}
    {p15 clk {vdd clkb} n075 clk {vss clkb}}
}
foreach {side stacks} [list -1 $latch_west 1 $latch_east] {
    set k 0
    foreach stack $stacks {
        lassign $stack pcell pgate pstrips ncell ngate nstrips
        set x [expr {$side * (0.8 + $k * $latch_pitch)}]
        if {$pcell ne ""} {
            item latch_p [set latch_$pcell] $x $pgate $pstrips
        }
        if {$ncell ne ""} {
            item latch_n [set latch_$ncell] $x $ngate $nstrips
        }
        incr k
    }
}
# well taps at both ends of the pmos row, which sits farther than 15 um from the tap row below
tap latch_p n -11.2 -10.2 vdd
tap latch_p n 10.2 11.2 vdd
row latch_taps_p
tap latch_taps_p n -9.5 9.5 vdd
row foot

# top cell

load slice -silent
box values 0 0 0 0
place_rows 0
draw_rows
# the preamplifier outputs run on the outermost columns and the latch pairs on mirrored ones; the
# supplies keep away from the latch pairs, whose unequal wiring becomes offset
set columns [draw_columns 0.7 $array_half \
    {outp -11.9 outn 11.9 clkb 0.0 dn -0.7 dp 0.7 on -1.4 op 1.4 qs -2.8 qr 2.8 snb -4.9 spb 4.9
        vdd -9.1 vss 9.1}]
draw_tracks

# the tap-side midpoints of the input switches, labelled so that the extracted netlist reads by name
net_label tmid
net_label dtmid

# wells

foreach side {-1 1} {
    rect nwell [expr {$side * ($pullup_x - 1.0)}] [expr {[row_top switches_in] + 0.4}] \
        [expr {$side * ($pullup_x + 2.6)}] [expr {[row_bottom switches_in_taps] - 0.4}]
}
rect nwell [expr {-$array_half - 0.5}] [expr {[row_top array_taps_0] + 0.4}] \
    [expr {$array_half + 0.5}] [expr {[row_bottom inverter_taps_p] - 0.4}]
rect nwell -11.6 [expr {([row_bottom latch_n] + [row_top latch_p]) / 2.0}] \
    11.6 [expr {[row_bottom latch_taps_p] - 0.4}]

# labels
# Every other net is labelled with its name in the flattened schematic (xlatch/on becomes xlatch_on),
# so that the extraction names it as signoff's own does.
proc schematic_net {net} {
    if {$net in {on op dn dp clkb snb spb qs qr na nb}} {
        return xlatch_$net
    }
    if {[regexp {^s([0-6])([pn])$} $net -> bit bank]} {
        return xbank${bank}_s$bit
    }
    return [dict get {ltail xlatch_tail tail xpre_tail sp xpre_sp sn xpre_sn} $net]
}

set ports {vin tap tapn cal t0 t1 t2 t3 t4 t5 t6 clk nbias q vdd vss}
set probes {}
foreach name $rows {
    foreach net $row($name,channel) {
        if {$net in $ports || $net in [lmap probe $probes {lindex $probe 0}]} {
            continue
        }
        if {[catch {schematic_net $net} text]} {
            set text $net
        }
        lappend probes [list $net $text]
    }
}
write_top slice slice $ports "[llength $rows] rows, $columns metal3 columns" $probes
quit -noprompt
