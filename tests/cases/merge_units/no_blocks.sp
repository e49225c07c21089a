.subckt slice vin tap tapn cal t0 t1 t2 t3 t4 t5 t6 clk nbias q vdd vss
xcn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slice
