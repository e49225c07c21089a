# Every top cell draws its device cells in a work folder of its own, which is cleared first, so no
# run loads a device cell left there by another cell or an older run.

set build build/layout
set work $build/$top
file mkdir $work
cd $work
file delete {*}[glob -nocomplain *.mag]

# nets drawn as mirror images about the axis, west one first, and nets kept one track and one
# column away from their neighbours
set mirror {}
set quiet {}

# a mirrored pair that crosses the axis and a net drawn between its two tracks, west net first
set centred {}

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

proc via3 {x y} {
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# device cells
# Every device is drawn once by the kit's generator into its own cell, with one gate contact on top
# and no guard ring. Multi-finger devices below l = 0.26 get a stretched finger pitch so that every
# gate has its own top contact, where the generator would otherwise alternate contacts top and
# bottom.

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

# A poly resistor lies on its side in a cell of its own, so that it fits a row. Its two ends count
# as strips, with stubs that start inside the end pads, and it has no gate.
proc resistor_cell {type l} {
    global device
    set name [string map {. p} "${type}_l${l}"]
    if {[info exists device($name,strips)]} {
        return $name
    }
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list l $l m 1 nx 1 guard 0]]
    load ${name}_upright -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $params
    save ${name}_upright

    set saved_units [units]
    units microns
    box values -50um -50um 50um 50um
    select clear
    select area m1
    lassign [select bbox] x1 y1 x2 y2
    select clear
    units {*}$saved_units

    load $name -silent
    box values 0 0 0 0
    getcell ${name}_upright 90 child 0 0 parent 0 0
    save $name

    # turned on its side, the end pads reach from -y2 to -y1 and from y1 to y2 along x
    set end [expr {$y2 - 0.4}]
    set device($name,strips) [list [grid -$end] [grid $end]]
    set device($name,gates) {}
    set device($name,bottom) [expr {$x1 + 0.1}]
    set device($name,top) [expr {$x2 - 0.1}]
    set device($name,pad) 0.0
    set device($name,padtop) [expr {$x2 + 0.08}]
    set device($name,left) [expr {-$y2 - 0.06}]
    set device($name,right) [expr {$y2 + 0.06}]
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

# strip nets of a multi-finger device, the supply on every other strip starting at the left
proc alternate {count net {supply vdd}} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $net : $supply}]
    }
    return $strips
}

# devices side by side, centred on the axis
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
    global mirror quiet centred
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

    # a pair on tracks of its own takes its centre net between them, where the first of the three was
    foreach triple $centred {
        set places [lmap net $triple {lsearch -exact $slots [list $net]}]
        if {-1 in $places} {continue}
        set first [tcl::mathfunc::min {*}$places]
        foreach place [lsort -integer -decreasing $places] {
            set slots [lreplace $slots $place $place]
        }
        set slots [linsert $slots $first {*}[lmap net $triple {list $net}]]
    }

    # only a quiet net alone on its track is spaced, never a track shared by a mirrored pair
    set spaced {}
    foreach slot $slots {
        set alone [expr {[llength $slot] == 1 && $slot in $quiet}]
        set previous [lindex $spaced end]
        if {[llength $spaced] > 0 && $previous ne {}
                && ($alone || ([llength $previous] == 1 && $previous in $quiet))} {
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

# metal3 columns on a grid of slots across the cell; a net takes the free slot nearest the mean
# of its vias, and the nets in fixed hold the slots given to them
proc draw_columns {pitch half fixed} {
    global rows row track vias column quiet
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
        if {$net in $quiet} {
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

proc row_top {name} {
    global row
    return [expr {$row($name,line) + $row($name,high)}]
}

proc row_bottom {name} {
    global row
    return [expr {$row($name,line) + $row($name,low)}]
}

# labels, on the metal3 column of a net or else on its first track
proc net_label {net {text ""}} {
    if {$text eq ""} {
        set text $net
    }
    global rows row track vias column
    set name [lindex $rows [lsearch -exact [lmap r $rows {expr {$net in $row($r,channel)}}] 1]]
    if {$name eq ""} {
        error "net $net is on no track"
    }
    set y $track($name,$net)
    if {[info exists column($net)]} {
        set x $column($net)
        box values [grid [expr {$x - 0.17}]]um [grid [expr {$y - 0.15}]]um \
            [grid [expr {$x + 0.17}]]um [grid [expr {$y + 0.15}]]um
        label $text c metal3
    } else {
        set x [lindex $vias($name,$net) 0]
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
            [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $text c metal2
    }
}

proc label_ports {ports} {
    set index 1
    foreach net $ports {
        net_label $net
        port make $index
        incr index
    }
}

# The top cell is written in the work folder and its GDS moved up into build/layout, because a save
# under a path would rename the cell to that path. Drawn rows in a cell of their own are flattened
# into the top cell, whose .mag then moves up too. A top cell drawn in place keeps its device cells
# as subcells, so its .mag stays beside them. Nets in probes get labels without being ports, each a
# net or a net and the text of its label.
proc write_top {top drawn ports summary {probes {}}} {
    if {$drawn ne $top} {
        load $drawn
        flatten $top
    }
    load $top
    label_ports $ports
    foreach probe $probes {
        net_label {*}$probe
    }
    select top cell
    set saved_units [units]
    units microns
    lassign [box values] x1 y1 x2 y2
    units {*}$saved_units
    puts [format "%s: %s, %.2f x %.2f um" $top $summary [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    save $top
    gds write $top
    file rename -force $top.gds ../$top.gds
    if {$drawn ne $top} {
        file rename -force $top.mag ../$top.mag
    }
}
