* one segment of 62.5 ohm
* eight units in parallel keep the head resistance to an eighth of a unit and average eight mismatch draws
.subckt ladder_segment a b vss
* 5.73 um wide units hold the head near 12 % of a unit, l sets 500 ohm at tt
xr1 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr2 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr3 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr4 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr5 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr6 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr7 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
xr8 a b vss sky130_fd_pr__res_high_po_5p73 l=7.54
.ends ladder_segment

.subckt ladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
xs1 refn tap1 vss ladder_segment
xs2 tap1 tap2 vss ladder_segment
xs3 tap2 tap3 vss ladder_segment
xs4 tap3 tap4 vss ladder_segment
xs5 tap4 tap5 vss ladder_segment
xs6 tap5 tap6 vss ladder_segment
xs7 tap6 tap7 vss ladder_segment
xs8 tap7 tap8 vss ladder_segment
xs9 tap8 tap9 vss ladder_segment
xs10 tap9 tap10 vss ladder_segment
xs11 tap10 tap11 vss ladder_segment
xs12 tap11 tap12 vss ladder_segment
xs13 tap12 tap13 vss ladder_segment
xs14 tap13 tap14 vss ladder_segment
xs15 tap14 tap15 vss ladder_segment
xs16 tap15 refp vss ladder_segment

.ends ladder
