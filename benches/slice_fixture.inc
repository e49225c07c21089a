* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* the converter's own reference and clock buffer
* the buffer carries the clock inputs of the fourteen other latches, the reset pfets and clocked tail
* of each, and the column wire, as it does in the converter
xbias vdd 0 nbias bias
xclock clk clk_int vdd 0 clock
xload_tail 0 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_reset vdd clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=56 mult=56 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_clk clk_int 0 37.5f
cwire_nbias nbias 0 37.5f
