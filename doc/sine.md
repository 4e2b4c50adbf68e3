# Sine record

This record compares the whole converter on transistors with its real-number model on one coherent sine of 64 conversions, 7 cycles (10.94 kHz at 100 kS/s) and -0.5 dBFS. The transistor deck (`benches/sine.sp`) includes the converter, supplies, clock, reset and enable of `benches/adc_dc.sp` (`benches/converter.sp`) with its options (gmin 1e-15, rshunt 1e12, 200 ns step bound, ramped start with uic), and the codes are read on DVALID. The model (`benches/model_record.sv`) is driven by the same clock, reset, enable and sine, with the parameters of the block runs of `adc_model` made in the same run and corner, and with its comparator noise and kT/C set to zero, because devices are silent in transient. The comparator core is the extraction, the other blocks are schematics.

You can run it with `make sine` (all three corners, two at once) or `tclsh benches/sine.tcl tt`. With `--model-only` only the model half is run again, against the transistor record that is left in `build/sine`, and `--conversions 8 --cycles 3` makes a short record. A run that stops early, misses a DVALID or reads no figure is listed under failures. The table of runs gives each record's CPU time.

## Records

The residue is the rms error of the codes beyond the best-fit sine (offset, amplitude and phase free). An ideal quantizer gives 63.1 dB SNDR on this record.

| Corner | Record | Conversions | SNDR (dB) | SFDR (dB) | Residue (LSB rms) |
|---|---|---|---|---|---|
| tt | Transistors | 8 | 63.72 | 63.72 | 0.230 |
| tt | Model | 8 | 63.72 | 63.72 | 0.230 |
| ss_cold | Transistors | 8 | 61.80 | 65.49 | 0.286 |
| ss_cold | Model | 8 | 61.80 | 65.49 | 0.286 |
| ff_hot | Transistors | 8 | 66.34 | 66.34 | 0.170 |
| ff_hot | Model | 8 | 66.34 | 66.34 | 0.170 |

## Model against transistors

Each difference is the model's code less the transistors' code at the same conversion. The aim is every code within 1 LSB and an rms difference under 0.5 LSB. The input column is the largest difference between the inputs that the two records sampled, read at the converter's pins for the transistors.

| Corner | Mean (LSB) | Rms (LSB) | Largest (LSB) | Equal | Input (mV) | Aim met |
|---|---|---|---|---|---|---|
| tt | +0.000 | 0.000 | +0 | 8 of 8 | 0.129 | yes |
| ss_cold | +0.000 | 0.000 | +0 | 8 of 8 | 0.344 | yes |

## Runs

This file was written by `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` at commit c5010d5. Each record was made by the command below.

| Corner | Record | Command | Commit | CPU (s) |
|---|---|---|---|---|
| tt | Transistors | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 915 |
| tt | Model | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 177 |
| ss_cold | Transistors | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 897 |
| ss_cold | Model | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 196 |
| ff_hot | Transistors | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 894 |
| ff_hot | Model | `tclsh benches/sine.tcl -j 3 --conversions 8 --cycles 3` | 5cc9382 | 176 |

## Failures

- ff_hot: the two records did not sample the same input (1.138 mV apart)
