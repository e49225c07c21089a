set top bias
source [file join [file dirname [info script]] common.tcl]

# device cells

set mirror_cell [device_cell pfet_01v8_lvt 4 1 14]
set pullup [device_cell pfet_01v8 0.42 8 1]
set stack [device_cell nfet_01v8_lvt 10 0.5 2]
set kick_switch [device_cell nfet_01v8 1 0.5 1]
set kick_sink [device_cell nfet_01v8_lvt 1 1 1]
set diode [device_cell nfet_01v8 4 1 2]
set resistor [resistor_cell res_high_po_0p69 20]

# pmos mirror
# All fourteen units share gate and source, so they are one device whose drain strips take the
# three outputs in turn. The end strips carry one finger each, which gives pgate and sense five
# fingers and nbias four.

row ntap
tap ntap n -14.0 14.0 vdd
row mirror flip 1
pack mirror 1.2 [list \
    [list $mirror_cell pgate {pgate vdd sense vdd nbias vdd pgate vdd sense vdd nbias vdd pgate vdd sense}] \
    [list $pullup vss {vdd kick}]]

# vgs device and follower, interleaved, with the start-up and the reference diode beside them

row stack
pack stack 0.5 [list \
    [list $stack vref {vss sense vss}] \
    [list $stack sense {vref pgate vref}] \
    [list $stack vref {vss sense vss}] \
    [list $stack vref {vss sense vss}] \
    [list $stack sense {vref pgate vref}] \
    [list $stack vref {vss sense vss}]] -5.0
set stack_right [expr {[lindex $row(stack,items) end 2] + [width $stack] / 2.0}]
set x [expr {$stack_right + 1.0 + [width $kick_switch] / 2.0}]
item stack $kick_switch $x kick {pgate vss}
set x [expr {$x + [width $kick_switch] / 2.0 + 1.0 + [width $kick_sink] / 2.0}]
item stack $kick_sink $x sense {kick vss}
set x [expr {$x + [width $kick_sink] / 2.0 + 1.0 + [width $diode] / 2.0}]
item stack $diode $x nbias {vss nbias vss}
row ptap flip 1 gap 1.6
tap ptap p -14.0 14.0 vss

# resistor, two units on their sides

row resistor_upper
item resistor_upper $resistor 0 {} {vref rmid}
row resistor_lower flip 1
item resistor_lower $resistor 0 {} {vss rmid}

# top cell

load bias_rows -silent
box values 0 0 0 0
place_rows 0
draw_rows
set columns [draw_columns 0.7 13.0 {}]
draw_tracks

# well over the mirror and its tap row
rect nwell -14.4 [expr {[row_top ntap] + 0.4}] 14.4 [expr {[row_bottom mirror] - 0.4}]
save bias_rows

write_top bias bias_rows {vdd vss nbias} "[llength $rows] rows, $columns metal3 columns"
quit -noprompt
