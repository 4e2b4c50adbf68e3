# DAC: schematic against extraction

This note describes the first drawn DAC. The DAC has since been redrawn for matching (doc/notes/dac-layout-matching.md).

The drawn DAC (layout/dac.tcl, build/gds/dac.gds) is one side of 107.5 x 99.1 um. The 63 main units sit in an 8 x 8 array inside a ring of 36 dummy units, the sub array of 16 units sits beside it with the bridge above its corner, and the 44 switch and buffer transistors sit in two rows below both arrays. Each row of main units has a TopMetal1 bar for the top plate, and one TopMetal2 strap joins the bars and carries TOP to the bridge and to its label. Each unit's bottom plate comes down through a Metal5 tab and a Via4 onto a Metal4 line under its column, which lands on its bit's Metal3 track above the switches. The sub node is a TopMetal1 comb over the sub array only, so it stays beside the ring and away from the main top plate. The dummies and the odd place of the main array have both plates on VSS and drop out of LVS. The picture is doc/plots/layout_dac.png.

Every bench now simulates the extraction, because the `dac` cell has its layout key in signoff/eurysar.toml, and the schematic has lost its estimated wire loads (C81 to C93). `signoff run signoff/eurysar_dac.toml` passes DRC, LVS and its one row, and catches its planted fault.

## Extracted wiring

Magic extracts 513 fF of wiring capacitance on one side, of which these touch the two nodes that set the weights:

| Node | To VSS | To bottom plates | To the other node | Schematic estimate |
|---|---|---|---|---|
| TOP | 28.8 fF | 41.0 fF, 0.62 to 0.77 fF a unit | 0.73 fF | 12 fF |
| Sub node | 10.6 fF | 11.6 fF to its own bits, 1.1 fF to main bits | 0.73 fF | 4 fF |

The coupling of TOP to each unit's own bottom plate adds to every bit alike, so it scales the weights, but its spread between bits sets the DNL (doc/notes/layout-dac-dummy-coupling.md). The sub node also sees 2.5 fF to SUBREF and about 1 fF to the switch nets, which act as ground during a step, so the bridge grew from 4.15 to 4.21 um (doc/notes/dac-bridge-extraction.md).

## Bit weights and converter figures

The weights below are from the array run of adc_model at tt with matched devices, in LSB of the 1024-code scale and the mean of both sides (model.params of each run). The schematic run used the schematic as it was before the layout, with its wire loads, its 4.15 um bridge and 0.3 um sub-bit switches, through a copy of signoff/eurysar.toml whose `dac` cell names that netlist. Both runs hold the extracted comparator core and the sampler's schematic.

| Bit | Ideal | Schematic | Extraction |
|---|---|---|---|
| 9 | 512 | 500.958 | 496.007 |
| 8 | 256 | 250.481 | 247.892 |
| 7 | 128 | 125.239 | 123.852 |
| 6 | 64 | 62.619 | 61.982 |
| 5 | 32 | 31.309 | 31.145 |
| 4 | 16 | 15.654 | 15.571 |
| 3 | 8 | 7.806 | 7.735 |
| 2 | 4 | 3.903 | 3.861 |
| 1 | 2 | 1.951 | 1.917 |
| 0 | 1 | 0.976 | 1.006 |

| Figure at tt | Schematic | Extraction | Run |
|---|---|---|---|
| Differential top-plate parasitic, adc_model log | 2.21% | 3.23% | adc_model |
| Gain error, sum of the weights against 1023/1024 | -2.16% | -3.13% | adc_model |
| dac_dnl_lsb | 0.047 LSB | 0.345 LSB | adc_model |
| dac_dnl_lsb at ss_cold and ff_hot | | 0.362 and 0.317 LSB | adc_model |
| sndr_db, 4096 samples at -0.5 dBFS | 60.72 dB | 60.33 dB | adc_model |
| sndr_db at ss_cold and ff_hot | | 60.75 and 59.71 dB | adc_model |
| Codes of the eight DC inputs (-840 to 840 mV) | 23 162 302 441 581 721 860 1000 | 18 159 300 441 582 722 863 1005 | adc_dc |
| inl_lsb | 0.714 LSB | 1.000 LSB | adc_dc |
| gain_error_pct | 2.23% | 3.27% | adc_dc |
| model_diff_lsb | 1 LSB | 1 LSB | adc_dc |
| power_uw and vref_power_uw | 2.839 and 0.374 uW | 2.864 and 0.467 uW | adc_dc |
| top_parasitic_pct, dac bench with the 2 x 1 um comparator load | 1.78% | 2.81% | dac |
| dac_top_parasitic, drawn DAC alone with a MIM load of about 12 fF | | 2.48% (2.33% ss_cold, 2.67% ff_hot) | dac_layout |

The runs were `signoff sim signoff/eurysar.toml adc_model --corner tt --samples 0 -j 1` (47 CPU-seconds) and `signoff sim signoff/eurysar.toml adc_dc --corner tt --samples 0` (882 CPU-seconds) for the extraction, the same commands on the copied configuration for the schematic (adc_dc took 981 CPU-seconds there, on the same loaded machine), `signoff sim signoff/eurysar.toml dac --corner tt,ss_cold,ff_hot` and `signoff run signoff/eurysar_dac.toml`. The block decks of adc_model read the extracted DAC through $SIGNOFF_NETLIST, as the cells.spice of the run shows (the `dac` subcircuit with its 117 cap_cmim units and the wiring capacitors).

The larger top-plate parasitic costs about 1% of the convertible range, and the weights' spread costs 0.4 dB of SNDR, almost all of it in the model's mismatch term (0.0138 LSB² against 0.0002 LSB²).

The INL of the eight DC inputs rose from 0.71 to 1.0 LSB, within the 2 LSB row, and the model still agrees with the transistors within 1 LSB at tt. At ff_hot the same run on the extraction (865 CPU-seconds) gave codes 17 to 1005, inl_lsb 0.571, gain_error_pct 3.38, model_diff_lsb 1 and power_uw 3.966, which is within the 4 uW stretch by 0.03 uW. At ss_cold (862 CPU-seconds) it gave codes 19 to 1004, inl_lsb 0.571, gain_error_pct 3.06, model_diff_lsb 1 and power_uw 2.214. The larger VREF power comes from the bottom plates' extracted wiring.
