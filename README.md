# emendflash: 4-bit windowed flash ADC on SKY130

emendflash is a 4-bit flash ADC for the error voltage of a digitally controlled buck converter. It converts at 100 MS/s over a window of 0.8 to 1.0 V around the 0.9 V set point, so one LSB is 12.5 mV. Fifteen comparator slices compare the input with the taps of a res_high_po ladder. An LSB is smaller than the raw offset of a small fast comparator, so at reset release every slice calibrates its own offset. Its input is switched to its own tap, and a 7-bit search sets the ratio of the two diode-connected loads of its preamplifier. The trim weights are 32, 16, 8, 8, 4, 2 and 1 units, so the bits below each large decision can recover the random error of its unit exchange. The trim therefore acts inside the input pair's device law, and it scales with the pair's Id/gm over temperature.

The analog blocks are transistor-level ngspice netlists on the sky130A kit. The calibration and encoding logic is synthesisable SystemVerilog for sky130_fd_sc_hd, co-simulated with the circuit through ngspice's d_cosim and Icarus Verilog.

```
 VREFP -[50R]- ladder ------ tap15 ... tap1 ------ VREFN -[50R]
                  |             |          |
 VIN -[50R]-------+---> slice15 ... slice1        (T-switch input, preamp, trim banks, latch)
                                |          |  q[15:1]           trim[104:0], cal
 CLK -[50R]-> clock buffer -----+          v                           ^
                               logic: search of 15 trims, thermometer decode, code[3:0]
 bias (Vgs/R reference) -> nbias -> 15 tail mirrors
```

## Results

The tables are signoff's spec/table.md from `.ci/run` on a clean clone of commit 568961c with an empty HOME (3520 s wall on 8 cores, exit 0), with a column added that names what each row simulates. `signoff run` of signoff/slice.toml, signoff/ladder.toml, signoff/core.toml and signoff/adc.toml all end in SIGNOFF PASS, with every planted fault caught: the latch tail at a tenth of its width on decision_time (3.46 and 4.15 ns at slow, -40 C and 125 C), the search's polarity on logic_failures (164), the bottom ladder segment with half its units, in its schematic and its layout, on sndr (21.18 to 21.69 dB), the missing MSB unit of the complement bank on lvs of the drawn slice, and a ladder segment drawn with seven units on lvs of the drawn ladder.

Every transistor bench of signoff/adc.toml simulates the drawn slice, ladder, bias reference and clock buffer from their extracted layouts (capacitance only), and the top level's wire loads on vin, the clock, nbias and the taps come from the extraction of the drawn core less what the blocks' own extractions hold (datasheet, "Macro"). The slice comes from make extract's netlist, Magic's flat extraction of the slice with its identical parallel units merged, its dummies and zero capacitors dropped, and its couplings under 0.1 fF moved to ground on both of their nets, except those of clk, clkb, q, qs and qr into the latch and the preamplifier. Every net keeps its junction area and its capacitance. The converter benches bound the time step at 150 ps with device bypass (doc/review/review-convergence.txt). The stretch rows gate nothing, and offset_span_stretch is missed (datasheet, "Trim temperature law"). powerup_function and decision_time_crossing are the project's own rows here. signoff/slice.toml judges the locked decision row on signoff's own flat extraction of the drawn slice, which checks the merged netlist that the converter benches simulate.

| Row | Simulated | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| whole ADC calibrates from reset and converts a ramp, typical corner (transistors) | extracted slice, ladder, bias and clock | at most 0 | 0 |  | tt | 0 | 0 | met |
| whole ADC calibrates from reset and converts a ramp, every corner (transistors) | extracted slice, ladder, bias and clock | at most 0 | 0 |  | tt | 0 | 0 | met |
| residual offset after calibration at the run's temperature, single slice with the search, under mismatch (transistors) | extracted slice, bias and clock | at most 2.5 | 1.275 | mV | fast sample 12 | 0.075 | 1.275 | met |
| residual offset change with the 27 C codes held at -40 C and 125 C, under mismatch (transistors) | extracted slice, bias and clock | at most 5 | 2.85 | mV | tt sample 11 | 0.1 | 2.85 | met |
| DNL after calibration, whole ADC, 1.25 mV ramp steps at 100 MS/s, under mismatch (transistors) | extracted slice, ladder, bias and clock | at most 0.5 | 0.2126 | LSB | slow sample 3 | 0.1111 | 0.2126 | met |
| calibration done after reset release, 100 MHz clock (transistors) | extracted slice, ladder, bias and clock | at most 1 | 0.285 | us | tt | 0.285 | 0.285 | met |
| decision at 1 mV overdrive after the latch clock edge, slow corner, 1.62 V (extracted slice once drawn) | extracted slice, bias and clock | at most 3 | 2.2195 | ns | slow temp=125 | 1.7173 | 2.2195 | met |
| supply current at 100 MS/s (transistors) | extracted slice, ladder, bias and clock | at most 2.5 | 1.6809 | mA | tt | 1.6809 | 1.6809 | met |
| SNDR, -0.5 dBFS coherent sine near 3 MHz (model) | model, parameters from the extracted slice, ladder, bias and clock | at least 23 | 23.94 | dB | fast | 23.94 | 24.66 | met |
| model transition levels against the transistors at the same trim codes | model, and extracted slice, ladder, bias and clock | at most 0.25 | 0.0111 | LSB | fast | 0.0109 | 0.0111 | met |
| bias current within 5% of its final value after VDD crosses 90% of its level, fast and slow supply ramps (transistors) | extracted bias | at most 5 | 0.09853 | us | slow ramp_us=0.1 | 0.07808 | 0.09853 | met |
| self-checking logic bench around the model (Icarus) | RTL in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset (Icarus) | RTL in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at slow and fast corners with a 5% derate, 100 MHz | routed logic | at least 0 | 0.312 | ns | tt | 0.312 | 0.312 | met |
| worst hold slack at slow and fast corners with a 5% derate | routed logic | at least 0 | 0.121 | ns | tt | 0.121 | 0.121 | met |
| comparator input-referred noise, an estimate from .noise | extracted slice, bias and clock | no limit | 220 | uV | tt | 186.85 | 272.9 | measured (stretch) |
| residual offset drift over -40 C to 125 C with the 27 C codes held (transistors) | extracted slice, bias and clock | at most 2 | 5.35 | mV | tt sample 11 | 0.15 | 5.35 | missed (stretch) |
| calibration done after reset release, 100 MHz clock (transistors) | extracted slice, ladder, bias and clock | at most 0.5 | 0.285 | us | tt | 0.285 | 0.285 | met (stretch) |
| whole ADC after a 1 us VDD ramp with rst_n released 1 us after VDD reaches 90 %, calibrates and converts the ramp (transistors) | extracted slice, ladder, bias and clock | at most 0 | 0 |  | tt | 0 | 0 | met |
| decision at 1 mV overdrive after the latch clock edge, ss, 1.62 V, resistors and capacitors low, lowest and highest taps, extracted slice | extracted slice, bias and clock | at most 3 | 2.0667 | ns | slow_lowres tap_level=0.8125 temp=125 | 1.6842 | 2.0667 | met |

The drawn slice alone (signoff/slice.toml, signoff's own extraction of the slice, bias reference and clock buffer, which also pass DRC in Magic and KLayout and LVS in Netgen):

| Row | Simulated | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| decision at 1 mV overdrive after the latch clock edge, slow corner, 1.62 V, extracted slice | extracted slice, bias and clock | at most 3 | 2.2198 | ns | slow temp=125 | 1.7177 | 2.2198 | met |

The drawn ladder alone (signoff/ladder.toml, signoff's own extraction of the ladder, which also passes DRC in Magic and KLayout and LVS in Netgen), the project's own row with 30 mismatch samples at each of tt, slow and fast:

| Row | Simulated | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| largest tap error against the ideal division between stiff references, extracted ladder, under mismatch | extracted ladder | at most 0.05 | 0.0082813 | LSB | slow sample 21 | 0.0016719 | 0.0082813 | met |

The analog core alone (signoff/core.toml, make extract's merged netlist of the core, which also passes DRC in Magic and KLayout, LVS in Netgen and signoff's check of its LEF), the project's own row at tt, slow and fast:

| Row | Simulated | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| largest tap error against the ideal division between stiff references, extracted core with every slice on its tap, operating point | extracted core | at most 0.05 | 0.0046997 | LSB | fast | 9.8707e-07 | 0.0046997 | met |

The twelve adc_ramp runs and the power-up run of the same CI run, as meas/adc_ramp.py printed them, with the CPU time of each run while eight runs shared the machine. supply_ma is the average from cal_done to the end, cal_supply_ma from reset release to cal_done with vin at 0 V. The power-up run steps its staircase by 5 mV, so its DNL is read at 0.4 LSB resolution and is not a row. The DNL samples differ from run to run by up to a ramp step in a code, because ngspice does not repeat a whole-converter run exactly when the comparators dither about their crossings.

| Run | code_faults | dnl_lsb | cal_time_us | supply_ma | cal_supply_ma | cpu_s |
|---|---|---|---|---|---|---|
| adc_ramp fast | 0 | 0.0000 | 0.2850 | 1.7798 | 2.7491 | 927 |
| adc_ramp fast sample 1 | 0 | 0.1111 | 0.2850 | 1.8034 | 2.7520 | 1141 |
| adc_ramp fast sample 2 | 0 | 0.1111 | 0.2850 | 1.7661 | 2.7310 | 1177 |
| adc_ramp fast sample 3 | 0 | 0.1200 | 0.2850 | 1.7614 | 2.7185 | 1302 |
| adc_ramp slow | 0 | 0.0853 | 0.2850 | 1.5990 | 1.8300 | 1016 |
| adc_ramp slow sample 1 | 0 | 0.1250 | 0.2850 | 1.6240 | 1.8438 | 1067 |
| adc_ramp slow sample 2 | 0 | 0.1181 | 0.2850 | 1.5812 | 1.8151 | 1112 |
| adc_ramp slow sample 3 | 0 | 0.2126 | 0.2850 | 1.5604 | 1.7847 | 1267 |
| adc_ramp tt | 0 | 0.1024 | 0.2850 | 1.6809 | 2.2481 | 1013 |
| adc_ramp tt sample 1 | 0 | 0.1250 | 0.2850 | 1.7042 | 2.2543 | 1046 |
| adc_ramp tt sample 2 | 0 | 0.1181 | 0.2850 | 1.6647 | 2.2314 | 1062 |
| adc_ramp tt sample 3 | 0 | 0.1111 | 0.2850 | 1.6518 | 2.2141 | 1050 |
| adc_vdd_ramp tt | 0 | 0.3548 | 0.2850 | 1.6845 | 2.2502 | 1108 |

The model, agreement and search runs of the same CI run (meas/model_bench.py, meas/agreement.py and meas/slice_search.py; the model's other figures are in the datasheet). No agreement window had to be read again.

| Run | Figure | cpu_s |
|---|---|---|
| model fast | sndr_db 23.940 | 150 |
| model slow | sndr_db 24.660 | 196 |
| model tt | sndr_db 24.332 | 169 |
| agreement fast | transition_error_lsb 0.0111 (resolution 0.0111, LSB 11.253 mV, slice 1) | 1279 |
| agreement slow | transition_error_lsb 0.0109 (resolution 0.0109, LSB 11.463 mV, slice 1) | 1420 |
| agreement tt | transition_error_lsb 0.0110 (resolution 0.0110, LSB 11.363 mV, slice 1) | 1360 |
| slice_cal, 48 runs | | 30 to 74 each, 1906 in all |
| slice_hold, 16 runs | | 85 to 98 each, 1467 in all |

In conversion the logic draws 0.30 mA at tt, 0.26 mA at slow and 0.36 mA at fast, from report_power on the routed logic with the switching activity of the logic bench's conversion (`make review-r22`, doc/review/review-r22.txt). With the 1.68 mA of analog supply current at tt the IP draws 1.98 mA in conversion, against the specification's 2.5 mA, and 3.52 mA during the 0.285 us of calibration (datasheet, "Supply current").

The CI run took 3520 s, above the 45 minute bound of the cost work. The CI run of commit e84605c, before the ladder and the core were drawn, took 2399 s. The two ran the same number of whole-converter runs with 2 to 3.5 % more iterations each on the drawn ladder and the core's wire loads, but the adc_ramp runs took 927 to 1302 s of CPU each against 571 to 879 s, and the machine itself was slower: the lone-slice run of `make review-convergence` (slice_stair at tt, nothing else on the machine) took 78.1 s of CPU right after this CI run against 61.4 s at the time of the earlier one. Its three longest runs were agreement at slow (1420 s of CPU, in three converter runs at once), agreement at tt (1360 s) and adc_ramp fast sample 3 (1302 s). signoff starts the runs in the order of the rows, the locked rows first, so the slice searches run before the DNL samples, and the power-up run, whose row is the project's own, started 37 minutes in and ended last, 56 minutes in; the fault runs took the last 169 s. A second CI run of the same commit, started when the first ended, exited 0 in 3408 s with every configuration in SIGNOFF PASS, its adc_ramp runs at 949 to 1172 s of CPU, and the lone-slice run took 79.8 s after it. A CI run of commit f4295bb, which changed the datasheet alone, exited 0 in 5670 s with every configuration in SIGNOFF PASS, 1530 s short of CI's 7200 s stop, its adc_ramp runs at 1644 to 2123 s of CPU each; the lone-slice run was not repeated after it. The CI time is listed in signoff/pending.

## Blocks

| Block | File | Content |
|---|---|---|
| ladder | analog/ladder.sp | 16 segments of 62.5 ohm, each eight res_high_po_5p73 units in parallel, drawn as a strip at the slice pitch |
| bias | analog/bias.sp | Vgs/R reference on nfet_01v8_lvt and pfet_01v8_lvt with a start-up branch, 20 uA into the nbias diode |
| clock | analog/clock.sp | Four inverter stages driving the fifteen latch clocks |
| preamp | analog/preamp.sp | nfet_01v8_lvt pair 24/0.5 um, tail of eight nfet_01v8 4/1 units, fixed loads of 53 pfet units of 0.6/0.21 um, each group of units one instance with m and mult |
| trim_bank | analog/trim_bank.sp | Counts of the load unit, 32, 16, 8, 8, 4, 2 and 1, each behind its own switch |
| latch | analog/latch.sp | StrongARM evaluated from the supply, pfet_01v8_lvt inputs 10/0.5 um, local clock inverter, NAND SR latch and output inverter |
| slice | analog/slice.sp | nfet_03v3_nvt T-switches from vin and from the tap, the midpoint of the open one pulled to VDD, preamp, code and complement banks, half-step unit, latch |
| core | analog/core.sp | Ladder, bias, clock buffer and fifteen slices without the logic, as drawn in layout/core.tcl, typed out by scripts/gen_adc.py --core |
| adc | analog/adc.sp | Top, typed out by scripts/gen_adc.py |
| logic | logic/*.sv | Reset synchroniser, fifteen searches, encoder and output register, clock gate of the search registers (logic/README.md) |
| model | model/adc_model.sv | Real-number model of the converter around the same logic RTL, with its parameters per corner in model/params and its testbenches, scripts and make targets in model (model/README.md) |
| layout | layout/*.tcl | Magic scripts that draw the slice, the bias reference, the clock buffer and the ladder from the kit's device generators (doc/plots/slice_layout.png), assemble them into the analog core (doc/plots/core_layout.png), extract the slice and the core, and write the core's LEF |

## Layout

Every analog block is drawn in Magic by a script under layout/ from the kit's device generators, and `make layout` writes the GDS files into build/layout. No GDS is committed. The slices stand side by side at a pitch of 26.9 um, set in layout/floorplan.tcl. The drawn slice is 25.62 um wide, and two device wells reach its edges, so slices closer than 26.89 um break nwell.2a. `make review-pitch` checks three abutted slices at each pitch tried in Magic's full rules and the kit's KLayout deck (doc/notes/slice-pitch-wells.md). The ladder is a strip of eighteen such pitches (483.6 by 66.0 um) that runs along the slices' input ends, with a dummy segment at each end and a dummy unit row on each long side, and every tap leaves it on metal3 straight above the tap pin of its slice (datasheet, "Reference ladder"). The analog core (layout/core.tcl) places the fifteen slices at that pitch under the ladder, with the bias reference and the clock buffer in the empty pitch at the ladder's west end, and joins them with straight wires on fixed tracks and no router (datasheet, "Macro"). It has its own configuration, signoff/core.toml: DRC in Magic and KLayout, LVS in Netgen against analog/core.sp, and a row on the core alone simulated from make extract's merged netlist of the core.

## Pins and calibration

The pins, the conversion timing, the calibration sequence and the power-up rule are given in the datasheet, doc/datasheet.md.

## Using it

The project needs signoff, the project's sign-off tool, with ngspice 45 (with d_cosim and its Icarus bridge), Icarus Verilog, Yosys, OpenROAD and its flow scripts in $FLOW_HOME, and the sky130A kit in $PDK_ROOT. Magic and Netgen draw and check the layout. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off, on signoff/slice.toml (the drawn slice, bias reference and clock buffer), on signoff/ladder.toml (the drawn ladder), on signoff/core.toml (the analog core) and on signoff/adc.toml (the converter).

| Command | What it does |
|---|---|
| `make` | Types out analog/adc.sp, builds the logic images, draws the layout and extracts the slice, as `make all` does |
| `make sim` | Builds the logic and simulates the whole ADC at the typical corner: it calibrates from reset with vin at 0 V, converts a 1.25 mV ramp and prints the transitions, the DNL of each code, code faults, calibration time and supply current |
| `make layout` | Draws the slice, the bias reference, the clock buffer, the ladder and the core into build/layout, and writes the core's abstract, build/layout/core.lef |
| `make extract` | Extracts the drawn slice flat with Magic, merges its parallel units and prunes it into build/layout/slice_own.spice, and extracts the core and merges its parallel units into build/layout/core_own.spice with every capacitor kept |
| `make wire-loads` | Writes analog/wire_loads.txt, the top level's wire loads from the core's extraction less the blocks' own, which scripts/gen_adc.py reads into analog/adc.sp |
| `make layout-png` | Draws doc/plots/slice_layout.png and doc/plots/core_layout.png from the built layouts |
| `make couplings` | Prints the couplings of clk and clkb into the two sides of the latch (on and op, dn and dp) from make extract's netlist |
| `make test` | Builds everything, runs the unit tests, prints signoff/pending and runs `signoff run` on signoff/slice.toml, signoff/ladder.toml, signoff/core.toml and signoff/adc.toml side by side, printing the converter's log last |
| `make review` | The runs behind the design review findings, with results in doc/review |
| `make review-pitch` | Magic's full DRC and the kit's KLayout DRC of three abutted slices at each pitch tried (doc/review/review-pitch.txt); it fails unless the pitch in layout/floorplan.tcl is clean |
| `make flow` | The logic through the stock OpenROAD flow at the slow and fast corners |
| `make review-r22` | The routed logic's power at tt, slow and fast with the switching activity of a calibration and a conversion |
| `make review-convergence` | The converter benches' integration setting and the reference at fixed codes at tt, slow and fast, and the lone slice of the converter (doc/review/review-convergence.txt); `make review-convergence-start` takes the codes from adc_ramp's calibration at each corner |
| `make review-r25 review-r26 review-prune` | The slice's per-net junction totals against signoff's flat extraction, the latch clocks' couplings with the threshold at trim value 36, and the pruned netlist's counts |
| `make review-r32` | The whole top's operating point over vin in conversion and in calibration at tt, slow, fast and three crossings, with every tap, and the vin return run at tt |
| `make review-r37` | The subcircuit port test decks in plain ngspice, in its default mode and with ngbehavior=hsa (doc/notes/top-port-limit.md) |
| `make review-ladder-gradient` | The schematic ladder with its units lengthened by 1 % and 5 % from end to end along the strip, at tt, slow and fast, its worst DNL and INL (doc/review/review-ladder-gradient.txt) |
| `make model-params` | The model bench at tt, slow and fast, its parameter files in model/params and their table in the datasheet |
| `make model-histogram model-spectrum model-residual` | Records too long for CI, on the model: a 65,536-sample code histogram, a 65,536-point spectrum, and the residual offset over 1,000 converters a corner (doc/review) |

CI runs `.ci/run`, which installs pytest and calls `make test`. `make test` gives signoff one job per core, or one per 1.5 GB of memory where that is fewer, since a whole-converter run on the drawn slice needs at most 1.09 GB (doc/notes/adc-ramp-memory.md).

## Verification

| Bench | Kind | Figures |
|---|---|---|
| adc_ramp | deck, whole ADC and 15-channel logic, post script meas/adc_ramp.py | code_faults, dnl_lsb, cal_time_us, supply_ma (from cal_done), cal_supply_ma (reset release to cal_done), cpu_s; the fifteen trim patterns held, the transitions and ngspice's run statistics |
| slice_cal | command, meas/slice_search.py cal | residual_offset_mv: calibrate on the lowest tap with vin at 0 V and 0.35 mV rms noise on the decisions, then a coarse (+-10 mV, 0.5 mV) and a fine (+-1 mV, 0.05 mV) threshold search with the code loaded |
| slice_hold | command, meas/slice_search.py hold | offset_drift_mv, offset_span_mv: calibrate at 27 C, then the threshold at 27 C, -40 C and 125 C with the 27 C code loaded |
| slice_decide | deck, slice with the bias block and the clock buffer | decision_ns at 1 mV overdrive, lowest tap unless tap_level is given |
| slice_noise | deck, slice with the bias block | input_noise_uv, an estimate from .noise |
| slice_trim | deck (review) | threshold at every trim value from 0 to 71 |
| slice_msb_step | deck (review) | the trim steps across the first three decisions of the search and one small step, under mismatch |
| adc_op | deck (review) | every tap and the vin pin current of the whole top in conversion with vin at 0 V, 0.8 V, 1.0 V and VDD and in calibration with vin at 0 V and VDD, each case against the 2 mV aim for the taps |
| adc_vin_return | deck (review), post script meas/adc_vin_return.py | code_faults from the first edge after vin steps from 0 V, where it stays after calibration, to the middle of code 3 and then of code 12; vin_low_ua, tap_sag_mv, tap_return_mv, cpu_s |
| vin_step | deck (review) | a full-window vin step, settled error at the next rising edge |
| trim_settle | deck (review) | the largest trim exchange, settled error before the next decision |
| adc_vdd_ramp | deck (sign-off row powerup_function, and review), post script meas/adc_ramp.py | adc_ramp figures after a 1 us VDD ramp with rst_n held low 1 us after VDD reaches 90 %, on a staircase of forty 5 mV steps (the row counts code faults) |
| unit_merge | deck (review) | current of 32 separate load units, of one instance with m=32 and mult=32, and of one device with nf=32 |
| bias_start | deck, post script meas/startup.py | startup_us |
| model | command, meas/model_bench.py with the ladder, slice, bias and clock | the model's parameters from block simulations at the corner (ladder taps behind 50 ohm, the preamplifier's DC balance at every trim value, the thresholds the latch decides at three values, slice_noise's .noise, 32 seeded draws of the kit's mismatch), then the model in Icarus: end transitions of a ramp and sndr_db of a -0.5 dBFS sine of 123 cycles in 4096 samples |
| agreement | command, meas/agreement.py | transition_error_lsb: the transistor converter and the model, both loaded with the same fifteen trim codes from value 4 to value 67 through trim_load; the transistors' transitions located in 0.25 mV steps within 1.25 mV of each of the model's exact thresholds (a window whose ends do not read 0 and 1 read again within half an LSB, and a transition beyond that fails the run), by three converter runs at once, against those thresholds, divided by the ladder's own LSB (tap15 - tap1) / 14 from the same run; transition_resolution_lsb is half the fine step in LSB |
| converge | command (review/converter.toml), meas/convergence.py | the converter at the codes of its own calibration under one integration setting a run, every transition located in 0.25 mV steps across a 2.5 mV window, with DNL, code faults, supply and ngspice's run statistics |
| slice_stair | deck (review/converter.toml) | one slice of the converter on the lowest tap, 41 decisions in 0.25 mV steps about its threshold under the converter benches' former setting, their present one, a 100 ps bound and the reference |
| logic | command, Icarus | failures, unknown_outputs |
| flow | command, OpenROAD, reports read by meas/flow_report.py | route_violations, setup_slack_ns, hold_slack_ns |

The co-simulated logic can run only one analysis a process in ngspice 45, so every step of a slice search is its own ngspice run (doc/notes/bench-cosim-one-analysis.md). The converter benches bound the time step at 150 ps with device bypass and the search bench at 100 ps, from the convergence records in doc/review (doc/notes/converter-integration-setting.md).

What is not built yet, and every row not yet met, is listed in signoff/pending, which CI prints. Design failures met so far and their fixes are in doc/notes, and the review findings in doc/design_review.rst.
