unit_merge: a trim bit of 32 separate load units against one instance with m=32 and mult=32, and one with nf=32

* eight separate units; four copies make 32 units with 32 threshold draws
.subckt eight_units d vdd
xu1 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu2 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu3 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu4 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu5 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu6 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu7 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
xu8 d d vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends eight_units

* supply
vsup vdd 0 {vdd}

* each form diode-connected with 0.9 V across it, near the bias of a trim unit at tt
vsep vdd sep 0.9
xa sep vdd eight_units
xb sep vdd eight_units
xc sep vdd eight_units
xd sep vdd eight_units
vmrg vdd mrg 0.9
xm mrg mrg vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.21 m=32 mult=32 ad=0.174 as=0.174 pd=1.78 ps=1.78
vfin vdd fin 0.9
xf fin fin vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.21 nf=32 ad=5.568 as=5.568 pd=56.96 ps=56.96

.control
op
let separate_ua = -i(vsep) * 1e6
let merged_ua = -i(vmrg) * 1e6
let merged_error_pct = 100 * (merged_ua - separate_ua) / separate_ua
let fingers_ua = -i(vfin) * 1e6
echo "separate_ua = $&separate_ua"
echo "merged_ua = $&merged_ua"
echo "merged_error_pct = $&merged_error_pct"
echo "fingers_ua = $&fingers_ua"

.include $ROOT/benches/cpu_time.inc
.endc
.end
