* core, extracted, with vin missing from the ports
.subckt core refp refn vss
C3 tap1 vss 13f
C4 tap2 vss 16f
.ends core
