set build build/layout
file mkdir $build
cd $build
file delete {*}[glob -nocomplain *.mag]

# grid and metal

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# device cells
# Every device is drawn once by the kit's generator into its own cell, with one gate contact on top
# and no guard ring. Multi-finger switches get a stretched finger pitch so that every gate has its
# own top contact; the generator would otherwise alternate contacts top and bottom below l = 0.26.

array set device {}

proc device_cell {type w l nf} {
    global device
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}"]
    if {[info exists device($name,strips)]} {
        return $name
    }
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
    if {$nf > 1 && $l < 0.26} {
        dict set params min_allc 0
        dict set params min_effl 0.25
    }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $params
    save $name

    # terminals from the drawn contacts
    set contact [expr {[string match pfet* $type] ? "pdc" : [string match *03v3* $type] ? "mvndc" : "ndc"}]
    set saved_units [units]
    units microns
    box values -50um -50um 50um 50um
    select clear
    select area $contact
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    units {*}$saved_units
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [grid [expr {$x1 + 0.085 + $k * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [grid [expr {$x1 + 0.085 + ($k + 0.5) * $pitch}]]
    }
    set device($name,strips) $strips
    set device($name,gates) $gates
    set device($name,bottom) [expr {$y1 - 0.06}]
    set device($name,top) [expr {$y2 + 0.06}]
    set device($name,pad) [expr {($py1 + $py2) / 2.0}]
    set device($name,padtop) [expr {$py2 + 0.08}]
    set device($name,left) [expr {$x1 - 0.06}]
    set device($name,right) [expr {$x2 + 0.06}]
    return $name
}

# rows and channels
# A row holds devices and tap strips side by side. Gates are wired up and diffusion strips down,
# or the other way round in a flipped row, each with a metal1 stub to a metal2 track of its net in
# the channel between two rows. A net that reaches more than one channel gets a metal3 column.

set rows {}
array set row {}

proc row {name args} {
    global rows row
    lappend rows $name
    set row($name,items) {}
    set row($name,gap) 0.5
    set row($name,flip) 0
    foreach {key value} $args {
        set row($name,$key) $value
    }
}

# item: cell, x centre, gate net, strip nets left to right, and whether drain and gate are one node
proc item {rowname cell x gate strips {diode 0}} {
    global row
    lappend row($rowname,items) [list device $cell $x $gate $strips $diode]
}

proc tap {rowname kind x1 x2 net {stub ""}} {
    global row
    if {$stub eq ""} {
        set stub [expr {$x1 + 0.6}]
    }
    lappend row($rowname,items) [list tap $kind $x1 $x2 $net $stub]
}

proc width {cell} {
    global device
    return [expr {$device($cell,right) - $device($cell,left)}]
}

# devices side by side, centred on the slice axis
proc pack {rowname spacing entries {shift 0}} {
    set total 0
    foreach entry $entries {
        set total [expr {$total + [width [lindex $entry 0]] + $spacing}]
    }
    set x [expr {$shift - ($total - $spacing) / 2.0}]
    foreach entry $entries {
        lassign $entry cell gate strips diode
        if {$diode eq ""} {set diode 0}
        set half [expr {[width $cell] / 2.0}]
        item $rowname $cell [expr {$x + $half}] $gate $strips $diode
        set x [expr {$x + 2 * $half + $spacing}]
    }
}

proc item_extent {entry flip} {
    global device
    if {[lindex $entry 0] eq "tap"} {
        return {0.3 -0.3}
    }
    set cell [lindex $entry 1]
    set pad $device($cell,pad)
    set high [expr {$device($cell,padtop) - $pad}]
    set low [expr {$device($cell,bottom) - 0.13 - $pad}]
    if {$flip} {
        return [list [expr {-$low}] [expr {-$high}]]
    }
    return [list $high $low]
}

# terminals of a row: {net side x y}; gates face the channel above and diffusion strips the one
# below, or the other way round in a flipped row
proc terminals {rowname liney} {
    global row device
    set flip $row($rowname,flip)
    set gate_side [expr {$flip ? "down" : "up"}]
    set strip_side [expr {$flip ? "up" : "down"}]
    set found {}
    foreach entry $row($rowname,items) {
        if {[lindex $entry 0] eq "tap"} {
            lassign $entry kind type x1 x2 net stub
            lappend found [list $net $strip_side $stub [expr {$flip ? $liney + 0.1 : $liney - 0.1}]]
            continue
        }
        lassign $entry kind cell x gate strips diode
        set pad $device($cell,pad)
        foreach gx $device($cell,gates) {
            lappend found [list $gate $gate_side [expr {$x + $gx}] $liney]
        }
        set end [expr {$flip ? $liney + $pad - $device($cell,bottom) : $liney - $pad + $device($cell,bottom)}]
        foreach sx $device($cell,strips) net $strips {
            if {$diode && $net eq $gate} {
                continue
            }
            lappend found [list $net $strip_side [expr {$x + $sx}] $end]
        }
    }
    return $found
}

# track slots of a channel: nets of the row above first, shared nets next, nets of the row below
# last, so that stubs from above and from below never cross on different nets
proc channel_slots {upper lower} {
    global mirror
    set above {}
    set below {}
    array set xs {}
    foreach terminal $upper {
        lassign $terminal net side x
        if {$side ne "down"} {continue}
        if {$net ni $above} {lappend above $net}
        lappend xs($net) $x
    }
    foreach terminal $lower {
        lassign $terminal net side x
        if {$side ne "up"} {continue}
        if {$net ni $below} {lappend below $net}
        lappend xs($net) $x
    }
    set order {}
    foreach net $above {if {$net ni $below} {lappend order $net}}
    foreach net $above {if {$net in $below} {lappend order $net}}
    foreach net $below {if {$net ni $above} {lappend order $net}}

    # mirrored nets, each wholly on its own side of the axis, share one track
    set slots {}
    set merged {}
    foreach pair $mirror {
        lassign $pair west east
        if {$west in $order && $east in $order
                && [tcl::mathfunc::max {*}$xs($west)] < -0.3 && [tcl::mathfunc::min {*}$xs($east)] > 0.3} {
            lappend merged $west $east
        }
    }
    foreach net $order {
        set index [lsearch -exact $merged $net]
        if {$index < 0} {
            lappend slots [list $net]
        } elseif {$index % 2 == 0} {
            lappend slots [lrange $merged $index [expr {$index + 1}]]
        }
    }

    # the preamplifier outputs keep an empty track to their neighbours, to lower their coupling
    set spaced {}
    foreach slot $slots {
        set quiet [expr {$slot in {outp outn}}]
        if {[llength $spaced] > 0 && [lindex $spaced end] ne {}
                && ($quiet || [lindex $spaced end] in {outp outn})} {
            lappend spaced {}
        }
        lappend spaced $slot
    }
    return $spaced
}

proc place_rows {top} {
    global rows row track

    # row lines, top down, with the tracks each channel needs
    set y $top
    set previous ""
    set pitch 0.5
    foreach name $rows {
        set high 0
        set low 0
        foreach entry $row($name,items) {
            lassign [item_extent $entry $row($name,flip)] up down
            set high [expr {max($high, $up)}]
            set low [expr {min($low, $down)}]
        }
        if {$previous eq ""} {
            set line [expr {$y - $high}]
        } else {
            set slots [channel_slots [terminals $previous $row($previous,line)] [terminals $name 0]]
            set count [llength $slots]
            set first [expr {$row($previous,line) + $row($previous,low) - 0.55}]
            set height [expr {$count > 0 ? 1.1 + ($count - 1) * $pitch : 0}]
            set height [expr {max($height, $row($previous,gap))}]
            set line [expr {$row($previous,line) + $row($previous,low) - $height - $high}]
            set k 0
            set nets {}
            foreach slot $slots {
                foreach net $slot {
                    set track($previous,$net) [expr {$first - $k * $pitch}]
                    lappend nets $net
                }
                incr k
            }
            set row($previous,channel) $nets
        }
        set row($name,line) $line
        set row($name,high) $high
        set row($name,low) $low
        set row($name,channel) {}
        set previous $name
    }
}

proc tap_strip {type x1 x2 y} {
    set half [expr {$type eq "mvp" ? 0.29 : 0.25}]
    switch $type {
        n {set diffusion nsd; set contact nsc}
        p {set diffusion psd; set contact psc}
        mvp {set diffusion mvpsd; set contact mvpsc}
    }
    rect $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.085}] [expr {$x2 - 0.07}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.34}] [expr {$y - 0.145}] [expr {$x2 - 0.34}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

# devices, taps and stubs of every row; vias are kept for the tracks
proc draw_rows {} {
    global rows row device track vias
    array set stubs {}
    set previous ""
    foreach name $rows {
        set line $row($name,line)
        foreach entry $row($name,items) {
            if {[lindex $entry 0] eq "tap"} {
                lassign $entry kind type x1 x2
                tap_strip $type $x1 $x2 $line
                continue
            }
            lassign $entry kind cell x gate strips diode
            if {$row($name,flip)} {
                set y0 [expr {$line + $device($cell,pad)}]
                box values [grid $x]um [grid $y0]um [grid $x]um [grid $y0]um
                getcell $cell v child 0 0 parent [grid $x]um [grid $y0]um
                continue
            }
            set y0 [expr {$line - $device($cell,pad)}]
            box values [grid $x]um [grid $y0]um [grid $x]um [grid $y0]um
            getcell $cell child 0 0 parent [grid $x]um [grid $y0]um
            if {$diode} {
                foreach gx $device($cell,gates) sx [lrange $device($cell,strips) 1 end] \
                        net [lrange $strips 1 end] {
                    if {$net ne $gate} {continue}
                    set x1 [expr {$x + min($gx, $sx) - 0.115}]
                    set x2 [expr {$x + max($gx, $sx) + 0.115}]
                    rect m1 $x1 [expr {$line - 0.115}] $x2 [expr {$line + 0.115}]
                    rect m1 [expr {$x + $sx - 0.115}] [expr {$y0 + $device($cell,top) - 0.1}] \
                        [expr {$x + $sx + 0.115}] $line
                }
            }
        }
        foreach terminal [terminals $name $line] {
            lassign $terminal net side x y
            set channel [expr {$side eq "up" ? $previous : $name}]
            set ty $track($channel,$net)
            rect m1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
            lappend vias($channel,$net) $x
            via1 $x $ty
            lappend stubs($channel) [list $net [expr {$x - 0.115}] [expr {min($y, $ty)}] \
                [expr {$x + 0.115}] [expr {max($y, $ty)}]]
            lappend stubs($channel) [list $net [expr {$x - 0.16}] [expr {$ty - 0.16}] \
                [expr {$x + 0.16}] [expr {$ty + 0.16}]]
        }
        set previous $name
    }

    # stubs of two nets that come closer than the metal1 spacing would short or fail DRC
    foreach channel [array names stubs] {
        set list $stubs($channel)
        for {set i 0} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i] net ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                lassign [lindex $list $j] other bx1 by1 bx2 by2
                if {$net ne $other && $ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14
                        && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
                    error "metal1 stubs of $net and $other meet below row $channel near x = $ax1"
                }
            }
        }
    }
}

# metal3 columns on a grid of slots across the slice; a net takes the free slot nearest the mean
# of its vias, and the nets in fixed hold the slots given to them
proc draw_columns {pitch half fixed} {
    global rows row track vias column
    array set span {}
    array set where {}
    foreach name $rows {
        foreach net $row($name,channel) {
            set y $track($name,$net)
            lappend span($net) $y
            lappend where($net) {*}$vias($name,$net)
        }
    }
    set count [expr {int(2 * $half / $pitch) + 1}]
    set first [expr {-($count - 1) * $pitch / 2.0}]
    for {set slot 0} {$slot < $count} {incr slot} {
        set taken($slot) {}
    }

    set order {}
    foreach net [array names span] {
        if {[llength $span($net)] < 2} {continue}
        set top [tcl::mathfunc::max {*}$span($net)]
        set bottom [tcl::mathfunc::min {*}$span($net)]
        set fixed_first [expr {[dict exists $fixed $net] ? 0 : 1}]
        lappend order [list $net $top $bottom $fixed_first [expr {$top - $bottom}]]
    }
    set order [lsort -integer -index 3 [lsort -real -decreasing -index 4 $order]]

    foreach entry $order {
        lassign $entry net top bottom
        if {[dict exists $fixed $net]} {
            set wanted [dict get $fixed $net]
        } else {
            set wanted [expr {[mean_of {*}$where($net)]}]
        }
        set centre [expr {round(($wanted - $first) / $pitch)}]
        set chosen ""
        for {set step 0} {$step < 2 * $count && $chosen eq ""} {incr step} {
            set slot [expr {$centre + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
            if {$slot < 0 || $slot >= $count} {continue}
            set free 1
            foreach {upper lower} $taken($slot) {
                if {$bottom < $upper + 1.0 && $top > $lower - 1.0} {set free 0; break}
            }
            if {$free} {set chosen $slot}
        }
        if {$chosen eq ""} {
            error "no free metal3 column for $net"
        }
        if {[dict exists $fixed $net] && $chosen != $centre} {
            error "fixed metal3 column of $net is taken"
        }
        lappend taken($chosen) $top $bottom
        if {$net in {outp outn}} {
            foreach side {-1 1} {
                set neighbour [expr {$chosen + $side}]
                if {$neighbour >= 0 && $neighbour < $count} {
                    lappend taken($neighbour) $top $bottom
                }
            }
        }
        set x [expr {$first + $chosen * $pitch}]
        set column($net) $x
        rect m3 [expr {$x - 0.17}] [expr {$bottom - 0.2}] [expr {$x + 0.17}] [expr {$top + 0.2}]
    }
    return $count
}

proc mean_of {args} {
    return [expr {[tcl::mathop::+ {*}$args] / double([llength $args])}]
}

proc draw_tracks {} {
    global rows row track vias column
    foreach name $rows {
        foreach net $row($name,channel) {
            set y $track($name,$net)
            set xs $vias($name,$net)
            if {[info exists column($net)]} {
                lappend xs $column($net)
                via2 $column($net) $y
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        }
    }
}

# nets drawn as mirror images about the slice axis, west one first
set mirror {{outp outn} {dn dp} {on op} {snb spb} {na nb}}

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
set latch_n15 [device_cell nfet_01v8 1.5 0.15 1]
set latch_n1 [device_cell nfet_01v8 1 0.15 1]
set latch_nhalf [device_cell nfet_01v8 0.5 0.15 1]
set latch_p3 [device_cell pfet_01v8 3 0.15 1]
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

# strip nets of a switch, vdd on every other strip starting at the left
proc alternate {count net} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $net : "vdd"}]
    }
    return $strips
}

# input switches, thick-oxide natives with the midpoint pull-ups beside them

row head
row switches_in
pack switches_in 0.6 [list \
    [list $native calb {vin mid}] \
    [list $native calb {mid inp}] \
    [list $native cal {inp tap}] \
    [list $native vdd {tapn inn}] \
    [list $native vss {inn dmid}] \
    [list $native vss {dmid tapn}]]
set native_left [expr {[lindex $row(switches_in,items) 0 2] - [width $native] / 2.0}]
set native_right [expr {[lindex $row(switches_in,items) end 2] + [width $native] / 2.0}]
set pullup_x [expr {$native_right + 2.6}]
item switches_in $pullup $pullup_x calb {mid vdd}
item switches_in $pullup [expr {$pullup_x + 1.6}] vss {dmid vdd}
row switches_in_taps gap 1.6
tap switches_in_taps mvp [expr {$native_left - 0.3}] [expr {$native_right + 0.3}] vss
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

row latch_n flip 1 gap 2.6
row latch_p
row latch_in flip 1
pack latch_in 0.8 [list \
    [list $latch_in outp {dn ltail dn}] \
    [list $latch_tail clkb {ltail vdd ltail}] \
    [list $latch_in outn {dp ltail dp}]]

# one latch column each side of the axis, outward from the centre: pmos, then the nmos above it;
# the reset devices have no pmos partner, the output inverter and the clock inverter close each side
set latch_pitch [expr {[width $latch_p1] + 0.5}]
set latch_west {
    {plvt op {on dn} n1 op {on vss}}
    {{} {} {} nhalf clkb {on vss}}
    {{} {} {} nhalf clkb {dn vss}}
    {p1 on {snb vdd} n1 on {snb vss}}
    {p1 snb {qs vdd} n1 snb {qs na}}
    {p1 qr {qs vdd} n1 qr {na vss}}
    {p2 qs {q vdd} n1 qs {q vss}}
}
set latch_east {
    {plvt on {dp op} n1 on {vss op}}
    {{} {} {} nhalf clkb {vss op}}
    {{} {} {} nhalf clkb {vss dp}}
    {p1 op {vdd spb} n1 op {vss spb}}
    {p1 spb {vdd qr} n1 spb {nb qr}}
    {p1 qs {vdd qr} n1 qs {vss nb}}
    {p3 clk {vdd clkb} n15 clk {vss clkb}}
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
tap latch_p n -10.0 -9.0 vdd
tap latch_p n 9.0 10.0 vdd
row latch_taps_p
tap latch_taps_p n -9.5 9.5 vdd
row foot

# top cell

load slice -silent
box values 0 0 0 0
place_rows 0
draw_rows
# the preamplifier outputs run on the outermost columns and the latch pairs on mirrored ones
set columns [draw_columns 0.7 $array_half \
    {outp -11.9 outn 11.9 clkb 0.0 dn -0.7 dp 0.7 on -1.4 op 1.4 qs -2.8 qr 2.8 snb -4.9 spb 4.9}]
draw_tracks

# wells

proc row_top {name} {
    global row
    return [expr {$row($name,line) + $row($name,high)}]
}

proc row_bottom {name} {
    global row
    return [expr {$row($name,line) + $row($name,low)}]
}

rect nwell [expr {$pullup_x - 1.0}] [expr {[row_top switches_in] + 0.4}] \
    [expr {$pullup_x + 2.6}] [expr {[row_bottom switches_in_taps] - 0.4}]
rect nwell [expr {-$array_half - 0.5}] [expr {[row_top array_taps_0] + 0.4}] \
    [expr {$array_half + 0.5}] [expr {[row_bottom inverter_taps_p] - 0.4}]
rect nwell -10.5 [expr {([row_bottom latch_n] + [row_top latch_p]) / 2.0}] \
    10.5 [expr {[row_bottom latch_taps_p] - 0.4}]

# ports, on the metal3 column of a net or else on its first track
# the preamplifier's inputs and outputs get labels too, so that benches can probe them by name

proc net_label {net} {
    global column rows row track vias
    set name [lindex $rows [lsearch -exact [lmap r $rows {expr {$net in $row($r,channel)}}] 1]]
    if {[info exists column($net)]} {
        set x $column($net)
        set y $track($name,$net)
        box values [grid [expr {$x - 0.17}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.17}]]um [grid [expr {$y + 0.15}]]um
        label $net c metal3
    } else {
        set x [lindex $vias($name,$net) 0]
        set y $track($name,$net)
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c metal2
    }
}

set ports {vin tap tapn cal t0 t1 t2 t3 t4 t5 t6 clk nbias q vdd vss}
set index 1
foreach net $ports {
    net_label $net
    port make $index
    incr index
}
foreach net {inp inn outp outn} {
    net_label $net
}

select top cell
puts "slice: [llength $rows] rows, $columns metal3 columns, bounding box [box values]"
save slice
gds write slice
quit -noprompt
