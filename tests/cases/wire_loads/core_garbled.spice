* core, extracted, with a capacitor cut short
.subckt core vin refp refn vss
C0 vin vss
C3 tap1 vss 13f
.ends core
