Design review findings
======================

The plan of the converter was reviewed before design by readers who had only the specification and the plan, and again later by reading the plan against the specification. Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it. The runs are make targets (``make review-r1`` and so on) whose printed figures are kept in ``doc/review/``. A figure is from the schematic with estimated wire loads unless its row names the extracted slice or the model.

Severity is *blocking* where a row of the specification fails without the fix, *margin* where a row passes with less margin than budgeted, and *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - pfet_01v8 loads at L = 0.5 um need about 1.5 V of Vsg at ss, 1.62 V, -40 C, which leaves the lvt pair in triode on every tap.
     - blocking
     - Loads and trim units from one pfet_01v8 unit at short L (0.15 um at first, now 0.6/0.21 um, doc/notes/slice-trim-unit-mismatch.md), gain about 1.25. The pair was widened to 24/0.5 um because 8/0.5 left the tail at 0.11 V on the lowest tap at slow.
     - ``review-r1`` (slice_op). With the 0.6/0.21 um units, lowest tap at slow: tail Vds - Vdsat 44 mV (the aim is 50 mV, still open), pair at least 385 mV, loads at least 500 mV; on both taps at slow the pair keeps at least 231 mV. Gain 1.29 at tt and 1.25 to 1.39 at slow.
   * - R2
     - A transmission gate of 1.8 V devices is nearly off across the window at ss, 1.62 V, -40 C.
     - blocking
     - nfet_03v3_nvt 2/0.5 um pass devices, with the negative input behind matched devices.
     - ``review-r2`` (switch_res). The vin path, two devices in series, measures at most 2.7, 2.7, 3.1, 4.8 and 1.5 kOhm at tt, slow, fast, slow_hot and fast_cold. The settling run of a 12.5 mV vin step has not been made.
   * - R3, R12
     - A 6-bit binary trim at a gain of 3 needs units beyond the model's length bins and picofarads on the preamplifier outputs.
     - blocking
     - Every weight is a count of one load unit (0.42/0.15 um at first, now 0.6/0.21 um), each bit behind a switch of 0.84/0.15 um per unit.
     - ``review-r3`` (slice_trim, nominal devices). With the 0.6/0.21 um unit the trim is monotonic at every corner. The range is -49.1 to +47.1 mV at tt, -39.5 to +38.2 mV at slow and -53.6 to +50.5 mV at fast, with steps of 1.45 to 1.63, 1.15 to 1.33 and 1.58 to 1.80 mV, above the 1.2 mV aim at tt and fast (listed). The planted 7.95-step offset is in ``review-r13``. The settling of a 32-code step has not been run.
   * - R4
     - The Vgs/R reference with pfet_01v8 needs about 1.9 V at ss, -40 C.
     - blocking
     - nfet_01v8_lvt and pfet_01v8_lvt in the reference.
     - ``review-r4`` (bias_op, bias_start). Smallest Vds - Vdsat 185 mV at slow and 171 mV at fast, 0.23 V of supply headroom at slow, nbias 20.0, 20.0 and 18.6 uA at tt, slow and fast.
   * - R5
     - q moves 0.2 to 0.3 ns after the rising edge at ff, 1.98 V, 125 C, so sampling on that edge races the clock tree.
     - margin
     - The logic samples q on the falling edge of CLK. The flow constrains q from 0.2 ns to 3 ns after the rising edge.
     - ``review-r5`` (clk_to_q). 0.19 to 0.26 ns at fast with 50 mV overdrive, 1.00 to 2.30 ns at slow with 1 mV (0.99 to 1.14 ns with the 0.42/0.15 um load unit).
   * - R6
     - Measured from the 90 % crossing, the start-up time on a 20 us ramp is negative.
     - blocking
     - startup_us is the last entry into the band after the crossing, 0 when inside from the crossing on, and a start from full supply with the loop held at zero current is added.
     - ``review-r6``, the tests of meas/startup.py (already in band, overshoot and settle, never starting, late crossing, missing and garbled input).
   * - R7
     - Codes taken on the taps during the last search cycles are marked valid after cal falls.
     - blocking
     - cal_done rises four cycles after cal falls, and code is held at 0 until then.
     - ``review-r7`` (logic bench): code checked against the model on every cycle with cal_done high, the first included. adc_ramp counts code faults from cal_done.
   * - R8
     - A hold bench with a +-4 mV window voids a passing slice whose offset moves by more.
     - blocking
     - Coarse +-10 mV and fine +-1 mV threshold search.
     - ``review-r8``, slice_hold at tt with a 6 mV shift planted in the 125 C analyses only. The bench reads -0.225 mV at 27 C and 5.675 mV at 125 C, an offset_drift of 5.9 mV, so the row would fail as it should. Without the plant the same slice reads 0.25 mV (slice_hold in ``review-r11``).
   * - R9
     - d_cosim restarts the logic at every analysis, so a search could overwrite the codes held from 27 C.
     - blocking
     - Codes loaded through trim_load, with no search. In ngspice 45 a co-simulated design cannot run a second analysis at all, so every step is its own ngspice run, and the bench checks the held code in each.
     - ``review-r7`` (the trim_load case of the logic bench) and slice_hold, which prints the codes of all three temperatures.
   * - R10, R14
     - The -0.5 dBFS sine overdrives the sagged window, which leaves about 1 dB of SNDR margin.
     - margin
     - Budget from 24.0 dB with full scale at the sources, the window stated at the pins in the datasheet.
     - The model bench (``signoff sim signoff/adc.toml model`` at tt, slow and fast, parameters from the extracted slice and the ladder's schematic): 24.49, 24.70 and 23.94 dB, against the plan's ideal quantiser on the sagged ladder (24.4, 24.7 and 24.0 dB); the residuals after the model's own calibration cost under 0.1 dB. The sign-off figures are in the README.
   * - R11
     - Sixteen whole-converter transients may put CI at 40 to 60 minutes.
     - margin
     - Staircase threshold search, ramp limited to the span of the transitions, few saved vectors.
     - ``review-r11`` with each group of units one instance (m and mult) and the 0.6/0.21 um unit: one adc_ramp run at tt takes 548 s of CPU with other review runs sharing the machine, and one slice_hold run 53.6 s over its six ngspice runs. Before the units were merged an adc_ramp run took 1681 s of analysis, 6.5 minutes of reading and 4.9 GB, and the whole CI took 7336 s (doc/notes/adc-ramp-memory.md). In the CI run of commit 7a079e7 on a clean clone the twelve adc_ramp runs took 455 to 785 s of CPU each, eight jobs at a time, and the whole CI 1603 s (27 minutes) on 8 cores, with the power-up review run sharing the machine for most of it, against the 30 minute aim. The power-up run has run in CI since, as the row powerup_function: in the CI run of commit 386c7d3 it took 1409 s of CPU, started about 13 minutes in, after the adc_ramp runs, and set the whole CI at 2257 s (38 minutes). With the drawn slice, the model and the agreement runs, the CI run of 4ca1e0d took 6914 s (115 minutes): twelve adc_ramp runs of 1394 to 2094 s of CPU, three agreement runs of 965 to 1107 s, three model runs of 426 to 489 s and the power-up run of 1282 s (its staircase now in 2.5 mV steps, doc/notes/ci-time-powerup-tail.md), with a review run of 16 slice_hold samples sharing the machine for part of it. The 30 minute aim is missed by far; the two hour bound holds with little margin.
   * - R13
     - A sign-only search leaves up to a full step.
     - margin
     - A half-step unit on outp. As first built it was always on and moved every threshold alike, so the search absorbed it. It is now off while cal is high and on in conversion.
     - slice_cal at tt, 16 samples, with the 0.42/0.15 um unit of that time: residual 0.03 to 1.03 mV after the change, against -0.48 to +2.23 mV (signed) before it. ``review-r13`` with the 0.6/0.21 um unit: slice_cal at fast, 16 samples, 0.025 to 1.225 mV, and at tt with 12.1 mV (7.95 steps of 1.525 mV) planted in series with the positive input, code 23 in place of the unplanted 31 (slice_hold in ``review-r11``) and 0.425 mV left.
   * - R15
     - The drift the trim does not carry is about 11 %, not 8 %.
     - minor
     - The split is reported in the datasheet ("Trim temperature law") from slice_hold runs with one planted shift at a time on nominal devices; the stretch row stays printed as missed.
     - ``review-trim-split`` (schematic, tt): with the 27 C code held, a pair threshold share keeps 87 % of itself cancelled at -40 C and 120 % at 125 C, so 13 % and 20 % of it turn into drift, because the pair's Id/gm moves -11 % and +17 % in moderate inversion under the Vgs/R current. Load and latch threshold shares, referred through the preamplifier's gain of 1.21 to 1.36, leave 17 % and 22 to 25 %; a 5 % pair width share is carried whole. With the kit's sigmas the uncarried parts add to a drift sigma of 0.96 and 1.21 mV and a span sigma of 2.18 mV (latch share 1.9 mV), a median largest-of-16 of 2.46 mV drift and 4.41 mV span, against 2.45 and 4.25 mV over 16 schematic samples and 2.8 and 5.15 mV in sign-off on the extracted slice. offset_drift (5 mV) holds; the 2 mV stretch cannot be met by this trim.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - With vin at 0 V during calibration, an off native vin switch conducts from the tap into the positive input.
     - blocking
     - The vin path is a T-switch, two native devices in series with their midpoint tied to the tap while cal is high. The leakage then flows through the midpoint device, not through the positive input. slice_cal and adc_ramp calibrate with vin at 0 V.
     - slice_op at fast: 0.16 uV between vin at 0 V and vin on the tap. The leakage into vin, 10 to 60 uA a slice, loads the ladder during calibration; adc_ramp measures its effect.
   * - S2
     - Going from code 31 to 32 exchanges the whole switched width in both banks, so that step carries about 2.5 mV of random error, and an offset inside the gap stays untrimmed.
     - blocking for a few percent of slices
     - Not built. A seventh, redundant bit of weight 8 would let the lower bits overlap the MSB.
     - ``review-s2`` (slice_msb_step, tt, 16 samples): with the 0.42/0.15 um unit the step from code 31 to 32 ran from -0.78 to +3.53 mV (sigma 1.32 mV) against 1.08 to 1.93 mV for the step below it, with two samples not monotonic, so the case holds. Once each trim bit was one instance with its own draws, slice_cal missed residual_offset at tt in the sign-off run (3.025 mV at code 39, 2.525 mV at code 31). The unit is now 0.6/0.21 um (doc/notes/slice-trim-unit-mismatch.md); the 31 to 32 step then runs from 0.125 to 3.975 mV (sigma 1.10 mV) against 1.075 to 1.775 mV, and slice_cal meets the row at every corner. The redundant bit is not built, and the case stays listed in signoff/pending.
   * - S3
     - Calibration can finish before the bias current settles after power-up.
     - margin
     - rst_n must stay low for at least 5 us after VDD reaches 90 % of its level. The datasheet states this, and a whole-converter run checks it.
     - ``review-s3`` (adc_vdd_ramp, tt) ramps VDD in 1 us and releases rst_n 5 us after it reaches 90 %. With the merged units it ran (1884 s of CPU): 0 code faults, DNL 0.1024 LSB, calibration 0.265 us after release, 1.519 mA, the same as adc_ramp at tt. Two earlier runs gave no figure (stopped by the out-of-memory killer once, and once by hand to free memory). The run is now the project's row powerup_function in signoff/adc.toml. bias_start reads at most 0.1 us at every corner.
   * - S4
     - The start-up figure passes a reference that never starts, since the band is centred on the final value.
     - blocking
     - The band is centred on the conducting current from a separate operating point, which must exceed 10 uA. The time is the last entry into the band, and a run that ends outside it fails.
     - The tests of meas/startup.py include a reference at leakage. With the start-up device removed the bench reads 1000 us at tt and slow. At fast the reference starts on leakage alone.

Review after the first build
----------------------------

The build that met every transistor row on the schematic was read against the specification once more. The findings below were worked through with the project's own runs. Figures are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R16
     - With vin at 0 V during calibration, the vin-side native of every T-switch conducts from the tap through the midpoint into vin. The middle taps sag by 24 mV at slow and 108 mV at fast, so each slice is trimmed up to 8.7 LSB below the common mode at which it converts.
     - blocking
     - The midpoint is pulled to VDD by a pfet_01v8 0.84/0.15 um gated by calb while cal is high, in place of the native device to the tap (doc/notes/calibration-ladder-load.md). The leak now comes from the supply, and the vin pin sources it.
     - ``review-r16`` (adc_op, the whole top's operating point): at tt, slow, fast and the four crossings every tap stays within 0.07 uV of its conversion value, with vin at 0 V and at VDD. The vin pin sources 0.62, 0.24 and 1.08 mA at tt, slow and fast with vin at 0 V, and under 1 uA with vin at VDD or in conversion (datasheet). A full-window vin step at a falling edge (vin_step, slow, highest tap) is within 0.23 mV at the next rising edge.
   * - R17
     - slice_decide, slice_noise, slice_op and clk_to_q fed nbias from a behavioural current, which ignored the resistor corner.
     - serious
     - Every slice bench now includes benches/slice_fixture.inc, which feeds nbias from the bias block and the latch clock through the clock buffer, loaded with the clock inputs of the other fourteen latches. The crossing of slow transistors with low resistors and capacitors is the project's row decision_time_crossing in signoff/slice.toml, on the lowest and highest taps.
     - ``review-r17`` and ``review-crossings``: on the schematic with the first nmos-input latch, decision 2.04 ns at slow, -40 C (0.58 ns at 125 C), 2.54 and 2.68 ns at ss with low resistors on the lowest and highest taps, against 3 ns. The drawn first-cut latch took 4.23 ns, so the latch was redesigned with a pmos lvt input pair and redrawn (doc/notes/slice-latch-drawn-speed.md). decision_time is judged on the drawn slice, bias reference and clock buffer in signoff/adc.toml and signoff/slice.toml, and decision_time_crossing in signoff/slice.toml, with their figures in the README.
   * - R18
     - The 7-bit trim does not fit the 6-bit logic and the co-simulation ports.
     - high
     - Seven bits a bank with weights 32, 16, 8, 8, 4, 2, 1, a 7-bit search from the reset pattern 1000000, range flags at 0000000 and 1111111, and co-simulation ports of CHANNELS bits, one a bit position (logic/README.md, doc/notes/slice-trim-redundant-bit.md).
     - ``review-r7`` (logic-check): 0 failures at both widths, including the wrapper bench that walks a one and a zero through every trim bit; 164 failures with the planted polarity fault. ``review-s2``: the steps across the first three decisions at tt over 16 samples run from -1.675 to 3.975 mV (bit 6), -0.525 to 4.175 mV (bit 5) and -0.075 to 3.075 mV (bit 4), all within the 7 units of redundancy below them. slice_cal over 16 samples: at most 0.825, 0.875 and 1.025 mV at tt, slow and fast. ``review-cal128`` (slice_cal at tt, 128 other samples): at most 1.325 mV, signed residual sigma 0.53 mV.
   * - R19
     - A ladder segment with half its units fails sndr only near the ladder ends.
     - medium
     - The planted fault halves the bottom segment (tests/faults/ladder_segment.patch), a [[fault]] against sndr in signoff/adc.toml.
     - The model bench on a copy with the patch applied (``signoff sim signoff/adc.toml model``): 21.78 dB at slow and 21.12 dB at fast, against 24.70 and 23.94 dB without it, so sndr fails at both; the bottom segment reads twice the resistance of the others and tap 1 moves up by about 10 mV. CI runs the fault at every corner (README).
   * - R20
     - A flat extraction of the drawn slice brings back one model copy per drawn device.
     - serious
     - scripts/merge_units.py merges each group of identical parallel units of Magic's extraction into one instance with m and mult (``make extract``, tests in tests/test_merge_units.py).
     - The merged slice has 92 instances against 465 in Magic's flat extraction, and keeps all of its capacitors (1419 fF, 99.6 % of the 1424 fF in signoff's own extraction); signoff's lvs and pex pass on it. Every bench of signoff/adc.toml simulates it (the ladder stays a schematic). One adc_ramp run at tt on it (``signoff sim signoff/adc.toml adc_ramp --corner tt``, with the machine oversubscribed about twice) took 1792 s of CPU and at most 1.09 GB of memory, against 789 s and 0.94 GB on the schematic slice. The CI times are in the README.
   * - R21
     - The CI time budget was low.
     - low
     - slice_trim left the sign-off configuration, the power-up wait is 1 us (ten times the measured start-up), the long runs start first, and the CPU-time lines of every deck are one included file.
     - The wall time of the last CI run is given in the README.
   * - R22
     - The logic's power was taken at the flow's default activity.
     - margin
     - report_power on the routed logic with its parasitics and the activity of the power testbench (calibration, then 512 conversions), and a clock gate (sky130_fd_sc_hd__dlclkp_1) that stops the 181 search registers after cal_done.
     - ``review-r22``: in conversion 0.30, 0.26 and 0.36 mA at tt, slow and fast (0.54, 0.41 and 0.69 mW), 1.06 mA at tt before the gate; with the analog 1.68 mA at tt the sum is 1.98 mA against 2.5 mA. During the 0.285 us of calibration the logic draws 1.27 mA at tt. The flow still meets setup and hold with the gate (README).
   * - R32
     - In conversion the single native from each tap to inp has its gate at 0 V, and with vin near 0 V it conducts. With vin at 0 V after calibration the vin pin draws 0.30 mA out of the ladder at tt and the middle tap sags by 47 mV, so the reference pins carry the disturbance.
     - medium
     - The tap side is a T-switch like the vin side, with two natives in series gated by cal and their midpoint (tmid) pulled to VDD by a pfet_01v8 0.84/0.15 um while cal is low. The negative input carries the same devices in their calibration states, and both are drawn in the slice's input switch rows (doc/notes/calibration-ladder-load.md).
     - ``review-r32`` (adc_op over vin at tt, slow, fast and the crossings slow_lowres, fast_hot_low and fast_highres, and adc_vin_return at tt): every tap within 0.09 mV of its in-window value in conversion with vin at 0 V, 0.8 V, 1.0 V and VDD and in calibration with vin at 0 V and VDD, every case within the 2 mV aim. With vin at 0 V in conversion the vin pin sources 0.44, 0.18 and 0.72 mA from VDD at tt, slow and fast (datasheet). After calibration, vin held at 0 V and then stepped to the middle of code 3 and of code 12 gives the step's code from the first edge after each step, with no code fault, before and after the fix; the taps sagged by up to 47.0 mV while vin was at 0 V before it and stay within 0.001 mV after it.
