# emendflash 4-bit windowed flash ADC, datasheet

The converter digitises the error voltage of a buck converter at 100 MS/s over a window of 0.8 to 1.0 V, so one LSB is 12.5 mV. Fifteen comparator slices compare vin with the taps of a res_high_po ladder between refp and refn. Each slice trims its own offset at reset release with a 6-bit ratio of its preamplifier's diode loads, so the trim scales with the input pair's Id/gm over temperature. The logic turns the fifteen decisions into code[3:0] through a bubble-correcting thermometer decoder.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | Input, 0.8 to 1.0 V window |
| refp, refn | in | Window ends, 1.0 V and 0.8 V |
| clk | in | 100 MHz clock; the latches decide while it is high |
| rst_n | in | Asynchronous reset of the logic, active low |
| trim_load, trim_in[89:0] | in | Codes to load at reset release in place of a search |
| code[3:0] | out | Output code, two cycles after the sampling edge |
| cal_done | out | High from the first code that comes from vin |
| range_flag[14:0] | out | A slice's search ended at code 0 or 63 |
| vdd, vss | supply | 1.8 V +-10 % |

## Calibration

Calibration starts at the release of rst_n and needs no input. vin may sit anywhere from 0 V up to the window meanwhile, because the vin path is a T-switch whose midpoint is held on the tap while cal is high. The benches calibrate with vin at 0 V, where the off switch leaks most. cal rises at the third clock edge after release. Each of the six bits from the MSB is set on trial, held one cycle for the preamplifier to settle and decided by the slice's latch, on one decision for bits 5 to 2, three for bit 1 and five for bit 0. cal falls at edge 23, and cal_done rises at edge 27 (0.27 us at 100 MHz). code[3:0] is held at 0 until then.

A search that ends at code 0 or 63 keeps that code and sets the slice's range_flag, since its offset is then beyond the trim range.

## Conversion timing

| Parameter | Value |
|---|---|
| Sampling | The latches decide while clk is high, on the vin settled at the rising edge |
| q to logic | Sampled on the falling edge of clk |
| Latency | code[3:0] is valid two cycles after the sampling edge |
| Clock | 100 MHz, 50 % duty cycle |

## Power-up

rst_n must be held low for at least 5 us after VDD reaches 90 % of its level, and until refp and refn have settled. The bias reference then has its final current before the search begins. The start-up bench of the reference reads at most 0.1 us on the schematic (bias_start at tt, slow and fast, fast and slow VDD ramps), and the rule keeps the specification's 5 us start-up limit as its margin. The power-up run (adc_vdd_ramp at tt, schematic: VDD ramped in 1 us, rst_n released 5 us after VDD reaches 90 %) calibrates and converts the ramp with no code fault; its figures are in the README's results table.


## Electrical characteristics

The figures of the last sign-off run, with the run that made them, are in the results table of the README. Every transistor figure there is from the schematic.
