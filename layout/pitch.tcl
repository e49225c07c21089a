# Magic's full rules on a GDS of abutted slices, flattened first as signoff checks a drawn cell.
# Every error box is printed as a MARK line for scripts/pitch_review.py.

set layout $::env(PITCH_GDS)
set cell $::env(PITCH_CELL)

gds read $layout
load $cell
flatten ${cell}_flat
load ${cell}_flat

units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
select top cell
box grow center 10um
drc check
drc catchup
units microns print
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        puts "MARK [lmap value $box {format %.3f [string trimright $value um]}] $why"
    }
}
quit -noprompt
