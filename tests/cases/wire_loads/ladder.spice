* ladder, extracted
.subckt ladder refp refn tap1 tap2 vss
X0 refn tap1 vss sky130_fd_pr__res_high_po_5p73 l=7.54
C0 tap1 vss 10f
C1 tap2 vss 12f
C2 tap1 tap2 0.4f
.ends ladder
