* slice, extracted
.subckt slice vin tap tapn vss
C0 vin vss 2f
C1 tap vss 1f
C2 tapn vss 0.5f
C3 tap tapn 0.3f
C4 vin inner 0.2f
C5 inner vss 1f
.ends slice
