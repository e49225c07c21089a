set top clock
source [file join [file dirname [info script]] common.tcl]

# stages: output, input, nmos and pmos, with the units of a stage drawn as fingers

set stages {
    {stage1 clk_in  {nfet_01v8 0.75 0.15 1} {pfet_01v8 2 0.15 1}}
    {stage2 stage1  {nfet_01v8 4 0.15 1}    {pfet_01v8 10 0.15 1}}
    {stage3 stage2  {nfet_01v8 6 0.15 3}    {pfet_01v8 16 0.15 3}}
    {clk_out stage3 {nfet_01v8 6 0.15 10}   {pfet_01v8 16 0.15 10}}
}

# rows
# Every nmos stands straight above the pmos of its stage. The pmos fingers are too long for one
# tap row to hold them within the latch-up distance, so an n-tap row lies at each end of them.

row ptap
row nmos flip 1 gap 1.6
row ntap_upper
row pmos
row ntap_lower flip 1

set entries {}
foreach stage $stages {
    lassign $stage out in nmos pmos
    set cell [device_cell {*}$pmos]
    lappend entries [list $cell $in [alternate [lindex $pmos 3] $out vdd]]
}
pack pmos 0.8 $entries
foreach stage $stages entry $row(pmos,items) {
    lassign $stage out in nmos
    set cell [device_cell {*}$nmos]
    item nmos $cell [lindex $entry 2] $in [alternate [lindex $nmos 3] $out vss]
}

set first [lindex $row(pmos,items) 0]
set last [lindex $row(pmos,items) end]
set left [expr {[lindex $first 2] - [width [lindex $first 1]] / 2.0 - 0.3}]
set right [expr {[lindex $last 2] + [width [lindex $last 1]] / 2.0 + 0.3}]
tap ptap p $left $right vss
tap ntap_upper n $left $right vdd
tap ntap_lower n $left $right vdd

# top cell

load clock_rows -silent
box values 0 0 0 0
place_rows 0
draw_rows
set columns [draw_columns 0.7 [expr {max(-$left, $right)}] {}]
draw_tracks

# well over the pmos row and its tap rows
rect nwell [expr {$left - 0.4}] [expr {[row_top ntap_upper] + 0.4}] \
    [expr {$right + 0.4}] [expr {[row_bottom ntap_lower] - 0.4}]
save clock_rows

write_top clock clock_rows {clk_in clk_out vdd vss} "[llength $rows] rows, $columns metal3 columns"
quit -noprompt
