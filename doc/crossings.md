# Crossings

This file is written by `make crossings` (benches/converter/crossings.tcl), which runs testbenches once at the crossings of the specification's ranges, outside CI. At the process crossings it runs each block's shortest testbench (sampler, dac, comparator, well_rail, test_mux, idle), and at the skew corners, with passives typical, the circuits that hold both device types in one path (comparator, well_loop, well_rail, adc_dc). Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for each drawn block and the schematic for the rest. Each section names the command and the commit at which its run started. The status words are signoff's own, and signoff says 'on the schematic' whenever any block of the testbench is a schematic. Failures stay in the tables.

## ss, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold --samples 0 -j 1 --out build/crossings/ss_cold_1.32 --at vdd=1.32` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.065514 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.0011378 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.24132 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 1.5383e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.038422 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93088 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 6.053e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.7446 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 119.39 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 234.17 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 277.25 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002151 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 261.21 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49989 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 120.22 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.0016099 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 2.0606e-05 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.0057 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.0002502 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.65 uW | no limit | measured (stretch) |
| well_rail | no figure printed | | see build/crossings/ss_cold_1.32.log |

## ff, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot --samples 0 -j 1 --out build/crossings/ff_hot_1.08 --at vdd=1.08` at commit 46b044d, which exited 0.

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
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 132.38 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 221.41 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0001999 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 210.48 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.5004 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 70.436 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.015805 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.026335 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.5383 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.044784 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.8353 uW | no limit | measured (stretch) |

## ss, -40 C, 1.08 V, passives best case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold_passives_best --samples 0 -j 1 --out build/crossings/ss_cold_passives_best` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.28802 mV | at most 5 | met |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (extracted sampler and DAC) | 0.0026738 LSB | at most 0.25 | met |
| Largest forward bias of any sampler junction over a full input swing (extracted sampler and DAC) | 0.19617 V | at most 0.3 | met |
| Top-plate error at the end of sampling after a full-scale step (extracted sampler and DAC) | 4.5956e-06 LSB | at most 0.25 | met |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | -0.029358 V | at least -0.1 | met |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (extracted sampler and DAC) | 0.93018 V | at most 1 | met |
| Top-plate error 312 ns after the MSB switches (extracted sampler and DAC) | 2.3893e-05 LSB | at most 0.1 | met |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (extracted sampler and DAC) | 2.9644 % | at most 4 | met |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 109.73 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | -2.7532 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 112.64 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002364 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 59.706 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48271 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 113.81 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.00018955 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 7.5128e-06 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9419 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 9.3973e-05 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 2.0976 uW | no limit | measured (stretch) |

## ff, 90 C, 1.32 V, passives worst case

Run by `signoff sim benches/converter/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot_passives_worst --samples 0 -j 1 --out build/crossings/ff_hot_passives_worst` at commit 46b044d, which exited 0.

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
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (extracted mux and core) | 393.95 mV | at least -10 | met |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 408.35 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002355 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 408.06 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.51149 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 74.522 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (extracted) | 0.021557 uA | at most 0.1 | met |
| VDDA current of both DACs after a ramped power-up, clock stopped (extracted DAC) | 0.030894 uA | at most 0.1 | met |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.6936 uA | at most 3 | met |
| VDDA current of the deselected test mux after a ramped power-up with EN following (extracted mux) | 0.046659 uA | at most 0.1 | met |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (extracted sampler, DAC, core and mux) | 3.6863 uW | no limit | measured (stretch) |

## sf, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.08 --at vdd=1.08` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 70.333 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 30.61 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.4714 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.4864 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.4864 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 106.22 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.4864 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 173.02 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002331 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 121.3 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49193 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 109.93 ns | at most 312 | met (stretch) |

## sf, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/sf_cold_1.32 --at vdd=1.32` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 69.212 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 32.55 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 1.9481 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.5323 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.5323 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 105.31 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.5323 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 327.53 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002275 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 327.51 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.507 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 105.29 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.08 --at vdd=1.08` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 69.87 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.01 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.646 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.7572 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.7572 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 86.335 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.7572 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 215.33 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002305 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 185.8 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49858 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 91.545 ns | at most 312 | met (stretch) |

## sf, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/sf_hot_1.32 --at vdd=1.32` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 80.993 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 35.67 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 5.8598 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.8064 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.8064 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 88.27 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.8064 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 388.54 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002448 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 388.58 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50897 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 88.23 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.08 --at vdd=1.08` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 70.804 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 32.48 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 2.9269 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.4015 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.4015 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 99.406 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.4015 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 136.78 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002322 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 84.182 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.48612 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 103.12 ns | at most 312 | met (stretch) |

## fs, -40 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/fs_cold_1.32 --at vdd=1.32` at commit 46b044d, which exited non-zero.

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
| Analog supply power at typical, 100 kS/s (transistors) | 3.2551 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.2551 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 98.143 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.2551 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 293.36 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.000227 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 289.82 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50275 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 98.223 ns | at most 312 | met (stretch) |

## fs, 90 C, 1.08 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.08 --at vdd=1.08` at commit 46b044d, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 75.681 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.01 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 19.206 mV | at most 10 | missed |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 1 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 2.621 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 2.621 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 80.004 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 2.621 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 204.5 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002392 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 154.49 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49458 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 84.543 ns | at most 312 | met (stretch) |

## fs, 90 C, 1.32 V

Run by `signoff sim benches/converter/crossings.toml comparator well_loop well_rail adc_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/fs_hot_1.32 --at vdd=1.32` at commit 46b044d, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Whole converter at typical: eight DC inputs within 2 LSB of the endpoint-fit line (transistors) | 0 LSB | at most 2 | met |
| Eight DC inputs across the range within 2 LSB of the endpoint-fit line, every corner (transistors) | 0 LSB | at most 2 | met |
| Offset error before trim, reported (transistors) | 0 LSB | no limit | measured (stretch) |
| Gain error before trim, reported (transistors) | 3.2715 % | no limit | measured (stretch) |
| Phase margin, least over the well loop at points inside its span and over the reference and clamp loops (extracted core) | 81.167 deg | at least 55 | met |
| Time from enable until the well stays within 1 mV, clock running, longest over points inside the span (extracted core) | 34.64 us | at most 50 | met |
| Railed well: distance from the supply, or from the clamp level VDDA - 0.40 V, the larger, test pin idle and selected (extracted core) | 3.3881 mV | at most 10 | met |
| Model codes against transistor codes on the eight DC inputs, largest difference (model and transistors) | 0 LSB | at most 1 | met |
| Analog supply power at typical, 100 kS/s (transistors) | 3.6331 uW | at most 8 | met |
| Analog supply power stretch (transistors) | 3.6331 uW | at most 4 | met (stretch) |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 81.366 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Analog supply power at 100 kS/s at every corner, reported (transistors) | 3.6331 uW | no limit | measured (stretch) |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 356.61 mV | at least 0 | met |
| Differential change that a decision at +-0.88 mV leaves on the 1.6 pF inputs, from before the clock edge to the end of the reset that follows (extracted core) | 0.0002189 mV | at most 0.1 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 356.38 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.5056 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 81.329 ns | at most 312 | met (stretch) |

