* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* the converter's own reference and clock buffer
* the buffer carries the clock inputs of the fourteen other latches, the gates of each latch's clock
* inverter, and the column wire, as it does in the converter
xbias vdd 0 nbias bias
xclock clk clk_int vdd 0 clock
xload_n 0 clk_int 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 mult=14 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload_p vdd clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=14 mult=14 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_clk clk_int 0 37.5f
cwire_nbias nbias 0 37.5f
