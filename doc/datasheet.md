# emendflash 4-bit windowed flash ADC, datasheet

The converter digitises the error voltage of a buck converter at 100 MS/s over a window of 0.8 to 1.0 V, so one LSB is 12.5 mV. Fifteen comparator slices compare vin with the taps of a res_high_po ladder between refp and refn. Each slice trims its own offset at reset release with a 7-bit ratio of its preamplifier's diode loads, so the trim scales with the input pair's Id/gm over temperature. The logic turns the fifteen decisions into code[3:0] through a bubble-correcting thermometer decoder.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | Input, 0.8 to 1.0 V window |
| refp, refn | in | Window ends, 1.0 V and 0.8 V |
| clk | in | 100 MHz clock; the latches decide while it is high |
| rst_n | in | Asynchronous reset of the logic, active low |
| trim_load, trim_in[104:0] | in | Trim patterns to load at reset release in place of a search, slice k+1 on trim_in[7k+6:7k] |
| code[3:0] | out | Output code, two cycles after the sampling edge |
| cal_done | out | High from the first code that comes from vin |
| range_flag[14:0] | out | A slice's search ended at the pattern 0000000 or 1111111 |
| vdd, vss | supply | 1.8 V +-10 % |

## Calibration

Calibration starts at the release of rst_n and needs no input. Each slice trims with two banks of diode-connected load units on its preamplifier outputs, one taking the trim pattern and the other its complement. The bits carry 32, 16, 8, 8, 4, 2 and 1 units (bit 6 first), so the pattern's value runs from 0 to 71 with mid-scale at 35.5. Bits 4 and 3 both carry 8 units. After each of the three largest decisions the bits still to come exceed its weight by 7 units, which recovers the random error of that decision's unit exchange.

cal rises at the third clock edge after release and switches every slice's positive input to its own tap. The reset pattern 1000000 already has bit 6 on trial. Each bit is held one cycle for the preamplifier to settle and decided by the slice's latch, on one decision for bits 6 to 2, three for bit 1 and five for bit 0. A bit is cleared when the majority of its decisions is 1. cal falls at edge 25, and cal_done rises at edge 29 (0.29 us at 100 MHz). code[3:0] is held at 0 until then.

A search that ends at the pattern 0000000 or 1111111 keeps it and sets the slice's range_flag, since its offset is then beyond the trim range.

While cal is high the midpoint of each slice's vin T-switch is pulled to VDD, so the taps carry no current into the vin path and sit at their conversion voltages. vin may sit anywhere from 0 V to VDD meanwhile. With vin below the window the vin-side native devices conduct from VDD into the vin pin, and the pin then sources the current below (benches/adc_op.sp on the schematic, `make review-r16`, vin at 0 V through 50 ohm). With vin at VDD, and in conversion, the pin current is under 1 uA.

| Corner | vin pin current in calibration, vin at 0 V |
|---|---|
| tt | 0.62 mA |
| slow (ss, 1.62 V, -40 C) | 0.24 mA |
| fast (ff, 1.98 V, 125 C) | 1.08 mA |

## Conversion timing

| Parameter | Value |
|---|---|
| Sampling | The latches decide while clk is high, on the vin settled at the rising edge |
| q to logic | Sampled on the falling edge of clk |
| Latency | code[3:0] is valid two cycles after the sampling edge |
| Clock | 100 MHz, 50 % duty cycle |

## Power-up

rst_n must be held low for at least 1 us after VDD reaches 90 % of its level, and until refp and refn have settled. The bias reference then has its final current before the search begins. The start-up bench of the reference reads at most 0.11 us on the drawn reference (bias_start at tt, slow and fast in sign-off and at the four crossings in doc/review/review-crossings.txt, with fast and slow VDD ramps), so the rule keeps a margin of nine. The power-up run (adc_vdd_ramp at tt, VDD ramped in 1 us and rst_n released 1 us after VDD reaches 90 %) calibrates and converts the ramp with no code fault. Its figures are in the README's results table.

## Electrical characteristics

The figures of the last sign-off run, with the run that made them, are in the results table of the README. The slice, the bias reference and the clock buffer are simulated from their extracted layouts (capacitance only) and the reference ladder from its schematic, since it is not drawn yet. The vin pin currents above are from the schematic (review-r16).
