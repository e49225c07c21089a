# emendflash 4-bit windowed flash ADC

The converter digitises the error voltage of a buck converter at 100 MS/s over a window of 0.8 to 1.0 V, so one LSB is 12.5 mV. Fifteen comparator slices compare vin with the taps of a res_high_po ladder between refp and refn. Each slice trims its own offset at reset release with a 7-bit ratio of its preamplifier's diode loads, so the trim scales with the input pair's Id/gm over temperature. The logic turns the fifteen decisions into code[3:0] through a bubble-correcting thermometer decoder. A real-number SystemVerilog model of the converter (model/adc_model.sv) runs the same logic RTL, with its parameters measured at each corner.

Figures in this datasheet name the run that made them and what it simulated. "Extracted" means the drawn slice, ladder, bias reference and clock buffer from their layouts (capacitance only), with the top level's wire loads from the drawn core, as in the sign-off run that the README names. Records made before the ladder was drawn say "with the ladder's schematic". The drawn ladder's own figures are in "Reference ladder". "Schematic" means the netlists of analog/. "Model" means model/adc_model.sv with the parameters of the model bench at that corner. Sign-off figures are from `.ci/run` on a clean clone, whose commit and results the README names.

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

## Transfer function

code[3:0] counts the comparators whose threshold lies below vin. Comparator k (k = 1 to 15) switches at tap k of the ladder plus its residual offset. The ladder has sixteen equal segments of eight res_high_po_5p73 units (62.5 ohm at tt, about 1 kohm in all), so the taps divide the voltage between the refp and refn pins evenly.

The ladder draws 0.18 mA at tt from the references. Behind the 50 ohm sources of the benches the pins sit at 0.8091 V and 0.9909 V at tt, and taps 1 and 15 at 0.8205 V and 0.9795 V (model bench, ladder operating point on the schematic), so the taps span 159.1 mV against the ideal 175 mV, a gain error of -9.1 % about the centre of 0.9 V. The ladder's resistance moves it to -8.3 % at slow (1.11 kohm) and -10.0 % at fast (0.90 kohm). The first and last transitions of the calibrated model at tt are 0.8206 V and 0.9806 V (ramp in 1.25 mV steps), each tap plus its residual offset. A chip that drives refp and refn from a low impedance sees transition k at refn + k (refp - refn) / 16 plus comparator k's residual offset, with no gain error from the sources.

Full scale for SNDR is the 0.8 to 1.0 V window at the sources, so a -0.5 dBFS sine overdrives the sagged window by about 0.4 LSB at each end, and that clipping is counted in the SNDR.

### Reference ladder

The ladder is drawn (layout/ladder.tcl) as a strip of eighteen slice pitches of 26.9 um along the slices' input ends, 483.6 um by 66.0 um. Segment k fills pitch k, with its eight units lying along the strip and stacked across it, and the facing ends of two segments are joined by one metal1 plate. A row of dummy units runs along each long side and a dummy segment stands at each end, every dummy with both ends and its body on vss, and substrate taps run along both long sides. refn, tap1 to tap15 and refp leave the strip on metal3 at the pitch on the slices' side, each 0.445 um west of the axis of the slice below it, where the slice has its own tap pin, so a straight metal3 wire joins them.

The extraction (capacitance only, no wire resistance) gives each tap about 40.5 fF to vss and refp and refn about 31.3 fF, with 0.44 fF between neighbouring joints. The largest tap error is read with stiff references (refp 1.0 V, refn 0.8 V) against the ideal division refn + k (refp - refn) / 16, in LSB of 12.5 mV, on the extracted ladder with 30 seeded draws of the kit's resistor mismatch at each corner (benches/ladder_taps.sp). The limit of 0.05 LSB is the ladder's share of the DNL budget, a tenth of the DNL limit. The figures below are from `signoff run signoff/ladder.toml` on commit 8e823ef, which ended in SIGNOFF PASS with DRC and LVS clean and the planted segment of seven units caught by LVS.

| Corner | Largest tap error, 30 samples | Smallest of the 30 | Total resistance |
|---|---|---|---|
| tt, 27 C | 0.0082 LSB | 0.0017 LSB | 998.9 to 1000.3 ohm |
| slow (ss, res high, -40 C) | 0.0083 LSB | 0.0017 LSB | 1104.9 to 1106.4 ohm |
| fast (ff, res low, 125 C) | 0.0082 LSB | 0.0017 LSB | 902.0 to 903.2 ohm |

The row sees random mismatch alone. Wire resistance is not extracted, and the simulation holds no process gradient. A linear gradient of 1 % across the strip would move the end segments by about 0.005 LSB each. On the extracted ladder the model bench (`signoff sim signoff/adc.toml model --corner tt`) places taps 1 and 15 at 0.8205 V and 0.9795 V behind the 50 ohm sources, as on the schematic, and gives SNDR 24.33 dB.

## Conversion timing

| Parameter | Value |
|---|---|
| Sampling | The latches decide while clk is high, on the vin settled at the rising edge |
| q to logic | Sampled on the falling edge of clk |
| Latency | code[3:0] is valid two cycles after the sampling edge |
| Clock | 100 MHz, 50 % duty cycle |

## Calibration

Calibration starts at the release of rst_n and needs no input. Each slice trims with two banks of diode-connected load units on its preamplifier outputs, one taking the trim pattern and the other its complement. The bits carry 32, 16, 8, 8, 4, 2 and 1 units (bit 6 first), so the pattern's value runs from 0 to 71 with mid-scale at 35.5. Bits 4 and 3 both carry 8 units. After each of the three largest decisions the bits still to come exceed its weight by 7 units, which recovers the random error of that decision's unit exchange.

cal rises at the third clock edge after release and switches every slice's positive input to its own tap. The reset pattern 1000000 already has bit 6 on trial. Each bit is held one cycle for the preamplifier to settle and decided by the slice's latch, on one decision for bits 6 to 2, three for bit 1 and five for bit 0. A bit is cleared when the majority of its decisions is 1. cal falls at edge 25, and cal_done rises at edge 29 (0.285 us at 100 MHz in adc_ramp at every corner). code[3:0] is held at 0 until then. After cal_done a clock gate stops the 181 registers of the search until the next reset or trim_load.

A search that ends at the pattern 0000000 or 1111111 keeps it and sets the slice's range_flag, since its offset is then beyond the trim range. The trim moves a slice's threshold from +41.4 mV at value 0 to -44.2 mV at value 71 at tt, +36.1 to -38.7 mV at slow and +48.9 to -52.2 mV at fast (`make model-params` on the extracted slice, thresholds the latch decides, which carry the latch's systematic offset of about -0.75 mV). The raw offset from the kit's mismatch of the preamplifier is 2.9 to 3.0 mV sigma (the same runs, 32 draws).

trim_load with rst_n low loads trim_in at reset release in place of the search, for example codes read back at one temperature. The agreement bench uses it to load the same codes into the transistors and the model.

### Input switches

Each slice's positive input reaches vin and its own tap through two T-switches of nfet_03v3_nvt 2/0.5 um devices, one from vin, closed in conversion, and one from the tap, closed while cal is high. Each T-switch is two natives in series, and the midpoint of the open one is pulled to VDD by a pfet_01v8 0.84/0.15 um. A native device still conducts at a Vgs of 0 V, so with vin low the native next to the vin pin leaks, but it leaks from VDD, while the native on the far side of the pulled midpoint sees about -0.9 V and is off. With vin anywhere from 0 V to VDD, the taps therefore carry no current into the vin path in either state. The negative input carries the same six devices in their calibration states, so both inputs see the same devices.

The whole top's operating point (benches/adc_op.sp on the schematic, `make review-r32`, record in doc/review/review-r32.txt, vin and the references through 50 ohm) was taken in conversion with vin at 0 V, 0.8 V, 1.0 V and VDD and in calibration with vin at 0 V and VDD, at tt, slow, fast and the crossings slow_lowres, fast_hot_low and fast_highres. In every case every tap stays within 0.09 mV of its value in conversion with vin at 0.9 V, against an aim of 2 mV. The largest shift is in calibration at fast_highres, where the leakage of the off devices at 125 C puts about 1 uA from VDD into the ladder. At tt and slow every tap stays within 0.1 uV.

With vin below the window the vin pin sources the current below from VDD. In conversion with vin in the window, and with vin at VDD in either state, the pin current is under 1 uA.

| Corner | Conversion, vin at 0 V | Calibration, vin at 0 V |
|---|---|---|
| tt (tt, 1.8 V, 27 C) | 0.44 mA | 0.62 mA |
| slow (ss, 1.62 V, -40 C) | 0.18 mA | 0.24 mA |
| fast (ff, 1.98 V, 125 C) | 0.72 mA | 1.08 mA |
| slow_lowres (ss, 1.62 V, -40 C, resistors and capacitors low) | 0.18 mA | 0.24 mA |
| fast_hot_low (ff, 1.62 V, 125 C, resistors and capacitors low) | 0.62 mA | 0.95 mA |
| fast_highres (ff, 1.98 V, 125 C, resistors and capacitors high) | 0.72 mA | 1.08 mA |

The first code after vin steps back into the window from 0 V or from VDD can be wrong. Such steps were seen to give a wrong first code after both at fast and at the crossings fast_hot_low and fast_highres, and after VDD at tt, in runs of the whole converter on the extracted core with the logic co-simulated, each step taking vin to about 5 mV above a tap; in those runs every code from the second cycle after the step was right. No bench of the project repeats those runs. adc_vin_return is one run at tt on the schematic with nominal devices, and it steps from 0 V only. It holds vin at 0 V until 25 ns after cal_done, then steps it at a falling edge to the middle of code 3 and, four cycles later, to the middle of code 12. Every code from the first rising edge after each step is the step's code, taps 1, 8 and 15 stay within 0.001 mV of their in-window values while vin is at 0 V, and at the first rising edge after the step they are within 0.007 mV.

## Power-up

rst_n must be held low for at least 1 us after VDD reaches 90 % of its level, and until refp and refn have settled. The bias reference then has its final current before the search begins. The start-up bench of the reference reads at most 0.11 us on the drawn reference (bias_start at tt, slow and fast in sign-off and at the four crossings in doc/review/review-crossings.txt, with fast and slow VDD ramps), so the rule keeps a margin of nine. The power-up run (adc_vdd_ramp at tt, VDD ramped in 1 us and rst_n released 1 us after VDD reaches 90 %) calibrates and converts the ramp with no code fault.

## Supply current

The macro's VDD feeds the analog blocks and the logic. The analog figures come from adc_ramp on the extracted slice, ladder, bias reference and clock buffer, in the sign-off run named in the README: supply_ma is the average VDD current from cal_done to the end of the ramp, that is in conversion, and cal_supply_ma the average from reset release to cal_done. During calibration vin sits at 0 V, so cal_supply_ma holds the current that the input switches' midpoint pull-ups source from VDD into the vin pin ("Input switches", 0.62 mA at tt). The logic's current is report_power on the routed logic with its parasitics and the switching activity of the power testbench (calibration, then 512 conversions of a 2.93 MHz sine), at each corner's own supply (`make review-r22`, doc/review/review-r22.txt). Glitches are not counted, since the gates have no delay in that simulation; the combinational part is 11 % of the total at tt.

| | tt | slow | fast |
|---|---|---|---|
| Analog in conversion, supply_ma | 1.68 mA | 1.60 mA | 1.78 mA |
| Logic in conversion | 0.30 mA | 0.26 mA | 0.36 mA |
| The IP in conversion | 1.98 mA | 1.86 mA | 2.14 mA |
| Analog during calibration, cal_supply_ma, vin at 0 V | 2.25 mA | 1.83 mA | 2.75 mA |
| Logic during calibration | 1.27 mA | 1.09 mA | 1.45 mA |
| The IP during calibration | 3.52 mA | 2.92 mA | 4.20 mA |

The supply_current row judges the analog current in conversion at tt against the specification's 2.5 mA, and the IP's total of 1.98 mA also stays within it. Calibration lasts 0.285 us after each reset. Before the clock gate the routed logic drew 1.06 mA at tt in conversion (`make review-r22` at an earlier commit), which would have put the IP's total at 2.74 mA.

## Electrical characteristics

Sign-off figures are the worst over the row's corners (tt, slow and fast) from the CI run named in the README, mismatch rows over 16 slice samples or 3 converter samples a corner.

| Parameter | Condition | Value | Limit | Run | Simulated |
|---|---|---|---|---|---|
| Resolution | | 4 bits | | | |
| Conversion rate | | 100 MS/s | | | |
| Window | at the 50 ohm sources | 0.8 to 1.0 V | | | |
| Residual offset after calibration | 16 samples a corner | 1.275 mV | 2.5 mV | slice_cal | extracted |
| Offset change with 27 C codes at -40 C and 125 C | 16 samples | 2.85 mV | 5 mV | slice_hold | extracted |
| Offset span over -40 C to 125 C | 16 samples | 5.35 mV | 2 mV stretch, missed | slice_hold | extracted |
| DNL | 1.25 mV ramp, 3 samples a corner | 0.213 LSB | 0.5 LSB | adc_ramp | extracted |
| Calibration time | 100 MHz | 0.285 us | 1 us (0.5 us stretch) | adc_ramp | extracted |
| Decision time | 1 mV overdrive, ss, 1.62 V, -40 C and 125 C | 2.22 ns | 3 ns | slice_decide | extracted |
| Supply current, analog | 100 MS/s, tt | 1.68 mA | 2.5 mA with the logic | adc_ramp | extracted |
| Bias start-up | 0.1 us and 20 us VDD ramps | 0.099 us | 5 us | bias_start | extracted |
| Input-referred noise | estimate from .noise | 187 to 273 uV rms (220 uV at tt) | | slice_noise | extracted |
| SNDR | -0.5 dBFS, 123 cycles in 4096 samples | 23.94 dB (fast) to 24.66 dB (slow) | 23 dB | model | model |
| Model against transistors | same trim codes, largest of 15 transitions, 0.011 LSB resolution | 0.0111 LSB | 0.25 LSB | agreement | model and extracted |

The model bench gives SNDR 24.33 dB at tt, 24.66 dB at slow and 23.94 dB at fast in sign-off, the same as `make model-params`, within 0.1 dB of the plan's ideal quantiser on the sagged ladder (R10 in doc/design_review.rst).

### DNL and its resolution

DNL is taken from the transitions of a ramp in 1.25 mV steps, one a clock, with each transition at the midpoint of the step at which the code changes. A step is 0.1 LSB, so each transition is known to within 0.05 LSB and each code width, and its DNL, to within 0.1 LSB. The DNL row's 0.5 LSB limit is read with that resolution. The LSB is taken between the measured end transitions, so the gain error of the 50 ohm sources does not enter the DNL. The model's 65,536-sample histogram (below) resolves DNL without the ramp's step. The DNL row is the one that guards the ladder's linearity. A segment with half its units at the bottom of the ladder reaches the sndr row (the planted fault) mainly by narrowing the window, which the -0.5 dBFS sine then overdrives further, while the same slip in the middle of the ladder would move DNL far more than SNDR.

### Input-referred noise

The noise is an estimate from .noise on the slice with its latch in reset and the code held (slice_noise): the output noise of the preamplifier integrated to 10 GHz and referred to the input by the low-frequency gain. It leaves out the latch's own noise during regeneration and any noise folded by the sampling, so it is a lower estimate of the decision noise. The calibration's majority votes on bits 1 and 0 and the half-step unit hold the residual near the noise, and the model takes the same figure as its noise term.

## Trim temperature law

The trim is a ratio of diode load units. Load units of one type at equal source-gate voltage carry nearly equal current, so a code fixes the ratio of the two sides' currents, and that ratio does not move with temperature. The input difference that the pair needs to set it scales with the pair's Id/gm. A share of the raw offset that follows the same law is carried by the 27 C code to every temperature. A share with another law is converted into drift, and what remains is the difference of the two laws.

Each share below was planted alone in a copy of the schematic on nominal devices, at tt. slice_hold calibrated the copy at 27 C and found its threshold at 27 C, -40 C and 125 C with that code held. It then found the threshold again with the reset code 1000000 held, which gives the share's own size at each temperature. Every figure is less the unplanted copy's, whose threshold moves by +0.05 mV at both ends with its own 27 C code. The fraction carried is 1 minus the change over the size at that temperature, that is, the part of the share that the 27 C code still cancels there. A fraction above 1 means that the trim overshoots.

| Share | Planted shift | Size at 27 C | Change at -40 C | Change at 125 C | Fraction carried, -40 C / 125 C | Id/gm ratio to 27 C, -40 C / 125 C |
|---|---|---|---|---|---|---|
| Input pair threshold (xm1) | +15 mV | 15.00 mV | +1.90 mV | -3.00 mV | 0.873 / 1.200 | 0.886 / 1.169 (pair) |
| Load threshold (every diode load on outp) | +15 mV | 10.20 mV | +1.80 mV | -2.40 mV | 0.834 / 1.246 | 0.826 / 1.248 (load) |
| Latch input threshold (xin1) | +15 mV | -10.80 mV | -1.90 mV | +2.30 mV | 0.834 / 1.222 | 0.826 / 1.248 (load) |
| Input pair width (xm1) | +5 % (24 to 25.2 um) | -2.70 mV | -0.05 mV | -0.05 mV | 0.979 / 0.984 | 1 |

The operating point of the unplanted slice on the lowest tap, with the reset code:

| Temperature | Pair drain current | Pair Id/gm | Load Id/gm | Preamplifier gain |
|---|---|---|---|---|
| -40 C | 40.9 uA | 47.6 mV | 58.7 mV | 1.21 |
| 27 C | 37.2 uA | 53.7 mV | 71.0 mV | 1.29 |
| 125 C | 31.0 uA | 62.8 mV | 88.6 mV | 1.36 |

A width shift of the pair needs an input of about (Id/gm) ln(1.05), which is the trim's own law, and it is carried to within the search's 0.05 mV step. A threshold shift of the pair is the same voltage at every temperature, so the 27 C code leaves it scaled by the pair's Id/gm ratio (0.873 and 1.200 measured against 0.886 and 1.169 from the operating point). The pair runs in moderate inversion, where its Id/gm rises about as T^0.5 even though the Vgs/R bias lowers its current (as T^-0.38 from 27 C to -40 C and T^-0.65 from 27 C to 125 C). A current that fell as steeply as the mobility would hold the strong-inversion part of Id/gm, but not its weak-inversion floor nUT, which rises in proportion to T. A pair threshold share therefore leaves 13 % of itself at -40 C and 20 % with the other sign at 125 C, against the 8 % and 11 % that the design review expected in R15.

Threshold shifts of the loads and of the latch reach the input through the preamplifier's gain, gm_pair/gm_load, so their size goes as (Id/gm)_pair/(Id/gm)_load. The latch share, for example, moves from -11.45 mV to -10.80 mV to -10.35 mV as the gain rises from 1.21 to 1.36. The trim follows (Id/gm)_pair, so the part of these shares that it carries is the loads' own Id/gm ratio. The loads are 0.6/0.21 um units at about 0.4 uA each, close to weak inversion, where Id/gm is near nUT and almost proportional to T. Both shares leave about 17 % at -40 C and 22 to 25 % at 125 C.

Under the kit's mismatch the latch share is the largest. The kit gives xin1 and xin2 a threshold sigma of 4.87 mV each (6.89 mV for their difference, 4.96 mV at the input), against 2.23 mV for the difference of the input pair and 1.68 mV at the input for the difference of the two sides' loads (89 units a side in conversion). The kit has no width mismatch, so the one share that the trim carries gets no draw. With the three threshold shares drawn independently, their uncarried parts add up to a drift sigma of 0.96 mV at -40 C and 1.21 mV at 125 C, and 2.18 mV for the span between the two ends. The median of the largest of 16 samples is then 2.46 mV of drift and 4.41 mV of span. Sixteen mismatch samples of the same schematic gave 2.45 mV and 4.25 mV, and the last sign-off run, on the extracted slice, gave 2.85 mV for offset_drift (limit 5 mV) and 5.35 mV for offset_span_stretch (stretch limit 2 mV). The planted shares therefore account for the drift that these rows measure. This trim cannot meet the stretch row, because the latch share alone leaves a span sigma of 1.9 mV. A higher preamplifier gain would shrink the latch and load shares. The trim would carry them only if the loads' Id/gm held still over temperature, which loads near weak inversion cannot do.

All figures above come from the schematic at tt through `make review-trim-split` (record in doc/review/review-trim-split.txt):

| Figures | Run |
|---|---|
| Size, change and fraction carried | `signoff sim signoff/adc.toml slice_hold --corner tt --samples 0 --schematic` in a copy with tests/review/trim_split_bench.patch and one share's patch, and in the unplanted copy with the bench patch alone |
| Operating point | `signoff sim review/review.toml slice_op --corner tt --at temp=-40,27,125` in the unplanted copy |
| Mismatch samples | `signoff sim signoff/adc.toml slice_hold --corner tt --samples 16 --schematic` |
| Split and sum of the uncarried parts | scripts/trim_split.py on the record |

doc/plots/trim_drift.png plots each share's change and fraction carried (scripts/plot_trim_split.py on the same record). The sign-off figures of 2.85 mV and 5.35 mV come from the extracted slice in the sign-off run given in the README. Other corners, the extracted slice with planted shares, other sizes and signs of the shifts, and the shares that were not planted (the latch's regeneration devices, the trim switches and the tail) were not run.

## Model

model/adc_model.sv is the converter as fifteen comparators around the converter's own logic RTL (logic/*.sv), so the model calibrates at start-up exactly as the transistors do. Its ports are the macro's pins without the supplies, with vin, refp and refn as real numbers in volts. Each comparator decides on the rising edge whether its input lies above

    threshold = tap + balance(value, mode) + offset + noise

where the tap follows from refp and refn through the ladder's segment resistances and the reference sources' resistance, balance is the input difference at which the slice switches at its trim value in calibration or in conversion, offset is a seeded draw of the raw offset, and noise a seeded draw at every decision. Its parameters are read from a file (PARAMS), one per corner in model/params, written by the model bench. model/README.md gives the file format and the model's testbenches.

The model bench takes every parameter from block simulations at the corner, in the same run: the segment resistances from the ladder's operating point behind the 50 ohm sources, the balance at every value from DC sweeps of the extracted slice's preamplifier, placed on the line through the thresholds that the slice's latch decides at values 4, 35 and 67 (slice_search's staircases), the noise from slice_noise's .noise, and the raw offset's spread from the preamplifier's balance at mid-scale over 32 seeded draws of the kit's mismatch. The latch moves every threshold by about -0.75 mV and takes about 5 % off the trim against the DC balance, which the line carries into the model (doc/notes/model-latch-offset.md). Before the latch's clock tracks were drawn symmetric the shift was about +4.8 mV. The raw offset's spread leaves out the latch's own mismatch, which is 4.96 mV sigma at the input at tt on the schematic ("Trim temperature law"), so the model draws about half of the raw spread of about 5.8 mV; this is listed in signoff/pending. SNDR and the agreement do not depend on it, since calibration removes the raw offset and the agreement bench loads fixed codes.

The parameters at each corner, from model/params (the model bench's runs that `make model-params` names in each file's header):

<!-- model parameters, generated by model/scripts/model_param_table.py from model/params; do not edit -->

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| Ladder, sum of the 16 segments | ohm | 999.7 | 1105.8 | 902.6 |
| Ladder, bottom and top segments | ohm | 62.48 / 62.48 | 69.11 / 69.11 | 56.41 / 56.41 |
| Tap 1 and tap 15, 0.8 and 1.0 V behind 50 ohm | V | 0.8205 / 0.9795 | 0.8198 / 0.9802 | 0.8212 / 0.9788 |
| Balance at code value 0 and 71, conversion | mV | +41.41 / -44.21 | +36.11 / -38.71 | +48.86 / -52.18 |
| Balance at code value 35, calibration and conversion | mV | -0.165 / -0.744 | -0.231 / -0.735 | -0.167 / -0.847 |
| Smallest and largest step of the balance | mV | 1.151 / 1.317 | 1.003 / 1.146 | 1.352 / 1.553 |
| Input-referred noise (noise_rms) | uV rms | 220.0 | 186.8 | 261.6 |
| Raw offset spread (offset_sigma) | mV | 3.009 | 3.061 | 2.952 |

<!-- end of the generated table -->

### Agreement with the transistors

The agreement bench loads the same fifteen codes into the transistor converter and the model through trim_load, from value 4 on slice 1 to value 67 on slice 15, so that the lower thresholds move up and the upper ones down, by up to 40 mV. The transistor run uses the extracted slice, ladder, bias reference and clock buffer, with no search and no noise, and reads each comparator's own decision, q1 to q15. The model's thresholds come first, and each comparator is read in 0.25 mV steps within 1.25 mV of its model threshold, its window laid end to end with the others in three converter runs at once (slices 1 to 5, 6 to 10, 11 to 15). A comparator dithers over one or two of these fine steps about its crossing, so its transition is the first level of its window plus the count of 0 decisions less half a step. A window whose ends do not read 0 and 1 is read once more within half an LSB of the model's threshold, and a comparator that still does not turn inside it fails the run, since its difference is then beyond twice the limit. The model's thresholds are exact: tap plus balance at the loaded code, with parameters from block simulations in the same run. transition_error_lsb is the largest difference of the fifteen, divided by the ladder's own LSB, (tap15 - tap1) / 14 from its operating point in the same run, and not by the nominal 12.5 mV or by the span of the end transitions, which the loaded codes pull inward to about 6.8 mV an LSB. Its resolution is half the fine step, about 0.011 LSB. Known shifts of 2.4 and 3.7 mV through the bench's own steps read 0.21 and 0.33 LSB within it (tests/test_agreement.py).

| Corner | transition_error_lsb | Resolution | Ladder LSB | Worst comparator | Windows read again |
|---|---|---|---|---|---|
| tt | 0.0110 | 0.0110 | 11.363 mV | 1 | none |
| slow | 0.0109 | 0.0109 | 11.463 mV | 1 | none |
| fast | 0.0111 | 0.0111 | 11.253 mV | 1 | none |

The figures are from the sign-off run named in the README. At every corner each transistor transition lies within half a fine step of the model's threshold, so the figure equals its resolution. A comparator dithers about its crossing in a way that ngspice does not repeat exactly from one run to the next: the coarse-then-fine reading of commit e47da12 gave 0.0108, 0.0196 and 0.0138 LSB on the same circuit. The model agrees with the transistors to within about 0.2 mV at every corner, close to the resolution. Before the latch's thresholds set the balance, the model's transitions lay up to 0.5 LSB below the transistors' (doc/notes/model-latch-offset.md).

### Long records

Records too long for CI run on the model with these parameter files (`make model-histogram model-spectrum model-residual`, records in doc/review).

| Record | tt | slow | fast |
|---|---|---|---|
| Worst DNL, 65,536-sample histogram | -0.094 LSB | +0.079 LSB | +0.099 LSB |
| Worst INL, the same | -0.063 LSB | -0.057 LSB | +0.083 LSB |
| SNDR, 65,536-point spectrum | 24.48 dB | 24.71 dB | 23.90 dB |
| Largest spur (third harmonic) | -30.2 dBc | -31.4 dBc | -28.8 dBc |
| Residual offset, sigma over 15,000 slices | 0.42 mV | 0.37 mV | 0.50 mV |
| Residual offset, 99.9th percentile | 1.57 mV | 1.29 mV | 1.72 mV |
| Residual offset, worst | 2.508 mV | 1.808 mV | 2.509 mV |

The residual offset runs 1,000 model converters a corner, each unit of the trim banks with a seeded current error of 18.3 % sigma, derived from the trim steps measured over 16 mismatch samples (`make review-s2`, model/README.md). One slice in 15,000 at tt and one at fast end 8 and 9 uV above the residual_offset limit of 2.5 mV, beside a trim boundary whose unit exchange carries a large error, so about one converter in a thousand holds such a slice. With the latch's share added to the raw offsets (about 5.8 mV sigma in all, doc/review/model-residual-latch.txt) no slice of 15,000 a corner ends above 2.5 mV, the worst at 2.18, 1.74 and 2.35 mV, so the tail depends on the draws near those boundaries. The sign-off row, 16 transistor samples a corner, is met with 1.275 mV; the tail is listed in signoff/pending. The unit spread and these model runs predate the flat extraction and the latch's redrawn clock tracks, and were not rerun. The search runs with the model's noise term, and the residual is read from the threshold without it. The model's raw offsets leave out the latch's mismatch.

## Macro

The analog core is the macro core (layout/core.tcl), 484.03 um wide and 288.00 um high, with its origin at the south-west corner. The fifteen slices stand at the 26.9 um pitch with their input ends up, slice k centred 26.9 (k + 1) um from the west edge. The ladder strip runs along the north edge, and each tap runs straight down on metal3 into the tap and tapn tracks of its slice. The bias reference and the clock buffer fill the empty pitch under the ladder's west end. The logic is not part of the macro and is placed along the south edge, where cal, the trim lines and the decisions leave the core. The schematic is analog/core.sp, typed out by `scripts/gen_adc.py --core` from the same instance lines as analog/adc.sp.

Every wire of the core is straight and lies on a fixed track, and no router is used. vin, nbias and the buffered clock run along the slices on metal2, each on the track that the slice uses for that net, at 214.28 um, 193.21 um and 18.71 um above the south edge. cal runs on metal4 at 120 um and leaves by a metal3 column at the west end. The trim lines leave the slices on metal4 and the decisions on metal3, straight down to the south edge. The supply grid is made of the slices' own metal3 supply columns and four metal4 straps 2 um wide across the trim arrays (vdd at 95 and 155 um, vss at 85 and 145 um), fed by two metal3 columns 2 um wide at the west end. The vss column also takes the ladder's substrate rails. Metal5 is not used.

| Pin | Order | Side | Layer | Width (um) | Position (um) |
|---|---|---|---|---|---|
| vdd | 1 | south | met3 | 2.0 | 33.0 to 35.0 from the west edge |
| vss | 2 | south | met3 | 2.0 | 36.0 to 38.0 from the west edge |
| vin | 3 | west | met2 | 0.32 | 214.28 from the south edge |
| refp | 4 | north | met4 | 0.4 | 456.855 from the west edge |
| refn | 5 | north | met4 | 0.4 | 26.455 from the west edge |
| clk | 6 | west | met4 | 0.4 | 26.18 from the south edge |
| cal | 7 | south | met3 | 0.34 | 31.5 from the west edge |
| t[7(k - 1) + b], k = 1 to 15, b = 0 to 6 | 8 to 112 | south | met4 | 0.4 | 26.9 (k + 1) + d from the west edge, d = -4.2, -2.8, -0.7, 5.6, 4.2, 2.8 and 1.4 um for b = 0 to 6 |
| qk, k = 1 to 15 | 113 to 127 | south | met3 | 0.34 | 26.9 (k + 1) - 9.8 from the west edge |

The order is the port order of analog/core.sp. vdd and vss come first, because ngspice 45 loses a subcircuit port whose node has the name of a .param (vdd) at position 100 or later on the instance line (design review R37).

`make layout` writes the abstract, build/layout/core.lef, with Magic's `lef write -hide` (layout/lef.tcl). It is a CLASS BLOCK macro of 484.03 by 288.00 um with its origin at 0, 0. Each pin is its drawn metal from the edge inwards, and every other shape lies under one obstruction a layer with the pins cut out, so that no router crosses the slices.

signoff/core.toml checks the macro. It passes Magic's full rules and the kit's KLayout deck with no error, LVS in Netgen against analog/core.sp, and signoff's comparison of the abstract with the layout. Its row on the core alone is simulated from make extract's netlist of the core, in which the slices' identical parallel units are merged and every capacitor is kept (1,611 instances and 15,748 capacitors from Magic's 7,278 devices, the ladder's resistors as drawn). The bench (benches/core_taps.sp) holds refp at 1.0 V, refn at 0.8 V and vin at 0.9 V with the clock, cal and every trim bit low, and reads each tap at the operating point against the ideal division, in LSB of 12.5 mV. In `signoff run signoff/core.toml`, which ended in SIGNOFF PASS:

| Corner | Largest tap error | nbias |
|---|---|---|
| tt, 27 C | 3.8e-6 LSB | 718.2 mV |
| slow (ss, res high, -40 C) | 1.0e-6 LSB | 765.4 mV |
| fast (ff, res low, 125 C) | 0.0047 LSB | 657.6 mV |

The limit is the ladder's own, 0.05 LSB. At fast every tap reads high and tap 8 the most (59 uV), as a leakage current into every tap would give, such as that of the off input switches, whose midpoints are pulled to vdd.

The wire loads of the converter's top level (analog/adc.sp) come from the core's extraction less what the blocks' own extractions already hold on each net: make extract's netlist of the slice, and Magic's extractions of the ladder, the bias reference and the clock buffer. `make wire-loads` writes them into analog/wire_loads.txt, which scripts/gen_adc.py reads. They replace the earlier estimates. One adc_ramp run at tt with them converted the ramp with no code fault, a DNL of 0.1024 LSB (the ramp's resolution), a calibration time of 0.285 us and 1.681 mA in conversion (doc/review/review-core-ramp.txt).

| Net | Core (fF) | Blocks (fF) | Wire (fF) | Estimate before (fF) |
|---|---|---|---|---|
| vin | 70.29 | 10.37 | 59.92 | 37.5 |
| buffered clock | 152.05 | 131.17 | 20.88 | 37.5 |
| nbias | 165.02 | 139.24 | 25.78 | 37.5 |
| taps 1 to 14, each | 46.47 | 44.62 | 1.85 | 3.0 |
| tap 15 | 46.14 | 44.62 | 1.53 | 3.0 |

## Plots

Transfer and DNL of the converter at tt (adc_ramp on the extracted slice, CI run named in the README):

![transfer and DNL](plots/adc_ramp_tt.png)

Spectrum of the model at tt, 65,536 points (`make model-spectrum model-plots`):

![model spectrum](plots/model_spectrum.png)

Residual offset after calibration over 1,000 model converters a corner with the measured unit spread (`make model-residual model-plots`):

![residual offset](plots/model_residual.png)

Offset change of each planted share over temperature with the 27 C code held (`make review-trim-split`, schematic, tt):

![drift shares](plots/trim_drift.png)

Layout of the slice (layout/slice.tcl, `make layout`):

![slice layout](plots/slice_layout.png)

Layout of the analog core (layout/core.tcl, `make layout-png`), with metal4 in grey:

![core layout](plots/core_layout.png)
