# Converter model

The model (model/adc_model.sv) drives fifteen comparators with the converter's own logic RTL. Each comparator decides on the rising clock edge whether its input lies above

    threshold = tap + balance(value, mode) + offset + noise

The tap comes from refp and refn through source_ohms at each end and the sixteen segment resistances. The balance is the input difference at which the slice switches with its trim pattern, whose weighted value (bits 32, 16, 8, 8, 4, 2, 1) runs from 0 to 71. The model bench (meas/model_bench.py) takes its shape from the preamplifier's DC balance at every value and places it on the line through the thresholds that the slice's own latch decides at values 4, 35 and 67, which adds the latch's systematic offset and its slightly smaller trim (doc/notes/model-latch-offset.md). The mode is calibration while cal is high and conversion otherwise. The offset is the slice's seeded draw of sigma offset_sigma, or its OFFSET_k where OFFSET_GIVEN selects it. The noise is a seeded normal draw of sigma noise_rms at every decision. A higher value puts more units on outp, so the balance falls as the value rises.

With the parameter PARAMS empty the Verilog parameters hold and the balance follows the log law of the diode loads,

    balance(value, mode) = -ID_GM ln((53 + value + half) / (124 - value))

with half = 1 in conversion (the half-step unit on outp) and 0 in calibration. A parameter file written from this law makes the model decide exactly as the law does. adc_model_tb checks this on every clock edge against two converters that read model/tb/law.txt and model/tb/law_planted.txt, which model/scripts/model_params_default.py writes.

## File format

The file is plain text with one entry a line. A `#` starts a comment anywhere on a line, blank lines are allowed, and the entries may come in any order. Numbers are decimal with an optional sign, fraction and exponent.

| Key | Fields | Unit | Rule |
|---|---|---|---|
| corner | name | | once |
| source_ohms | resistance | ohm | once, at least 0 |
| segment_ohms | k, resistance | ohm | once for every k from 0 to 15, above 0; segment 0 runs from refn to tap 1 and segment 15 from tap 15 to refp |
| noise_rms | voltage | V, input-referred | once, at least 0 |
| offset_sigma | voltage | V | once, at least 0 (spread of the raw offset draws) |
| unit_sigma | fraction | | optional, at most once, at least 0 (relative current spread of one trim unit; absent means 0) |
| balance | value, calibration, conversion | V | once for every value from 0 to 71 |

A missing, repeated, unknown or unparsable entry stops the simulation with a `$fatal` that names the file and the line. A table whose balance does not fall from value 0 to value 71 in either mode is refused as well, because the trim's sign is then reversed and no search can converge.

## Unit errors

With unit_sigma above 0, each of the 71 units of the code bank on outp, the 71 of the complement bank on outn and the half-step unit gets a seeded relative current error of that sigma. The units that a pattern switches in on a side carry the sum E of their errors, so that side draws the current of W + E units instead of W, where W counts its fixed load, switched bank units and, on outp in conversion, the half-step unit. The balance of the table then moves by

    -(Id/gm) ln((1 + E_outp / W_outp) / (1 + E_outn / W_outn))

Id/gm is taken from the span of the calibration column, over which the log law gives 2 (Id/gm) ln(124/53). The mismatch of the fixed loads belongs to the raw offset.

## Settings at run time

A bench may change three variables of adc_model at any time. The file is read again when `params` changes, and every slice draws its offset and unit errors again at its first decision after `params` or `seed` changes, so a bench may set them at time 0 in any order.

| Variable | Type | Default | Meaning |
|---|---|---|---|
| params | string | PARAMS | parameter file, empty for the Verilog parameters and the log law |
| seed | int | SEED | seed of every draw; slice k draws from stream 15 seed + k |
| noise_on | bit | 1 | 0 removes the noise term |

## Benches

`python3 model/run.py --bench BENCH [--build FOLDER] [+name=value ...]` builds a bench with the model and the logic RTL and passes the plusargs to vvp. Every bench prints its figures as `name = value` lines and ends with `failures = 0`. Anything that goes wrong ends in a `$fatal`, and run.py then exits with 2. A relative path in a plusarg is taken from the directory in which vvp runs.

| Bench | Plusargs (default) | Figures |
|---|---|---|
| adc_model_tb.sv | none (SEED by `--seed`) | the self-checking bench of the model and its log law |
| adc_model_sine_tb.sv | params (none), seed (1), dbfs (-0.5), cycles (123), samples (4096), record (none), cal_limit (100) | corner, seed, samples, cycles, dbfs, cal_done_edge, range_flags, trim_value_K, code_min, code_max |
| adc_model_ramp_tb.sv | params (none), seed (1), codes (none), noise (1), start (0.79), step (1.25e-3), steps (177), cal_limit (100) | corner, seed, noise, loaded, cal_done_edge, range_flags, transition_K, code_transition_J, trim_value_K, threshold_K |
| adc_model_residual_tb.sv | params (none), out (required), first_seed (1), converters (1000), cal_limit (100) | corner, unit_sigma, converters, slices, range_flags; one line a slice in the out file |

The sine bench resets the converter with vin at 0 V, waits for cal_done, and applies 0.9 V + 0.1 V x 10^(dbfs/20) sin(2 pi cycles n / samples) one sample a clock at 100 MS/s, set at the falling edge. The sine is the source voltage, since the model's vin draws no current, while the references see source_ohms. The record file holds the header `samples N cycles C` and then the N codes in the order of their samples, with the logic's two cycles of latency taken out, which is the format that meas/sndr.py reads.

The ramp bench either calibrates or, with codes, loads fifteen 7-bit patterns through trim_load and skips the search. The codes file holds one pattern a line in binary, bit 6 first, line 1 for the slice on tap 1. The staircase steps at the falling edge, so every rising edge sees a settled level. transition_K is the midpoint between the last level at which comparator K read 0 and the first at which it read 1, and code_transition_J the same for the code reaching J. A comparator or code that never changes, starts high or falls back is a `$fatal`, which noise near a threshold can cause with fine steps. threshold_K is the slice's threshold in conversion without noise, tap + balance + offset.

## Pins

The model's ports are the macro's pins (the pin table of the datasheet), without vdd and vss. The analog top (analog/adc.sp) also carries cal, the trim bus and q1 to q15, because the benches join it to the logic there.

## Files

| File | Content |
|---|---|
| model/adc_model.sv | The model |
| model/run.py | Builds a bench with the model and the logic RTL and runs it in vvp |
| model/tb/ | The benches, and law.txt and law_planted.txt of adc_model_tb |
| model/params/ | The parameter files at tt, slow and fast |
| model/params.mk | `make model-params`, which writes model/params and the datasheet's table |
| model/model.mk | `make model-histogram model-spectrum model-residual model-plots` |
| model/scripts/model_params_default.py | A parameter file from the model's defaults and the log law |
| model/scripts/model_param_table.py | The datasheet's table of the parameter files |
| model/scripts/model_histogram.py | DNL and INL from the code histogram of a long sine record |
| model/scripts/model_unit_sigma.py | The current spread of a trim unit from the recorded trim steps |
| model/scripts/model_residual.py | The residual offset over many converters, through adc_model_residual_tb |
| model/scripts/plot_model_spectrum.py | doc/plots/model_spectrum.png |
| model/scripts/plot_model_residual.py | doc/plots/model_residual.png |

The Makefile at the project's root includes both make files, and the targets run from there. The model bench that writes the parameter files is a sign-off bench, and its script is meas/model_bench.py beside those of the other benches. The tests are tests/test_model_run.py and tests/test_model_param_table.py.

## Long records

Records too long for CI run on the model as make targets in model/model.mk. Each target writes its printed figures to doc/review/<target>.txt, failures included, and reads the parameter files tt.txt, slow.txt and fast.txt from PARAMS_DIR (model/params by default). Every figure below comes from the model, not from a transistor simulation.

| Target | Run | Figures |
|---|---|---|
| model-histogram | adc_model_sine_tb, 65536 samples of 1967 cycles (3.001 MHz) at -0.5 dBFS, then model/scripts/model_histogram.py | code counts, transitions, DNL and INL of every code |
| model-spectrum | the same sine, then `meas/sndr.py --samples 65536 --spur` | SNDR, ENOB and the largest spur |
| model-residual | model/scripts/model_unit_sigma.py, then adc_model_residual_tb over 1000 converters (15,000 slices) a corner | unit sigma, residual offset distribution, spread of the search's large trim steps |
| model-plots | model/scripts/plot_model_spectrum.py and model/scripts/plot_model_residual.py on the records left in build/model | doc/plots/model_spectrum.png, doc/plots/model_residual.png |

model-plots needs matplotlib, through `PLOT_PYTHON=/path/to/python` where the project's own Python lacks it.

### Parameter files

The files in model/params are written by `make model-params`, which runs the model bench at tt, slow and fast and copies each run's model_params.txt with a header naming its run. model/scripts/model_params_default.py writes files from the model's own defaults instead (the log law at Id/gm = 64.2 mV, sixteen 62.5 ohm segments, 0.25 mV of noise and 6.5 mV of offset sigma), which the targets can take with `PARAMS_DIR=...`.

### Linearity and spectrum

The histogram takes transition j at 0.9 V - A cos(pi n_j / N), where n_j is the count of samples below code j, N the record length and A the sine's amplitude at the source. DNL and INL are taken against the line through the end transitions. On tt.txt the histogram's transitions fall within 30 uV of the thresholds that adc_model_ramp_tb prints for the same seed, so the method adds no error of note.

| Figure (`make model-histogram model-spectrum`, files of `make model-params`, seed 1) | tt | slow | fast |
|---|---|---|---|
| LSB between the end transitions | 11.42 mV | 11.44 mV | 11.23 mV |
| worst DNL | -0.094 LSB (code 4) | +0.079 LSB (code 4) | +0.099 LSB (code 3) |
| worst INL | -0.063 LSB (transition 10) | -0.057 LSB (transition 2) | +0.083 LSB (transition 4) |
| SNDR, 65536 points | 24.48 dB | 24.71 dB | 23.90 dB |
| largest spur, the third harmonic | -30.2 dBc | -31.4 dBc | -28.8 dBc |

### Unit spread

The relative current spread of one trim unit is derived from the trim steps that slice_msb_step measured on the schematic at tt over 16 mismatch samples (`make review-s2`). A unit whose current is off by a fraction e moves the threshold by -(Id/gm) e / W on outp and by +(Id/gm) e / W on outn, where W is the nominal units on that side. The sigma of a step between two patterns is therefore the unit sigma times the root sum of squares of the moves over every unit whose share changes. Id/gm (65.5 mV) is taken from the nominal step from value 30 to 31. Each of the four recorded steps gives its own unit sigma, and the four are pooled in variance.

| Step (values) | Recorded sigma | Unit sigma |
|---|---|---|
| 30 to 31 | 0.217 mV | 0.209 |
| 31 to 32 | 1.33 mV | 0.161 |
| 15 to 16 | 1.18 mV | 0.190 |
| 7 to 8 | 0.799 mV | 0.171 |
| pooled | | 0.183 |

A sigma from 16 samples is uncertain by about 18 %, so the four agree. The 32 separate units of unit_merge (`make review-units`) give 0.169 over 256 samples, at 0.9 V across each unit and so at a higher current than the slice's loads carry. The model with 0.183 reproduces the recorded step sigmas to within 14 % (1.48 mV against 1.33 mV at 31 to 32, 0.188 mV against 0.217 mV at 30 to 31). The spread was measured at tt only and is applied at every corner.

### Residual offset

The residual is the threshold in conversion less its tap after calibration, noise excluded, for 15,000 slices from seeds 1 to 1000 (`make model-residual`, files of `make model-params` with unit_sigma 0.183 added).

| Figure | tt | slow | fast |
|---|---|---|---|
| mean, sigma | 0.032 mV, 0.420 mV | 0.038 mV, 0.365 mV | -0.006 mV, 0.499 mV |
| worst | 2.508 mV | 1.808 mV | 2.509 mV |
| 99.9th percentile of the magnitude | 1.57 mV | 1.29 mV | 1.72 mV |
| slices above the specification's 2.5 mV | 1 of 15,000 | 0 | 1 of 15,000 |
| range flags | 0 | 0 | 0 |

At tt and fast one slice in 15,000 ends above the residual_offset limit of 2.5 mV, by 8 and 9 uV, so about one converter in a thousand holds such a slice. The sign-off row runs 16 samples a corner and is met; this tail is listed in signoff/pending.

The distribution leans to the positive side, because the search keeps the largest pattern whose threshold stays above the tap. The worst slices end beside a pattern boundary whose unit exchange is large: seed 58, slice 13 (worst at tt and at fast) keeps value 39 (1000111) beside 40 (1010000), where the eight units of bit 4 replace the seven of bits 2 to 0, and the gap of that exchange, less half a step, is its residual. Redundant bits recover a wrong decision, but not a gap at the final boundary.
