# Test mux: schematic against extraction

The drawn test mux (layout/test_mux.tcl, build/gds/test_mux.gds) is 63.8 x 40.6 um, or 2,587 um². Its 51 transistors sit in four rows. The top row holds the PMOS of the switch and the detector (M1, M3, the weak keeper M4 and M5, M13, M14, MIP, MDU and MWU), and the row below it the detector's NMOS (M7 to M12, M15, MRD, MIN) and M2. The select logic, the break-before-make delays and the ARM and MAIN drivers fill the two bottom rows, NMOS above PMOS, with M6. The rows are aligned on the right, so M1 sits above M2 at the edge of the cell. The picture is doc/plots/layout_test_mux.png.

NWELL has one Metal3 track above each of the two top rows, 12.0 and 3.4 um long, joined by a Metal4 column beyond the right end of every row, so it crosses no other track. The track next to NWELL is kept clear, and every other net takes its column left of the first NWELL terminal. Only the switch's own nets (TEST_OUT, WEAK, SENSE) then run near the well. In the first placement the DOB column sat over the switch row, and its track ran 6 um beside NWELL at 1 um and coupled 0.43 fF into the well. With the columns kept out, the extraction shows these couplings of NWELL:

| Net | Coupling to NWELL |
|---|---|
| VSS | 2.22 fF |
| TEST_OUT | 1.87 fF |
| VDDA | 0.82 fF |
| SENSE | 0.56 fF |
| MAINB | 0.05 fF |
| REF, PASSB, DOB, MAIN | 0.04 fF or less each |

Every bench that holds the mux now simulates its extraction, because the `test_mux` cell has its layout key in signoff/eurysar.toml, and the schematic has lost its estimated wire loads (C1 to C24 of 1 fF and C30 of 5 fF). Magic extracts 211 fF of wiring capacitance. `signoff run signoff/eurysar_test_mux.toml` passes DRC, LVS and its one row.

## Figures

The schematic column ran the schematic as it was before the layout, with its wire loads, through a copy of signoff/eurysar.toml whose `test_mux` cell names that netlist and has no layout. Both columns hold the extracted comparator core and DAC and the sampler's schematic. Each figure is from one `signoff sim` run with matched devices.

| Figure | Corner | Schematic | Extraction |
|---|---|---|---|
| error_mv (test_pin) | tt | 0.0737 mV | 0.0737 mV |
| | ss_cold | 0.2822 mV | 0.2822 mV |
| | ff_hot | 0.0513 mV | 0.0513 mV |
| nwell_min_vcl_mv (test_select_undershoot) | tt | 130.83 mV | 130.80 mV |
| | ss_cold | 0.29 mV | 0.70 mV |
| | ff_hot | 396.73 mV | 392.19 mV |
| nwell_shift_mv | tt | -27.65 mV | -27.65 mV |
| | ss_cold | -0.10 mV | -0.10 mV |
| | ff_hot | -2.35 mV | -2.35 mV |
| idle_mux_ua (idle_mux) | tt | 1.47 nA | 1.44 nA |
| | ss_cold | 0.096 nA | 0.094 nA |
| | ff_hot | 46.9 nA | 46.8 nA |

The figures of the extraction came from `signoff sim signoff/eurysar.toml test_mux --corner C -j 1` (82, 92 and 91 CPU-seconds at tt, ss_cold and ff_hot) and `signoff sim signoff/eurysar.toml idle --corner C -j 1` (15 CPU-seconds a corner). The schematic column came from the same commands on the copied configuration (52, 65 and 83 CPU-seconds for test_mux, 9 to 14 for idle).

The wiring changes none of the figures by more than its last digit, except the lowest NWELL at ss_cold and ff_hot. At ss_cold the well rests on the clamp, and the extraction leaves it 0.4 mV higher. At ff_hot the lowest NWELL is 392 mV above VCL, which is far from the -10 mV limit.

The drawn mux alone (benches/blocks/test_mux_layout.sp, NWELL held at VDDA - 0.40 V through 100 Ohm, the pin selected 5 us after a 0.5 us power-up and judged over 150 to 160 us) gives `error_mv` of 0.097 mV at tt, 0.290 mV at ss_cold and 0.062 mV at ff_hot, against the 5 mV of the specification. The clamp level is the lowest NWELL, where M1 has the least gate drive, so it is the well level that the row uses.

## Well rails

`signoff sim signoff/eurysar.toml well_rail --corner ss_cold -j 1 --samples 2` (208 CPU-seconds) ran the well_rail_mismatch row on two mismatch samples, because signoff accepts no single sample. The well rests on the clamp in all 12 cases, and the pin selected moves rail_mv by less than 0.5 mV. The largest is 5.33 mV with the pin idle and 5.30 mV with it selected (IREF at three times nominal, second sample), against the 10 mV limit.

| IREF | Sample 1, idle | Sample 1, selected | Sample 2, idle | Sample 2, selected |
|---|---|---|---|---|
| x 1 | 0.85 mV | 0.81 mV | 4.19 mV | 4.15 mV |
| x 0.25 | 0.24 mV | 0.69 mV | 3.64 mV | 3.17 mV |
| x 3 | 2.33 mV | 2.30 mV | 5.33 mV | 5.30 mV |

## Idle fault

The planted fault test_mux_idle_float now removes MDU from the layout as well, and is still caught at ff_hot (test_mux-idle-fault-layout.md).
