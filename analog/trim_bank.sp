* Every weight is a count of identical diode-connected units, and each bit's switch is as many unit
* switches wide as the bit has units, so every cell drops the same across its switch.
* Weights 32 16 8 8 4 2 1: b3 and b4 both carry 8, so the bits below each of the first three
* decisions exceed its weight by 7 units and recover the random error of its exchange.
* The port list has no vss, so the switches are pfets and a bit is on while its pin is low.
* The slice drives the bank that takes the code from inverted bits.
.subckt trim_bank out b0 b1 b2 b3 b4 b5 b6 vdd
* a bit of n units is one instance with m=n, which repeats the unit, and mult=n, which the kit divides
* its threshold draw by sqrt(n), as for n separate units, whose first-order sum it is
* units 0.6/0.21, the preamp load unit: twice the area of 0.42/0.15 at the same w/l, which the residual
* offset needs at tt (MSB step sigma 1.10 mV in place of 1.32 mV); 0.84/0.30 and 0.42/0.30 load outp and
* outn so that a decision at slow takes over 4 ns; series stacks of short units carry 0.1 to 0.5 of a
* unit, not a half
* switches 0.84/0.15 per unit drop about 1 mV; long switches degenerate the units but leave a slow tail

* b6, 32 units
xs6 s6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34
xu6 out out s6 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=32 mult=32 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b5, 16 units
xs5 s5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xu5 out out s5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=16 mult=16 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b4, 8 units
xs4 s4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xu4 out out s4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b3, 8 units
xs3 s3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xu3 out out s3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b2, 4 units
xs2 s2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xu2 out out s2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b1, 2 units
xs1 s1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xu1 out out s1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* b0, 1 unit
xs0 s0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xu0 out out s0 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends trim_bank
