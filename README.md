# eurysar

eurysar is a 10-bit, 100 kS/s fully differential successive-approximation ADC hard macro on IHP SG13G2, for the telemetry channel of a power-management chip. It runs from one 1.08 to 1.32 V supply over -40 to 90 C. Each input swings 0 to 0.9 V around 0.45 V, so the differential full scale is ±0.9 V against the 0.9 V bench reference and one LSB is 1.758 mV. A 1.6 MHz clock gives 16 cycles per conversion.

Its aim is a small spread over corners rather than peak figures. The comparator's PMOS devices share one n-well (NWELL), and a replica of the comparator's input pair and tail, running at one eighth of the current, drives that well through a five-transistor OTA. The loop holds the replica's common-source node at a headroom target below the supply, so the comparator tail keeps its headroom at slow, cold, low supply with no bias margin and no trim. SG13G2 allows forward body bias only, so the well stays between the supply and a clamp 0.4 V below it.

## Block diagram

```
 VINP -> sampler --VTOPP--+------------------+
                          |                  v
                      dac (P) <- DP[9:0]   comparator_core --COMP--> sar_logic --> DOUT[9:0], DVALID
                          |                  ^   (comparator,           |  SAMPLE, COMP_CLK,
 VINN -> sampler --VTOPN--+------------------+    well bias)            |  DP[9:0], DN[9:0]
                      dac (N) <- DN[9:0]         | NWELL                v
                                                 +--> test_mux --> TEST_OUT (TEST_SEL)
 IREF, VREF, EN --> well bias: mirror, replica, OTA, reference, clamp, VCM divider
```

| Block | Cell | Contents |
|---|---|---|
| Sampler | `sampler` | Bootstrapped NMOS T-switch whose middle node is held at VCM during hold |
| DAC | `dac` | Split cap_cmim array, 6-bit main and 4-bit sub with a bridge capacitor, bottom-plate switches to VREF and VSS |
| Comparator core | `comparator_core` | Double-tail comparator with an SR latch, and the well bias that drives its shared n-well |
| Test mux | `test_mux` | Transmission gate from NWELL to TEST_OUT, parked at VDDA while deselected |
| Controller | `sar_ctrl` | Synchronous SystemVerilog SAR logic, simulated in ngspice through d_cosim and Verilator |
| Top | `eurysar` | Schematic that joins the blocks, included by the testbenches |

## Results

All figures come from one sign-off run (`make test` on a clean clone, 12.4 minutes on 8 cores). The comparator core is drawn, so every testbench simulates its extraction (capacitance only). The sampler, DAC and test mux stay schematics with estimated wire loads. The rows that the specification judges on the model are not built.

<!-- table: results -->
| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| INL of eight DC inputs, endpoint fit (LSB) | at most 2 | 0.71 | 0.86 | 0.57 |
| INL, 3 mismatch samples (LSB) | at most 2 | 0.57 to 0.86 | | |
| Offset before trim (LSB) | reported | 0.0 | -0.5 | -0.5 |
| Gain error before trim (%) | reported | 2.23 | 2.12 | 2.33 |
| VDDA power at 100 kS/s (uW) | at most 8 at tt (4 stretch) | 2.84 | 2.19 | 3.94 |
| Comparator first-stage current, 5 mismatch samples (uA) | within 15% of tt | 0.495 to 0.520 | 0.480 to 0.510 | 0.504 to 0.526 |
| Comparator input noise, estimate from .noise (uV rms) | | 227 | 166 | 305 |
| Well loop phase margin, least (deg) | at least 55 | 71.1 | 70.9 | 80.0 |
| Well settling after enable, longest (us) | at most 50 | 33.4 | 38.8 | 29.4 |
| Well settling, 5 mismatch samples (us) | at most 50 | | 37.6 to 40.7 | |
| Railed well error, test pin idle and selected (mV) | at most 10 | 2.81 | 3.91 | 7.39 |
| Railed well error, 5 mismatch samples (mV) | at most 10 | 8.57 | 9.49 | 7.41 |
| Test pin error against NWELL (mV) | at most 5 | 0.07 | 0.28 | 0.05 |
| SNDR at -0.5 dBFS (dB) | at least 56 | not built | not built | not built |
| Model against transistor codes (LSB) | at most 1 | not built | not built | not built |
<!-- end table -->

The comparator current spreads from -4.8% to +4.4% of its typical value (0.504 uA). The drawn core passes the kit's DRC with no error and matches its schematic in LVS, and its own configuration, `signoff/eurysar_core.toml`, signs it off. The datasheet is `doc/datasheet.md`, the crossings of the ranges are in `doc/crossings.md`, and `signoff/pending` lists every open item with its reason.

The sign-off run took 4,501 CPU-seconds for `signoff/eurysar.toml` and 148 for `signoff/eurysar_core.toml`, about 77 CPU-minutes in all, which is over the 60 CPU-minutes that CI is budgeted for. The six whole-converter runs take 34 of them. `make test` prints both figures.

## Using it

The project needs the `signoff` command, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

It also needs ngspice with XSPICE and d_cosim, xschem, Magic, KLayout, Verilator, Tcl 8.6, GNU time and the IHP SG13G2 PDK under `$PDK_ROOT`.

The datasheet's plots (`make plots`) also need gnuplot and ImageMagick, which you can install with `apt-get install gnuplot-nox imagemagick`.

To convert the eight DC inputs at the typical corner and print the codes (about 5 minutes on one core):

```
make convert
```

To run one testbench at one corner while you design:

```
make sim BENCH=comparator CORNER=ss_cold
```

Longer runs stay outside CI: `make dc_mismatch` (DC linearity with mismatch at ss_cold and ff_hot), `make supply_sweep` (the lowest supply that holds the comparator current at ss_cold, with and without the well loop), `make crossings` (each block's shortest testbench at the crossings of the ranges, written to `doc/crossings.md`) and `make plots` (the layout picture).

To build everything and run the tests and the whole sign-off:

```
make test
```

`make test` netlists the schematics with xschem, draws the comparator core with Magic, verilates the controller for d_cosim, runs the project's own tests (`tests/`), then `signoff run` on `signoff/eurysar.toml` and `signoff/eurysar_core.toml`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Schematics and symbols of every block, with the reasons for sizes beside the devices |
| `layout/` | Magic Tcl script that draws the comparator core |
| `rtl/` | The controller, its d_cosim wrapper and the SPICE subcircuit that runs it |
| `benches/` | ngspice testbenches and the Tcl scripts that compute figures from them |
| `signoff/` | The sign-off configuration, the specification's limits and the pending list |
| `tests/` | Tests of the project's own scripts, with their inputs in `tests/cases/` |
| `doc/` | Datasheet (`doc/datasheet.md`), design review table and design notes, one for each design failure met |
