* segment 16 at 1.25 times the others
.subckt ladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
rs1 refn tap1 62.5
rs2 tap1 tap2 62.5
rs3 tap2 tap3 62.5
rs4 tap3 tap4 62.5
rs5 tap4 tap5 62.5
rs6 tap5 tap6 62.5
rs7 tap6 tap7 62.5
rs8 tap7 tap8 62.5
rs9 tap8 tap9 62.5
rs10 tap9 tap10 62.5
rs11 tap10 tap11 62.5
rs12 tap11 tap12 62.5
rs13 tap12 tap13 62.5
rs14 tap13 tap14 62.5
rs15 tap14 tap15 62.5
rs16 tap15 refp 78.125
.ends ladder
