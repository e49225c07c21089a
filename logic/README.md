# Converter logic

The logic calibrates the fifteen comparator slices at start-up and then turns their decisions into a 4-bit code. It is synthesisable SystemVerilog for sky130_fd_sc_hd.

| Module | Content |
|---|---|
| adc_cal | Reset synchroniser, start-up sequencer, one successive-approximation search per channel with majority votes, trim override |
| adc_encode | Thermometer register, three-input majority bubble correction, count of ones, output register |
| adc_logic | Top of the logic, with the falling-edge register that samples q |
| adc_logic_cosim | Wrapper for ngspice d_cosim with the co-simulation bit order |

## Ports of adc_logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 100 MHz clock. q is sampled on the falling edge, every other register uses the rising edge |
| rst_n | in | 1 | Asynchronous reset, active low, released through two flops |
| trim_load | in | 1 | High through reset release: trim is loaded from trim_in and no search runs |
| trim_in | in | 6*CHANNELS | Override codes, channel k on trim_in[6k+5:6k] |
| q | in | CHANNELS | Latch decisions, q[k] from channel k (channel 0 is slice 1, the lowest tap) |
| cal | out | 1 | High while the slice inputs must sit on their taps |
| trim | out | 6*CHANNELS | Trim codes, channel k on trim[6k+5:6k], bit 5 the MSB, reset value 32 |
| cal_done | out | 1 | High from the first cycle whose code comes from vin |
| code | out | 4 | Number of slices above threshold, 0 until cal_done |
| range_flag | out | CHANNELS | The search of channel k ended at 0 or 63 |

Every output is registered. CHANNELS is 15 for the converter and 1 for the slice benches.

## Calibration sequence

Edges are the rising edges of clk counted from the release of rst_n.

| Edge | Event |
|---|---|
| 1, 2 | Synchroniser releases the internal reset |
| 3 | cal rises, or with trim_load high the codes are taken from trim_in |
| 5 | Bit 5 is on trial (the reset code 32 already has it set) |
| 7, 9, 11, 13 | Bits 5, 4, 3 and 2 are decided on one vote each, and the next bit is set on trial |
| 17 | Bit 1 is decided on three votes |
| 23 | Bit 0 is decided on five votes, and cal falls |
| 24 | range_flag is set for a code at 0 or 63 |
| 27 | cal_done rises with the first valid code |

With trim_load high, cal never rises and cal_done rises at edge 7. The whole search takes 27 cycles (0.27 us at 100 MHz), against the specification's 1 us and its 0.5 us stretch row.

A bit on trial is set at one edge and the latch decides at the next, so the preamplifier settles for a full cycle. The decision of the latch that fires at edge n is sampled at the falling edge that follows and counts at edge n + 1. The bit is cleared when the majority of its votes says q = 1, because the threshold then lies below the tap and the code is too high. Bits 1 and 0 take several votes because the residue is then within the comparator noise of zero. After cal falls, two cycles let vin and the preamplifier settle and two more fill the thermometer and output registers, so code[3:0] is held at 0 until the edge at which cal_done rises.

A code that ends at 0 or 63 is kept and flagged, since the offset is then beyond the trim range. Codes loaded through trim_load set no flag.

## Co-simulation

The wrapper presents one input vector and one output vector to d_cosim.

| d_cosim input | Signal |
|---|---|
| 0 | clk |
| 1 | rst_n |
| 2 | trim_load |
| 3 + k | q[k], k < CHANNELS |
| 3 + CHANNELS + i | trim_in[i], i < 6*CHANNELS |

| d_cosim output | Signal |
|---|---|
| 0 | cal |
| 1 | cal_done |
| 2 + j | code[j], j < 4 |
| 6 + i | trim[i], i < 6*CHANNELS |
| 6 + 6*CHANNELS + k | range_flag[k] |

The Icarus interface of ngspice 45 carries at most 32 bits a port, so the Verilog ports of the wrapper are pieces of these vectors (control, q, three thirds of trim_in, status, three thirds of trim, range_flag), declared with ascending ranges in vector order. d_cosim numbers the bits across ports in declaration order, which gives exactly the indices above for both widths.

`make logic` builds build/logic/adc_logic_cosim_1.vvp and build/logic/adc_logic_cosim_15.vvp. A deck loads one with:

```
.model logic1 d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic_cosim_1.vvp"] delay=1e-10
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10
```

The delay of d_cosim and the bridge delays default to 1 ns and must be set. Icarus restarts from time 0 at every analysis, with every input at 0 until the bridges update it.

## Verification

`make logic-check` runs the testbench in logic/tb at both widths. A behavioural model of the comparators drives q, with a random offset for each channel, a trim law that is monotonic but bowed by up to 20 % of its step, and uniform noise of 0.3 mV on every decision. The model needs two cycles after a change of cal before its input sits on the tap or on vin, and it returns random decisions in between. The latch output changes 2.5 ns after the rising edge.

| Check | Condition |
|---|---|
| Search result | Every code within one of the model's prediction |
| Start codes | Every code 32 in reset and until bit 5 is decided |
| Sequence | cal rises at edge 3, stays high 20 cycles, cal_done 4 cycles after cal falls, before edge 50 |
| Conversion | On every cycle with cal_done high, the first included, code equals the bubble-corrected count of the decisions two cycles earlier, and those decisions were taken on vin |
| Held code | code is 0 on every cycle with cal_done low |
| Override | With trim_load through release, cal never rises, trim equals trim_in, no range_flag, cal_done at edge 7 |
| Range flags | Channels with an offset beyond the trim range end at 0 or 63 and are flagged, and no other channel is |
| Reset | Reset in the middle of a search returns every output to its reset value at once, and the next search passes |
| Unknowns | Every output bit is sampled at every falling edge from time 0 and counted when x or z |

The target prints `failures = N` and `unknown_outputs = N`, summed over both widths, and exits non-zero only when a bench cannot be built or gives no count. A copy with tests/faults/search_polarity.patch applied gives 164 failures.

## Implementation

`make flow` runs logic/flow/run.sh, which runs the stock OpenROAD flow for sky130hd in build/flow with CORNERS = slow fast and then times the routed design once per corner with one Liberty view loaded.

| Corner | Liberty view | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss, 1.62 V, -40 C |
| fast | sky130_fd_sc_hd__ff_100C_1v95 | ff, 1.98 V, 125 C |

These are the nearest views the PDK provides. At this supply the cold ss view is slower than the hot one and the hot ff view faster than the cold one. The constraints carry a 5 % derate on every delay, 0.2 ns of setup and 0.05 ns of hold uncertainty, q input delays of 0.2 ns to 3 ns after the rising edge, and a 5 ns bound on rst_n with no hold check. The script prints route_violations (routing DRC errors, antenna violations, slew and capacitance violations), setup_slack_ns and hold_slack_ns (the worst of both corners) and the power of report_power at the default activity, and fails when a report is missing or cannot be read.
