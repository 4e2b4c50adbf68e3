# Crossings

This file is written by `make crossings` (benches/converter/crossings.tcl), which runs testbenches once at the crossings of the specification's ranges, outside CI. At the process crossings it runs each block's shortest testbench (sampler, dac, comparator, well_rail, test_mux, idle), and at the skew corners, with passives typical, the circuits that hold both device types in one path (comparator, well_loop, well_rail, adc_dc). Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for each drawn block and the schematic for the rest. Each section names the command and the commit at which its run started. The status words are signoff's own, and signoff says 'on the schematic' whenever any block of the testbench is a schematic. Failures stay in the tables.

## ss, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold_1.32 --at vdd=1.32` at commit a07a4bb, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.066538 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.0014222 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.24022 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 1.5386e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.062502 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93768 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 2.3893e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.5401 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 119.51 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 238.52 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 276.68 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002073 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 261.4 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49991 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 120.28 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.0016057 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 2.0607e-05 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9552 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.00025022 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.5833 uW | no limit | measured (stretch) |
| well_rail | no figure printed, because the well regulated in all six rail cases (IREF x 1, x 0.25 and x 3, test pin idle and selected), so no case railed. A transient that stops prints ngspice's timestep error, which would have failed the run, and this run exited 0. | | see build/crossings/ss_cold_1.32.log |

## ff, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot --samples 0 -j 1 --out build/crossings/ff_hot_1.08 --at vdd=1.08` at commit a07a4bb, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.066608 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.1301 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.13754 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 0.0022965 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.033078 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.92826 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 0.00081019 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.9637 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 67.316 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 122.79 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 221.62 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0001988 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 211.03 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50104 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 70.486 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.015805 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.026335 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.469 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.044784 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.7604 uW | no limit | measured (stretch) |

## ss, -40 C, 1.08 V, passives best case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold_passives_best --samples 0 -j 1 --out build/crossings/ss_cold_passives_best` at commit a07a4bb, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.28161 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.00256 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.19648 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 4.6083e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.047661 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.9421 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 2.3893e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.719 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 109.77 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 0.864 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 112.76 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002344 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 59.752 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48295 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 113.86 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.0001896 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 7.5129e-06 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9327 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 9.3972e-05 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.0876 uW | no limit | measured (stretch) |

## ff, 90 C, 1.32 V, passives worst case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot_passives_worst --samples 0 -j 1 --out build/crossings/ff_hot_passives_worst` at commit a07a4bb, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.051277 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.12231 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.17025 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 0.0023935 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.043188 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.92851 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 0.00073994 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.7549 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 74.632 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 392.47 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 408.95 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002581 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 408.2 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.51129 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 74.629 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.021557 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.030894 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.4422 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.046776 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 3.3547 uW | no limit | measured (stretch) |

## sf, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.08 --at vdd=1.08` at commit 152bfea, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) |  LSB | at most 2 | not measured |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) |  LSB | at most 2 | not measured |
| Offset error before trim, reported (transistors) |  LSB | no limit | not measured (stretch) |
| Gain error before trim, reported (transistors) |  % | no limit | not measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 66.226 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 31.26 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.5028 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) |  LSB | at most 1 | not measured |
| Analog supply power at typical, 100 kS/s (transistors) |  uW | at most 8 | not measured |
| Analog supply power stretch (transistors) |  uW | at most 4 | not measured (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 106.28 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) |  uW | no limit | not measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 173.18 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002303 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 121.47 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49198 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 109.95 ns | at most 312 | met (stretch) |

Runs that gave no figures:

- adc_dc: adc_dc: ngspice failed on the converter run (child process exited abnormally), see build/crossings/sf_cold_1.08/spec/adc_dc/sf_cold_vdd_1.08/run.log

## sf, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.32 --at vdd=1.32` at commit 152bfea, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.4286 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.4286 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 65.555 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 33.16 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 6.7208 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.2787 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.2787 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 105.47 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.2787 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 328.07 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002551 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 327.76 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50689 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 105.37 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.08 --at vdd=1.08` at commit 152bfea, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.4286 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.4286 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 70.57 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 33.98 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 3.096 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.6922 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.6922 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 86.458 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.6922 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 215.71 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002259 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 186.06 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49867 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 91.564 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.32 --at vdd=1.32` at commit 152bfea, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.4286 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.4286 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 81.087 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 35.67 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 10.147 mV | at most 10 | missed |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.5089 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.5089 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 88.396 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.5089 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 389.11 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002685 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 388.61 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50883 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 88.308 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.08 --at vdd=1.08` at commit 152bfea, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.7143 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.7143 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 67.379 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 32.48 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.708 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.3861 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.3861 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 99.441 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.3861 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 136.93 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002304 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 84.261 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48613 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 103.13 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.32 --at vdd=1.32` at commit 152bfea, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) |  LSB | at most 2 | not measured |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) |  LSB | at most 2 | not measured |
| Offset error before trim, reported (transistors) |  LSB | no limit | not measured (stretch) |
| Gain error before trim, reported (transistors) |  % | no limit | not measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 65.885 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 33.79 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 16.875 mV | at most 10 | missed |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) |  LSB | at most 1 | not measured |
| Analog supply power at typical, 100 kS/s (transistors) |  uW | at most 8 | not measured |
| Analog supply power stretch (transistors) |  uW | at most 4 | not measured (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 98.23 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) |  uW | no limit | not measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 293.45 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002235 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 289.99 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50264 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 98.298 ns | at most 312 | met (stretch) |

Runs that gave no figures:

- adc_dc: adc_dc: ngspice failed on the converter run (child process exited abnormally), see build/crossings/fs_cold_1.32/spec/adc_dc/fs_cold_vdd_1.32/run.log

## fs, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.08 --at vdd=1.08` at commit 152bfea, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.7143 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.7143 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 66.303 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.01 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 1.6328 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.5823 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.5823 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 80.059 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.5823 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 204.76 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002355 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 154.62 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49457 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 84.546 ns | at most 312 | met (stretch) |

## fs, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.32 --at vdd=1.32` at commit 152bfea, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0.4286 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0.4286 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.0622 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 79.894 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.64 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 10.86 mV | at most 10 | missed |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.4104 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.4104 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 81.444 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.4104 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 357.34 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002269 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 356.99 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50584 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 81.397 ns | at most 312 | met (stretch) |

