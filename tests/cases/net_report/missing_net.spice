* clock couplings, both latch pairs leaning opposite ways
.subckt slice clk q vdd vss
X0 xlatch_on xlatch_op vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xlatch_op xlatch_on vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 clk xlatch_on 0.1322f
C1 xlatch_op clk 0.1836f
C2 xlatch_clkb xlatch_on 0.6278f
C3 xlatch_clkb xlatch_op 0.5f
C4 xlatch_op xlatch_clkb 0.454f
C5 xlatch_clkb xlatch_dn 1.2f
C6 xlatch_clkb xlatch_dq 1.0f
C7 clk xlatch_dn 0.02f
C8 xlatch_dq clk 0.05f
C9 xlatch_on vss 2f
.ends
