# Sine record

This record compares the whole converter on transistors with its real-number model on one coherent sine of 64 conversions, 7 cycles (10.94 kHz at 100 kS/s) and -0.5 dBFS. The transistor deck (`benches/converter/sine.sp`) includes the converter, supplies, clock, reset and enable of `benches/converter/adc_dc.sp` (`benches/converter/converter.sp`) with its options (gmin 1e-15, rshunt 1e12, 200 ns step bound, ramped start with uic), and the codes are read on DVALID. The model (`benches/model/model_record.sv`) is driven by the same clock, reset, enable and sine, with the parameters of the block runs of `adc_model` made in the same run and corner, and with its comparator noise and kT/C set to zero, because devices are silent in transient. Each record holds the netlists that signoff/eurysar.toml names at its commit, the extraction of each drawn block and the schematic of the rest, and the table of runs lists them.

You can run it with `make sine` (all three corners, two at once) or `tclsh benches/converter/sine.tcl tt`. With `--model-only` only the model half is run again, against the transistor record that is left in `build/sine`, and `--conversions 8 --cycles 3` makes a short record. A run that stops early, misses a DVALID or reads no figure is listed under failures. The table of runs gives each record's CPU time.

## Records

The residue is the rms error of the codes beyond the best-fit sine (offset, amplitude and phase free). An ideal quantizer gives 63.1 dB SNDR on this record.

| Corner | Record | Conversions | SNDR (dB) | SFDR (dB) | Residue (LSB rms) |
|---|---|---|---|---|---|
| tt | Transistors | 64 | 61.20 | 70.00 | 0.308 |
| tt | Model | 64 | 61.39 | 71.13 | 0.301 |
| ss_cold | Transistors | 64 | 64.10 | 71.87 | 0.220 |
| ss_cold | Model | 64 | 63.45 | 71.54 | 0.237 |
| ff_hot | Transistors | 64 | 63.04 | 68.83 | 0.249 |
| ff_hot | Model | 64 | 63.04 | 68.83 | 0.249 |

## Model against transistors

Each difference is the model's code less the transistors' code at the same conversion. The aim is every code within 1 LSB and an rms difference under 0.5 LSB. The input column is the largest difference between the inputs that the two records sampled, both read at the ideal source at the sampling edge.

| Corner | Mean (LSB) | Rms (LSB) | Largest (LSB) | Equal | Input (mV) | Aim met |
|---|---|---|---|---|---|---|
| tt | +0.016 | 0.125 | +1 | 63 of 64 | 0.023 | yes |
| ss_cold | -0.016 | 0.125 | -1 | 63 of 64 | 0.023 | yes |
| ff_hot | +0.000 | 0.000 | +0 | 64 of 64 | 0.023 | yes |

## Runs

This file was written by `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` at commit 3aaf680. Each record was made by the command below.

| Corner | Record | Command | Commit | Blocks | CPU (s) |
|---|---|---|---|---|---|
| tt | Transistors | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler, test_mux | 1496 |
| tt | Model | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler | 46 |
| ss_cold | Transistors | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler, test_mux | 1522 |
| ss_cold | Model | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler | 49 |
| ff_hot | Transistors | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler, test_mux | 1471 |
| ff_hot | Model | `tclsh benches/converter/sine.tcl -j 3 tt ss_cold ff_hot` | 7f61c95 | extracted comparator_core, dac, sampler | 41 |

## Failures

None.
