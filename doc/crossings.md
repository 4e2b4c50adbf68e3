# Crossings

This file is written by `make crossings` (benches/converter/crossings.tcl), which runs testbenches once at the crossings of the specification's ranges, outside CI. At the process crossings it runs each block's shortest testbench (sampler, dac, comparator, well_rail, test_mux, idle), and at the skew corners, with passives typical, the circuits that hold both device types in one path (comparator, well_loop, well_rail, adc_dc). Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for each drawn block and the schematic for the rest. Each section names the command and the commit at which its run started. The status words are signoff's own, and signoff says 'on the schematic' whenever any block of the testbench is a schematic. Failures stay in the tables.

## ss, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold_1.32 --at vdd=1.32` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.065525 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.0011378 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.24132 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 1.5383e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.038422 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93088 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 6.053e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.7446 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 119.39 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 234.01 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 277.25 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002153 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 261.18 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49983 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 120.2 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.0016068 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 2.0606e-05 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.0118 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.00025022 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.658 uW | no limit | measured (stretch) |
| well_rail | no figure printed | | see build/crossings/ss_cold_1.32.log |

## ff, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot --samples 0 -j 1 --out build/crossings/ff_hot_1.08 --at vdd=1.08` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.065041 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.13045 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.13756 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 0.0022961 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.030097 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.92999 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 0.00075997 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 3.2097 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 67.254 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 132.15 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 221.04 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 210.89 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50074 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 70.437 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.015805 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.026335 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.5531 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.044784 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.8512 uW | no limit | measured (stretch) |

## ss, -40 C, 1.08 V, passives best case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold_passives_best --samples 0 -j 1 --out build/crossings/ss_cold_passives_best` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.28805 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.0026738 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.19617 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 4.5956e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.029358 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93018 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 2.3893e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.9644 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 109.73 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | -2.6601 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 112.64 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002366 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 59.708 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48271 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 113.81 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.00018963 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 7.5128e-06 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9427 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 9.3972e-05 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.0985 uW | no limit | measured (stretch) |

## ff, 90 C, 1.32 V, passives worst case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot_passives_worst --samples 0 -j 1 --out build/crossings/ff_hot_passives_worst` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.051305 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.12299 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.17251 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 0.0023927 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.030428 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93056 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 0.00070087 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.96 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 74.521 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 393.9 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 408.35 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002354 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 408.06 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.51149 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 74.522 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.021557 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.030894 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.7288 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.046659 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 3.7329 uW | no limit | measured (stretch) |

## sf, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.08 --at vdd=1.08` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 70.399 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 31.26 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.4712 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.4899 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.4899 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 106.22 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.4899 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 173.03 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002333 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 121.39 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49185 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 109.93 ns | at most 312 | met (stretch) |

## sf, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.32 --at vdd=1.32` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 69.266 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 33.17 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 1.9481 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.573 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.573 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 105.31 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.573 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 327.46 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002275 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 327.51 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.507 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 105.29 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.08 --at vdd=1.08` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 69.947 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.4 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.6458 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.763 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.763 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 86.335 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.763 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 215.42 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002314 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 186 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49856 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 91.546 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.32 --at vdd=1.32` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 81.036 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 35.67 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 5.8598 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.8405 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.8405 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 88.269 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.8405 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 388.54 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002449 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 388.58 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50896 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 88.23 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.08 --at vdd=1.08` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 70.887 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 32.49 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.9267 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.4028 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.4028 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 99.407 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.4028 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 136.78 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002323 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 84.189 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48611 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 103.12 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.32 --at vdd=1.32` at commit 557ac1d, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) |  deg | at least 55 | not measured |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) |  us | at most 50 | not measured |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) |  mV | at most 10 | not measured |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.2742 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.2742 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 98.144 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.2742 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 293.36 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002271 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 289.82 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50274 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 98.224 ns | at most 312 | met (stretch) |

## fs, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.08 --at vdd=1.08` at commit 557ac1d, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 75.692 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.01 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 19.206 mV | at most 10 | missed |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.6236 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.6236 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 80.004 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.6236 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 204.5 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002393 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 154.43 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49453 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 84.544 ns | at most 312 | met (stretch) |

## fs, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.32 --at vdd=1.32` at commit 557ac1d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 81.253 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 35.26 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 3.3882 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.6547 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.6547 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 81.366 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.6547 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 356.61 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.000219 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 356.35 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50546 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 81.33 ns | at most 312 | met (stretch) |

