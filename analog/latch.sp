* StrongARM latch with a pmos lvt input pair, NAND SR latch and output inverter
* The preamplifier's outputs sit near 0.6 V at ss, 1.62 V and -40 C. An nmos lvt pair there runs
* below threshold (13 uA for 10/0.5 with its source at ground) while a pmos lvt pair sees 1 V of
* source-gate voltage (150 uA), so the latch evaluates from the supply side. The latch decides while
* clk is high; the local clock inverter gives the tail and the reset devices their
* active-low clock and keeps the clock buffer's load per latch to 4.5 um of gate.
.subckt latch inp inn clk q vdd vss

* clock inverter
* 3/1.5 um in all, about half the gate width it drives (the 8 um tail and four 0.5 um reset devices),
* drawn as one half each side of the latch; in the drawn slice clkb couples 0.86 and 0.82 fF into on
* and op and 1.90 and 1.92 fF into dn and dp, and clk 0.13 fF into on and op and 0.03 fF into dn and dp
xckp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xckp2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckn2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* clocked tail
* 8 um keeps the tail within 0.1 V of the supply while the pair draws its 0.3 mA at slow
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* lvt 10/0.5, 5 um2 of gate a side, since the preamplifier's gain of about 1.3 barely divides the
* latch's mismatch
xin1 dn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin2 dp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* regeneration
* lvt pmos 2/0.35 (the shortest lvt pfet): the standard pfet's 1 V threshold at ss and -40 C stalled
* the outputs near 0.65 V for a nanosecond; nmos 1/0.15 pull the losing side down
xp1 on op dn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 op on dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 on op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 op on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground while clk is low
* 0.5 um empties about 10 fF a node many times over within the 5 ns low phase
xr1 on clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 op clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffers
* inverters isolate on and op from the sr latch, whose gate load follows the held state and
* otherwise gives the comparator hysteresis; equal nmos and pmos since their falling edge counts
xbn snb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 snb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp spb op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 spb op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch, holds q through reset: qs = nand(snb, qr), qr = nand(spb, qs)
* op high (inp above inn) pulls spb low, sets qr high and qs low, and q high
* 1 um series nmos: a nand's two series nmos match one 0.5 um inverter nmos
xa1 qs snb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 qs qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3 qs snb na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4 na qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 qr spb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 qr qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 qr spb nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 nb qs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* drives the logic's input and its wire, about 5 fF
xo1 q qs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 q qs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch
