* core, extracted, with less on tap2 than its blocks hold
.subckt core vin refp refn vss
C0 vin vss 10f
C3 tap1 vss 13f
C4 tap2 vss 5f
.ends core
