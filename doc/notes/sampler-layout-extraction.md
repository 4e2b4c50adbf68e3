# Sampler: schematic against extraction

The drawn sampler (layout/sampler.tcl, build/gds/sampler.gds) is 34.9 x 37.7 um (1,316 um²). The boost capacitor sits above two device rows. The PMOS row holds the clock inverters in a well on VDDA and, at its right end, M7 and M9 in a well of their own on BOOST_TOP. The NMOS row holds the clock logic, the boost switches and the gate discharge, and it ends with the T-switch (M16, M20, M17, M22, M18, M23, M19) and a VSS tap. No column and no clock or boost track runs past M17, so the only nets beside STACK1, STACK2 and VOUT are MID, VIN, VCM and VSS. Every port and every net that a testbench probes is labelled on its Metal3 track. The picture is doc/plots/layout_sampler.png.

Every testbench now simulates the extraction, because the `sampler` cell has its layout key in signoff/eurysar.toml, and the schematic has lost its estimated wire loads (C2 to C10). `signoff run signoff/eurysar_sampler.toml` passes DRC, LVS and its one row, and catches its planted fault (M7 and M9 in the VDDA well) by LVS.

## Extracted wiring

Magic extracts 51.7 fF of wiring capacitance. The nodes that set the charge on the held top plate carry:

| Node | Extraction | Schematic estimate | Largest coupling to a clock or boost net |
|---|---|---|---|
| VOUT | 0.68 fF | 2 fF | GATE, 3 aF |
| STACK1 | 1.44 fF | none | GATE, 17 aF |
| STACK2 | 1.75 fF | none | GATE, 14 aF |
| MID | 2.04 fF | 1 fF | GATE, 62 aF |
| GATE | 7.28 fF | 3 fF | |
| BOOST_BOTTOM | 10.96 fF | 2 fF | |

BOOST_BOTTOM includes the MIM bottom plate's own capacitance to the substrate, which the estimate left out. The first layout had 13 fF on GATE and 3.4 fF from GATE to HOLD_LATE (layout-sampler-gate-coupling.md).

## Figures

The schematic runs used the sampler as it was before the layout, with its wire loads, through copies of the two configurations whose `sampler` cell names that netlist. Both hold the extracted DAC and core.

| Figure | Run | Schematic | Extraction |
|---|---|---|---|
| Edge step on the top plate at 0.9 V, 25 mV and 0.875 V, tt | sampler_layout | -0.241, -0.203, -0.240 mV | -0.175, -0.191, -0.175 mV |
| The same at ff_hot | sampler_layout | -0.286, -0.165, -0.284 mV | -0.259, -0.295, -0.259 mV |
| Sampler offset in the model, tt | adc_model | -0.132 LSB | -0.106 LSB |
| Tracking error after a full-scale step, tt | sampler | 2.4e-05 LSB | 2.6e-05 LSB |
| Sampler lag, tt | adc_model | 23.3 ns | 23.8 ns |
| Differential droop, tt and ff_hot | sampler | 0.00046 and 0.126 LSB | 0.00011 and 0.144 LSB |
| Hold droop with the comparator clocking, tt and ff_hot | hold | 0.00085 and 0.157 LSB | 0.0039 and 0.166 LSB |
| Junction bias, tt and ff_hot | sampler | 0.162 and 0.155 V | 0.183 and 0.169 V |
| Junction bias, drawn sampler alone, tt, ss_cold and ff_hot | sampler_layout | 0.160, 0.191 and 0.159 V | 0.184, 0.200 and 0.171 V |
| Top-plate parasitic, tt | adc_model | 3.16% | 3.07% |
| sndr_db, tt | adc_model | 60.36 dB | 60.30 dB |

On the extraction, the other corners gave droop 0.0016 LSB and junction bias 0.195 V at ss_cold (sampler), hold droop 0.0050 LSB at ss_cold, idle_sampler_ua 0.0013, 0.00019 and 0.0215 uA, and sndr_db 60.30, 60.66 and 59.78 dB at tt, ss_cold and ff_hot. The dac testbench on the extraction gave top_parasitic_pct 2.72, 2.26 and 3.32% at tt, ss_cold and ff_hot, against 2.81, 2.34 and 3.4% in the datasheet's run on the schematic sampler (commit a594bbb), and settle_lsb at most 0.0008 LSB. Every sampler row meets.

The edge step is almost common mode, and it varies less with the input on the extraction (0.016 mV across the three inputs at tt against 0.038 mV). The droop at ff_hot is larger on the extraction. The drawn diffusion of each 0.15 um device is 0.10 um² against the schematic's default of 0.051 um², so VOUT and the stack nodes carry about twice the junction leakage. That is the likely cause, but it was not tested apart.

## Dummy diffusion in the extraction

Magic gives each stack dummy (M22, M23), whose drain and source are one net, a source of 0.97 um² and 9.56 um and a drain of 0.10 um² and 1.34 um, where the same device on two nets gets 0.10 um² and 1.34 um on each side. Each stack node therefore carries about 0.87 um² of junction that is not drawn. With both dummies set back to 0.10 um² and 1.34 um by hand, the same decks at ff_hot gave a differential droop of 0.157 LSB (sampler) and a hold droop of 0.177 LSB (hold) against 0.144 and 0.166 LSB, and the junction bias did not change. The rows are judged on Magic's netlist, so they read about 0.01 LSB low at ff_hot.

## Commands

`signoff sim signoff/eurysar.toml BENCH --corner CORNER -j 1 --out build/sim/extracted/BENCH/CORNER` for the sampler, hold and idle testbenches, the same with `--samples 0` for adc_model, and `signoff sim signoff/eurysar_sampler.toml sampler_layout --corner CORNER -j 1`. At tt these took 10, 112, 10 and 54 CPU-seconds, at ss_cold 18, 177, 17 and 92, and at ff_hot 17, 164, 14 and 86. The dac testbench took about 25 CPU-seconds a corner and sampler_layout about 4.
