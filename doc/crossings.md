# Crossings

This file is written by `make crossings` (benches/crossings.tcl), which runs each block's shortest testbench once at the crossings of the specification's ranges, outside CI: sampler, dac, comparator, well_rail, test_mux, idle. Mismatch samples are left out. Each figure is the row's worst value on the netlists that signoff/eurysar.toml names, which is the extraction for the drawn comparator core and the schematics with estimated wire loads for the rest. Failures stay in the tables.

## ss, -40 C, 1.32 V

Run by `signoff sim benches/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold --samples 0 --at vdd=1.32`, which exited non-zero.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.066538 mV | at most 5 | met on the schematic |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (schematic) | 0.0029013 LSB | at most 0.25 | met on the schematic |
| Largest forward bias of any sampler junction over a full input swing (schematic) | 0.18862 V | at most 0.3 | met on the schematic |
| Top-plate error at the end of sampling after a full-scale step (schematic) | 2.4386e-07 LSB | at most 0.25 | met on the schematic |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | -0.10584 V | at least -0.1 | missed on the schematic |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | 0.93029 V | at most 1 | met on the schematic |
| Top-plate error 312 ns after the MSB switches (schematic) | 5.1428e-05 LSB | at most 0.1 | met on the schematic |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (schematic) | 1.7481 % | at most 4 | met on the schematic |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 119.95 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (schematic mux, extracted core) | 238.56 mV | at least -10 | met on the schematic |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 276.84 mV | at least 0 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 261.57 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.49991 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 120.72 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (schematic) | 0.0014415 uA | at most 0.1 | met on the schematic |
| VDDA current of both DACs after a ramped power-up, clock stopped (schematic) | 2.2793e-05 uA | at most 0.1 | met on the schematic |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9552 uA | at most 3 | met on the schematic |
| VDDA current of the deselected test mux after a ramped power-up with EN following (schematic) | 0.00025467 uA | at most 0.1 | met on the schematic |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (schematic, extracted core) | 2.5831 uW | no limit | measured on the schematic (stretch) |
| well_rail | no figure printed | | see build/crossings/ss_cold.log |

## ff, 90 C, 1.08 V

Run by `signoff sim benches/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot --samples 0 --at vdd=1.08`, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.066616 mV | at most 5 | met on the schematic |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (schematic) | 0.12419 LSB | at most 0.25 | met on the schematic |
| Largest forward bias of any sampler junction over a full input swing (schematic) | 0.13964 V | at most 0.3 | met on the schematic |
| Top-plate error at the end of sampling after a full-scale step (schematic) | 0.001974 LSB | at most 0.25 | met on the schematic |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | -0.033869 V | at least -0.1 | met on the schematic |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | 0.9301 V | at most 1 | met on the schematic |
| Top-plate error 312 ns after the MSB switches (schematic) | 0.0065237 LSB | at most 0.1 | met on the schematic |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (schematic) | 1.83 % | at most 4 | met on the schematic |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 67.75 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (schematic mux, extracted core) | 122.82 mV | at least -10 | met on the schematic |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 221.71 mV | at least 0 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 211.08 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.50083 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 70.961 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (schematic) | 0.015815 uA | at most 0.1 | met on the schematic |
| VDDA current of both DACs after a ramped power-up, clock stopped (schematic) | 0.026354 uA | at most 0.1 | met on the schematic |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.469 uA | at most 3 | met on the schematic |
| VDDA current of the deselected test mux after a ramped power-up with EN following (schematic) | 0.04487 uA | at most 0.1 | met on the schematic |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (schematic, extracted core) | 2.7605 uW | no limit | measured on the schematic (stretch) |

## ss, -40 C, 1.08 V, passives best case

Run by `signoff sim benches/crossings.toml sampler dac comparator well_rail test_mux idle --corner ss_cold_passives_best --samples 0`, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.2816 mV | at most 5 | met on the schematic |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (schematic) | 0.0026169 LSB | at most 0.25 | met on the schematic |
| Largest forward bias of any sampler junction over a full input swing (schematic) | 0.19285 V | at most 0.3 | met on the schematic |
| Top-plate error at the end of sampling after a full-scale step (schematic) | 3.3543e-06 LSB | at most 0.25 | met on the schematic |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | -0.02898 V | at least -0.1 | met on the schematic |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | 0.93064 V | at most 1 | met on the schematic |
| Top-plate error 312 ns after the MSB switches (schematic) | 6.053e-05 LSB | at most 0.1 | met on the schematic |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (schematic) | 1.5773 % | at most 4 | met on the schematic |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 110.1 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (schematic mux, extracted core) | 0.3231 mV | at least -10 | met on the schematic |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 113.02 mV | at least 0 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 59.769 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.4827 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 114.24 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (schematic) | 0.00024885 uA | at most 0.1 | met on the schematic |
| VDDA current of both DACs after a ramped power-up, clock stopped (schematic) | 8.4961e-06 uA | at most 0.1 | met on the schematic |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 1.9327 uA | at most 3 | met on the schematic |
| VDDA current of the deselected test mux after a ramped power-up with EN following (schematic) | 9.5994e-05 uA | at most 0.1 | met on the schematic |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (schematic, extracted core) | 2.0877 uW | no limit | measured on the schematic (stretch) |

## ff, 90 C, 1.32 V, passives worst case

Run by `signoff sim benches/crossings.toml sampler dac comparator well_rail test_mux idle --corner ff_hot_passives_worst --samples 0`, which exited 0.

| Row | Figure | Limit | Status |
|---|---|---|---|
| Test pin selected, loaded by 10 MOhm and 20 pF: settled error against the internal n-well (transistors) | 0.051291 mV | at most 5 | met on the schematic |
| Differential hold droop over 6.25 us, inputs at 25 mV and 0.875 V (schematic) | 0.11122 LSB | at most 0.25 | met on the schematic |
| Largest forward bias of any sampler junction over a full input swing (schematic) | 0.15459 V | at most 0.3 | met on the schematic |
| Top-plate error at the end of sampling after a full-scale step (schematic) | 0.0020985 LSB | at most 0.25 | met on the schematic |
| Lowest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | -0.03957 V | at least -0.1 | met on the schematic |
| Highest sub-array node voltage with all sub bits switched, both DAC sides (schematic) | 0.92958 V | at most 1 | met on the schematic |
| Top-plate error 312 ns after the MSB switches (schematic) | 0.005338 LSB | at most 0.1 | met on the schematic |
| Top-plate parasitic against the 64 Cu array, with the comparator input as load, so that a -0.5 dBFS sine fits (schematic) | 1.9691 % | at most 4 | met on the schematic |
| Decision time at 0.88 mV input, within the half clock cycle before the controller registers it (extracted core) | 75.124 ns | at most 312 | met |
| Decisions of the wrong sign at +-0.88 mV and larger inputs, matched devices (extracted core) | 0  | at most 0 | met |
| Lowest NWELL against VDDA - 0.40 V while TEST_SEL toggles both ways (schematic mux, extracted core) | 396.71 mV | at least -10 | met on the schematic |
| Tail drain-source voltage over the integration, less its largest saturation voltage at the schematic (0.146 V), well loop on (extracted core) | 409.12 mV | at least 0 | met |
| Tail margin as comp_tail_margin with EN low and the well at VDDA, reported (extracted core) | 408.41 mV | at least 0 | met (stretch) |
| First-stage current with EN low and the well at VDDA, reported against comp_current_typ (extracted core) | 0.51156 uA | at least 0 | met (stretch) |
| Decision time at 0.88 mV with EN low and the well at VDDA, reported (extracted core) | 75.126 ns | at most 312 | met (stretch) |
| VDDA current of both samplers after a ramped power-up, clock stopped (schematic) | 0.021581 uA | at most 0.1 | met on the schematic |
| VDDA current of both DACs after a ramped power-up, clock stopped (schematic) | 0.030944 uA | at most 0.1 | met on the schematic |
| VDDA current of the comparator core with its well bias after a ramped power-up, clock stopped (extracted core) | 2.4422 uA | at most 3 | met on the schematic |
| VDDA current of the deselected test mux after a ramped power-up with EN following (schematic) | 0.046943 uA | at most 0.1 | met on the schematic |
| VDDA power of the analog blocks after a ramped power-up, clock stopped, reported (schematic, extracted core) | 3.3551 uW | no limit | measured on the schematic (stretch) |

