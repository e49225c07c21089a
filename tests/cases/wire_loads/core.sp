* two slices on a two-tap ladder
.subckt core vin refp refn vss
xladder refp refn tap1 tap2 vss ladder
xs1 vin tap1 tap1 vss slice
xs2 vin tap2 tap2 vss slice
.ends core

.subckt slice vin tap tapn vss
.ends slice

.subckt ladder refp refn tap1 tap2 vss
.ends ladder
