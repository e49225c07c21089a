* core, extracted
.subckt core vin refp refn vss
C0 vin vss 10f
C1 xs1.inner vin 0.2f
C2 xs2.inner vin 0.2f
C3 tap1 vss 13f
C4 tap2 vss 16f
C5 tap1 tap2 0.4f
.ends core
