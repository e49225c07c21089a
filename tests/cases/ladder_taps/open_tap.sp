* tap8 is missing from the ports
.subckt ladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
r1 refn refp 1k
.ends ladder
