# Converter logic

The logic calibrates the fifteen comparator slices at start-up and then turns their decisions into a 4-bit code. It is synthesisable SystemVerilog for sky130_fd_sc_hd.

| Module | Content |
|---|---|
| adc_cal | Reset synchroniser, start-up sequencer, one search of the 7-bit trim per channel with majority votes, trim override, clock gate of the sequencer and the searches |
| adc_clock_gate | Integrated clock gate, the library cell sky130_fd_sc_hd__dlclkp_1 in synthesis and a model of it in simulation |
| adc_encode | Thermometer register, three-input majority bubble correction, count of ones, output register |
| adc_logic | Top of the logic, with the falling-edge register that samples q |
| adc_logic_cosim | Wrapper for ngspice d_cosim with the co-simulation bit order |

## Ports of adc_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock. q is sampled on the falling edge, every other register uses the rising edge |
| rst_n | in | 1 | Asynchronous reset, active low, released through two flops |
| trim_load | in | 1 | High through reset release: trim is loaded from trim_in and no search runs |
| trim_in | in | 7*CHANNELS | Override patterns, channel k on trim_in[7k+6:7k] |
| q | in | CHANNELS | Latch decisions, q[k] from channel k (channel 0 is slice 1, the lowest tap) |
| cal | out | 1 | High while the slice inputs must sit on their taps |
| trim | out | 7*CHANNELS | Trim patterns, channel k on trim[7k+6:7k], reset pattern 1000000 |
| cal_done | out | 1 | High from the first cycle whose code comes from vin |
| code | out | 4 | Number of slices above threshold, 0 until cal_done |
| range_flag | out | CHANNELS | The search of channel k ended at 0000000 or 1111111 |

Every output is registered. CHANNELS is 15 for the converter and 1 for the slice benches.

Each slice's trim banks weigh the seven bits in load units as follows. Bits 4 and 3 carry the same weight, so the trim is carried as a bit pattern everywhere and its weighted value (0 to 71) is used only in messages.

| Bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| Units | 32 | 16 | 8 | 8 | 4 | 2 | 1 |

## Calibration sequence

Edges are the rising edges of clk counted from the release of rst_n.

| Edge | Event |
|---|---|
| 1, 2 | Synchroniser releases the internal reset |
| 3 | cal rises, or with trim_load high the patterns are taken from trim_in |
| 5 | Bit 6 is on trial (the reset pattern 1000000 already has it set) |
| 7, 9, 11, 13, 15 | Bits 6, 5, 4, 3 and 2 are decided on one vote each, and the next bit is set on trial |
| 19 | Bit 1 is decided on three votes |
| 25 | Bit 0 is decided on five votes, and cal falls |
| 26 | range_flag is set for a pattern 0000000 or 1111111 |
| 29 | cal_done rises with the first valid code |

With trim_load high, cal never rises and cal_done rises at edge 7. The whole search takes 29 cycles (0.29 us at 100 MHz), against the specification's 1 us and its 0.5 us stretch row.

A bit on trial is set at one edge and the latch decides at the next, so the preamplifier settles for a full cycle. The decision of the latch that fires at edge n is sampled at the falling edge that follows and counts at edge n + 1. The bit is cleared when the majority of its votes says q = 1, because the threshold then lies below the tap and the trim is too high. Bits 1 and 0 take several votes because the residue is then within the comparator noise of zero. After cal falls, two cycles let vin and the preamplifier settle and two more fill the thermometer and output registers, so code[3:0] is held at 0 until the edge at which cal_done rises.

The search tests the bits in order from bit 6 to bit 0, as a binary search would. Because the bits below each of bits 6, 5 and 4 outweigh it by 7 units, a wrong decision on one of these bits, from noise or from a random error of the exchanged weights, is taken back by the bits that follow.

A search that ends at 0000000 or 1111111 is kept and flagged, since the offset is then beyond the trim range. A pattern of weighted value 63 is not flagged, and patterns loaded through trim_load set no flag.

## Clock gating

The sequencer and the fifteen searches (181 registers after synthesis) hold still once cal_done is high, so their clock search_clk is stopped there. It comes from a clock gate in adc_cal whose enable is low exactly while cal_done is high and trim_load is low. The last edge that passes is edge 29, at which cal_done rises, and from edge 30 on the trim, state and range_flag registers keep their values without a clock. A reset clears cal_done and opens the gate again, and trim_load keeps it open for as long as it is high. The reset synchroniser, the falling-edge register of q, the thermometer register and the output register stay on clk.

adc_clock_gate instantiates the library's latch-based gate sky130_fd_sc_hd__dlclkp_1 when SYNTHESIS is defined, which Yosys does. The enable passes a latch that is transparent while clk is low and is ANDed with clk behind it, so the gated clock cannot glitch when the enable changes. The library cell is used rather than a latch and an AND gate inferred from the RTL, because one cell cannot be split by synthesis or placement, and its Liberty view carries the setup and hold checks of the enable. Icarus has no cell models loaded, so outside synthesis the module holds a behavioural latch and AND gate of the same function.

## Co-simulation

The wrapper presents one input vector and one output vector to d_cosim.

| d_cosim input | Signal |
|---|---|
| 0 | clk |
| 1 | rst_n |
| 2 | trim_load |
| 3 + k | q[k], k < CHANNELS |
| 3 + CHANNELS + i | trim_in[i], i < 7*CHANNELS |

| d_cosim output | Signal |
|---|---|
| 0 | cal |
| 1 | cal_done |
| 2 + j | code[j], j < 4 |
| 6 + i | trim[i], i < 7*CHANNELS |
| 6 + 7*CHANNELS + k | range_flag[k] |

The Icarus interface of ngspice 45 carries at most 32 bits a port, so the Verilog ports of the wrapper are contiguous pieces of these vectors, declared in vector order with ascending ranges. trim_in and trim are each cut into seven pieces of CHANNELS bits, so no port is wider than 15 bits at either width. d_cosim numbers the bits across ports in declaration order and from the left end of each port, which gives exactly the indices above.

| Port | Width | Bits |
|---|---|---|
| control | 3 | clk, rst_n, trim_load |
| q | CHANNELS | q[0] to q[CHANNELS-1] |
| trim_in_0 to trim_in_6 | CHANNELS each | trim_in_p holds trim_in[p*CHANNELS] to trim_in[p*CHANNELS+CHANNELS-1] |
| status | 6 | cal, cal_done, code[0] to code[3] |
| trim_0 to trim_6 | CHANNELS each | trim_p holds trim[p*CHANNELS] to trim[p*CHANNELS+CHANNELS-1] |
| range_flag | CHANNELS | range_flag[0] to range_flag[CHANNELS-1] |

`make logic` builds build/logic/adc_logic_cosim_1.vvp and build/logic/adc_logic_cosim_15.vvp. A deck loads one with:

```
.model logic1 d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic_cosim_1.vvp"] delay=1e-10
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10
```

The delay of d_cosim and the bridge delays default to 1 ns and must be set. Icarus restarts from time 0 at every analysis, with every input at 0 until the bridges update it.

## Verification

`make logic-check` runs the two testbenches in logic/tb at both widths.

In logic/tb/adc_logic_tb.sv a behavioural model of the comparators drives q. Every channel has a random offset within 28 mV and a random step of 0.85 to 1.25 mV a unit, and some channels sit 60 mV off, beyond the trim range. Every unit of every bit also carries a fixed random weight error of 0.085 steps rms, so an exchange of n units against n - 1 has a sigma of about 0.12 sqrt(n) steps. For the exchange from 31 to 32 of the former 6-bit trim this gives 0.67 steps, against the 1.10 mV rms at a 1.5 mV step (0.73 steps) measured on the transistors. The threshold shift of a pattern follows the weighted value with these errors, bowed so that its slope varies by up to 20 % over the range. Every decision has uniform noise of 0.3 mV. The model needs two cycles after a change of cal before its input sits on the tap or on vin, and it returns random decisions in between. The latch output changes 2.5 ns after the rising edge.

The search result is judged by its residual r, the value at which the model's shift cancels the offset (held to the trim range) less the value of the final pattern, both with the channel's own weights and in steps. A search that decides every bit correctly to within the noise ends with -n <= r <= g + n. Here n is the 0.3 mV noise divided by the flattest slope of the law (0.8 of the step), and g is the largest excess of a bit's weight over the sum of the bits below it, bit 0 included, which is about one step. Over 100 seeds at 15 channels the residuals lay between -0.33 and 1.64 steps, against lower limits of -0.44 to -0.30 and upper limits of 1.29 to 2.55 steps.

| Check | Condition |
|---|---|
| Search result | Every residual within its limits |
| Start patterns | Every trim 1000000 in reset and until bit 6 is decided |
| Sequence | cal rises at edge 3, stays high 22 cycles, cal_done 4 cycles after cal falls, before edge 50 |
| Conversion | On every cycle with cal_done high, the first included, code equals the bubble-corrected count of the decisions two cycles earlier, and those decisions were taken on vin |
| Held code | code is 0 on every cycle with cal_done low |
| Override | With trim_load through release, cal never rises, trim equals trim_in, no range_flag, cal_done at edge 7 |
| Range flags | Channels with an offset beyond the trim range end at 0000000 or 1111111, and a channel is flagged exactly when its pattern is one of these two |
| Reset | Reset in the middle of a search returns every output to its reset value at once, and the next search passes |
| Unknowns | Every output bit is sampled at every falling edge from time 0 and counted when x or z |

logic/tb/adc_logic_cosim_tb.sv connects the wrapper by port position to flat din and dout vectors, as d_cosim numbers them. With trim_load high through every release, it walks a one and then a zero through every bit of trim_in and checks trim_in and trim inside adc_logic and every trim bit of dout. It then raises 0 to CHANNELS of the q bits as a thermometer and checks the code bits of dout.

The target prints `failures = N`, the failures of both testbenches, and `unknown_outputs = N`, both summed over both widths. It exits non-zero only when a bench cannot be built or gives no count. A copy with tests/faults/search_polarity.patch applied gives 164 failures.

## Implementation

`make flow` runs logic/flow/run.sh, which runs the stock OpenROAD flow for sky130hd in build/flow with CORNERS = slow fast and then times the routed design once per corner with one Liberty view loaded.

| Corner | Liberty view | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss, 1.62 V, -40 C |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff, 1.98 V, 125 C |

These are the nearest views the PDK provides. At this supply the cold ss view is slower than the hot one and the hot ff view faster than the cold one. Clock tree synthesis builds a tree of its own below the clock gate for the registers on search_clk and balances its latency against the registers on clk with delay buffers in the clk branch. The constraints carry a 5 % derate on every delay, 0.2 ns of setup and 0.05 ns of hold uncertainty, q input delays of 0.2 ns to 3 ns after the rising edge, and a 5 ns bound on rst_n with no hold check. The script prints route_violations (routing DRC errors, antenna violations, slew and capacitance violations), setup_slack_ns and hold_slack_ns (the worst of both corners) and the power of report_power at the default activity, and fails when a report is missing or cannot be read.

## Power

`make power` reports the power of the routed design that `make flow` leaves in build/flow, with the switching activity of a calibration and of conversions. logic/flow/power.sh writes the netlist of the routed database with logic/flow/netlist.tcl and simulates it in Icarus with the functional cell models of sky130_fd_sc_hd and the testbench logic/tb/adc_logic_power_tb.sv. The flow's own 6_final.v leaves out the antenna diodes that routing may insert, and the pin of such a diode would then get no activity from the dump, so netlist.tcl leaves out only the cells without signal pins. logic/flow/power.tcl then loads the routed database and its SPEF at one corner, reads one value change dump onto every pin with `read_vcd -scope adc_logic_power_tb/dut` and runs report_power. meas/power_report.py prints the internal, switching, leakage and total power, the split into sequential, combinational and clock power, and the supply current of every corner and window, the current being the total power over the VPWR voltage of the Liberty view. It then lists the conversion and calibration figures of each corner and the highest current of the three corners in each (logic_current_convert_ma, logic_current_cal_ma). `make review-r22` reruns the flow first and records the printout in doc/review/review-r22.txt.

| Corner | Liberty view | VPWR |
|---|---|---|
| tt | sky130_fd_sc_hd__tt_025C_1v80 | 1.80 V |
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | 1.60 V |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | 1.95 V |

Slow and fast are the views that the flow times the design with.

The testbench drives q from the comparator model of the logic bench with nominal trim weights (an offset within 28 mV, a step of 0.85 to 1.25 mV a unit and 0.3 mV of noise on every channel). It releases rst_n, lets the fifteen searches run and then converts 512 samples of a coherent sine of 15 periods (2.93 MHz) at -0.5 dBFS of the 0.8 to 1.0 V window. The flops of the routed netlist switch 1 ns after their clock edge (UNIT_DELAY), so that the zero-delay clock tree cannot race the data. The bench is run once per window, and each run writes only its own window to the dump. Each window opens and closes 2 ns after a rising edge, where no cell output moves, and edges are counted from the release of rst_n.

| Window | Start | End | Cycles |
|---|---|---|---|
| cal | edge 0, with rst_n rising 1 ns after the window opens | edge 29, where cal_done rises | 29 |
| convert | edge 29 | edge 541 | 512 |
| whole | edge 0 | edge 541 | 541 |

The bench checks every code as the logic bench does, that cal_done rises at edge 29 and that every code from 0 to 15 appears, and it counts unknown outputs. The run fails unless all of these counts are zero, every pin of the design is annotated from the dump (report_activity_annotation), the activity of every port equals that of the cell pins on its net, the power groups add up to the total, and OpenROAD gives no warning. The last includes the warning of read_vcd when the clock period of the dump differs from the SDC clock by more than 10 %.

read_vcd of OpenROAD 26Q2 takes a vector value of one character as the value of every bit, which is right for x and z but not for 1. Icarus writes a vector of value 1 as b1, so power.sh rewrites it as b01. Without the rewrite the ports q and code read a wrong activity, and the port check fails.

The figures below come from `make review-r22` at tt, slow and fast, recorded in doc/review/review-r22.txt. They are the routed logic with its SPEF, given the activity of the conversion (convert window) and of the calibration (cal window) that the testbench simulates with the logic bench's comparator model, and each is taken at its corner's own VPWR.

| Corner | VPWR (V) | Conversion (mW) | Conversion (mA) | Calibration (mW) | Calibration (mA) |
|---|---|---|---|---|---|
| tt | 1.80 | 0.543 | 0.301 | 2.282 | 1.268 |
| slow | 1.60 | 0.414 | 0.259 | 1.737 | 1.085 |
| fast | 1.95 | 0.695 | 0.356 | 2.822 | 1.447 |

In conversion the clock of the sequencer and the searches is stopped, and only the clock tree of clk, the clock gate's own input and the 36 registers on clk switch with the clock. The clock group is then 0.322 mW of the 0.543 mW at tt. Before the clock gate was added, `make review-r22` at commit b5a65f0 gave 1.91 mW (1.06 mA) at tt in conversion. Calibration lasts 29 cycles after every reset.

The combinational cells switch without delay in the simulation, so the dump holds no glitches and their power is not counted. The combinational group is 0.059 mW of the total at tt in conversion, so glitches that doubled it would add 11 %.

Leakage is below 0.01 uW at tt and slow and 22 uW at fast.
