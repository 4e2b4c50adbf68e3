# eurysar datasheet

eurysar is a 10-bit, 100 kS/s fully differential SAR ADC hard macro for IHP SG13G2. It samples each input on the top plate of a split-capacitor DAC through a bootstrapped NMOS T-switch, compares the two top plates with a double-tail dynamic comparator, and resolves one bit per clock cycle under a synchronous controller. The comparator's PMOS devices share one n-well, NWELL, whose voltage is set by a replica loop so that the comparator's tail keeps its headroom over process, supply and temperature without a bias margin or a trim.

In this release the comparator core (the comparator with its well bias) is drawn, and every figure that involves it comes from its extracted layout (capacitance only). The sampler, the DAC and the test mux are schematics with estimated wire loads. The dynamic figures come from a real-number model of the converter (`model/`), whose parameters are measured by block runs of the same corner and mismatch sample, and the controller is signed off through the stock OpenROAD flow with the sg13g2_stdcell library.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | Controller supply, the same rail on the chip |
| VSS | ground | |
| VINP, VINN | analog in | 0 to 0.9 V each, common mode 0.45 V |
| VREF | analog in | 0.9 V reference: DAC full scale, VCM, headroom target and clamp level |
| IREF | analog in | 0.5 uA reference current, drawn out of the pin |
| CLK | in | 1.6 MHz clock |
| RST_N | in | Asynchronous reset, active low |
| EN | in | Enables the bias, the well loop and conversions |
| TEST_SEL | in | Static, routes NWELL to TEST_OUT |
| TEST_OUT | analog out | Test pin, for a 10 MOhm and 20 pF load |
| DOUT[9:0] | out | Offset-binary result |
| DVALID | out | High for one cycle when DOUT holds a valid result |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 90 C |
| Differential full scale | ±VREF (±0.9 V), 1 LSB = 2·VREF/1024 = 1.758 mV |
| Clock | 1.6 MHz, 16 cycles a conversion, 100 kS/s |
| Enable to first valid result | 128 cycles (80 us) |

## Conversion

| Cycle | Action |
|---|---|
| 0 to 3 | SAMPLE high, both top plates track the inputs |
| 4 to 13 | One decision a cycle: the comparator evaluates while CLK is high, and the controller registers the decision on the falling edge and moves the DAC |
| 14 | DOUT updated, DVALID high once the well has settled |
| 15 | Spare, the DAC returns to the mid-code state |

A conversion takes 16 clock cycles. SAMPLE is high for cycles 0 to 3, and the top plates track the inputs. SAMPLE falls on a falling clock edge half a cycle before the first decision. In cycles 4 to 13 the comparator evaluates while CLK is high, its SR latch holds the decision, and the controller registers it on the falling edge and moves the DAC, which settles while CLK is low. DOUT is updated and DVALID pulses in cycle 14, and the DAC returns to its mid-code state in cycle 15.

The ideal output code is `512 + (VINP - VINN) / LSB`, rounded down and limited to 0 to 1023, so the mid transition lies at a differential input of 0 V. Offset and gain error are quoted against this line, with each code taken at the centre of its bin.

After EN rises, the controller converts but holds DVALID low for 128 cycles, until the well loop has settled. Read DOUT only while DVALID is high.

## Performance

All figures are from the sign-off run of `make test` on a clean clone. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 90 C, passives bcs). The view column says what made each figure. *schematic* means ngspice on transistors, with the drawn core's extraction wherever the testbench holds the core and the other blocks as schematics. *model* means the real-number model, and *RTL* and *routed* the controller's testbenches and flow. A range gives the least and greatest over the mismatch samples.

<!-- table: performance -->
| Parameter | Condition | View | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| INL, eight DC inputs (LSB) | endpoint fit, -0.84 to 0.84 V | extracted and schematic | 0.71 | 0.86 | 0.57 | at most 2 |
| INL with mismatch (LSB) | 3 samples | extracted and schematic | 0.57 to 0.86 | | | at most 2 |
| Offset (LSB) | before trim | extracted and schematic | 0.0 | -0.5 | -0.5 | |
| Gain error (%) | before trim | extracted and schematic | 2.23 | 2.12 | 2.33 | |
| VDDA power (uW) | 100 kS/s | extracted and schematic | 2.84 | 2.19 | 3.94 | at most 8 at tt |
| Comparator first-stage current (uA) | 5 mismatch samples | extracted | 0.495 to 0.520 | 0.480 to 0.510 | 0.504 to 0.526 | within 15% of tt |
| Comparator decision time (ns) | 0.88 mV input | extracted | 94.0 | 123.1 | 68.4 | at most 312 |
| Comparator input noise (uV rms) | estimate from .noise | extracted | 227 | 166 | 305 | |
| Tail margin over saturation (mV) | during integration | extracted | 266 | 109 | 412 | at least 0 |
| Well loop phase margin (deg) | least over points and loops, pin idle and selected | extracted and schematic | 71.1 | 70.9 | 80.0 | at least 55 |
| Well settling (us) | from EN to within 1 mV, ripple included | extracted and schematic | 33.4 | 38.8 | 29.4 | at most 50 |
| Well settling (us) | 5 mismatch samples | extracted and schematic | | 37.6 to 40.7 | | at most 50 |
| Railed well error (mV) | pin idle and selected | extracted and schematic | 2.81 | 3.91 | 7.39 | at most 10 |
| Railed well error (mV) | 5 mismatch samples | extracted and schematic | 8.57 | 9.49 | 7.41 | at most 10 |
| Test pin error (mV) | 10 MOhm and 20 pF load | extracted and schematic | 0.07 | 0.28 | 0.05 | at most 5 |
| Hold droop (LSB) | 6.25 us, inputs at 25 mV and 0.875 V, comparator clocking | extracted and schematic | 0.001 | 0.005 | 0.164 | at most 0.25 |
| Top-plate parasitic (%) | against 64 Cu | schematic | 1.78 | 1.46 | 2.19 | at most 4 |
<!-- end table -->

At tt the well regulates, and the railed-well figure comes from IREF stepped up until the clamp holds the well. At ss_cold the well rests at the clamp and at ff_hot at the supply. Only the typical power is specified. With the mismatch samples at ss_cold and ff_hot of `make dc_mismatch`, the INL stays between 0.57 and 0.86 LSB and the offset between -4 and +1 LSB (5 of 6 runs, because one ss_cold sample stopped with a timestep too small).

The model agrees with the transistor codes within 1 LSB at tt and ss_cold, and differs by 2 LSB at the lowest input at ff_hot, which is over the 1 LSB limit and stays open (`signoff/pending`).

![DC transfer and deviation from the endpoint line at each corner](plots/transfer.png)

The transfer plot is made by `make plots` (`doc/plots/transfer.tcl`) from the adc_dc runs named in its title.

## Power by block

After a ramped power-up with EN high, the clock stopped and TEST_SEL low (`idle` testbench):

<!-- table: power -->
| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| Both samplers (uA) | 0.0013 | 0.0003 | 0.022 |
| Both DACs (uA) | 0.0003 | 0.0000 | 0.031 |
| Comparator core with the well bias (uA) | 2.14 | 1.85 | 2.56 |
| Test mux (uA) | 0.0015 | 0.0001 | 0.047 |
| VDDA power (uW) | 2.57 | 2.00 | 3.51 |
<!-- end table -->

The well bias takes almost all of it. The plan puts the replica, OTA, reference and clamp at 1.8 uW of the 3.0 uW budget, which is the price of the loop. The controller's power comes from VDDD and is reported beside the analog figures. It is taken from the routed netlist at the typical library, with activity from an RTL run of ten conversions, and most of it is in the registers' clock pins.

## SNDR

The SNDR row comes from the real-number model at every corner and over ten mismatch samples at each. Every `adc_model` run first simulates the blocks at its corner and sample: the comparator core held in integration gives the offset (from the first stage's balance in a DC sweep) and the input noise, and both samplers and DACs, with the drawn core on the top plates, give each bit's weight, the top-plate parasitic, the sampler's transfer and its droop. The kit's cap_cmim mismatch enters once, through ngspice's draw, and the model draws none of its own. The model then converts a coherent -0.5 dBFS sine at 409 cycles in 4096 samples (9.99 kHz at 100 kS/s), and each run's log prints the SNDR with its terms (quantization, noise, mismatch and distortion) in LSB².

The comparator noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the core is held at the operating point that it passes halfway through the integration window and its `.noise` is integrated over that window. The window is timed on a 20 mV decision, which is shorter than at small inputs, so the estimate errs high. Latch noise is not included, and neither is the latch's share of the offset. The model draws the noise as a Gaussian for every decision.

![Model output spectrum at tt, matched devices](plots/spectrum.png)

## What the well loop buys

The comparator testbench runs once with EN high and once with EN low, where the well rests at VDDA. The rows with the loop range over five mismatch samples.

<!-- table: comparator -->
| Corner | Current, loop / VDDA (uA) | Decision time, loop / VDDA (ns) | Tail margin, loop / VDDA (mV) |
|---|---|---|---|
| tt | 0.504 / 0.500 | 94.0 / 95.9 | 266 / 236 |
| ss_cold | 0.490 / 0.483 | 123.1 / 127.4 | 109 / 56 |
| ff_hot | 0.512 / 0.512 | 68.4 / 68.4 | 412 / 412 |
<!-- end table -->

![Comparator first-stage current at each corner with and without the well loop, against the typical value and its 15% band](plots/comparator_current.png)

At ff_hot the well rests at VDDA either way. At ss_cold the loop holds the well at its clamp and doubles the tail's margin over saturation. The current holds the specification's band at all three corners without the loop, so the loop buys supply headroom rather than the corner figures. At ss, -40 C, `make supply_sweep` on the schematic core found the current within 15% of typical down to 0.975 V with the well at VDDA and down to 0.90 V with the loop. Without the loop you would need about 75 mV more supply, or a bias margin, for the same spread. The loop costs the replica, OTA, reference and clamp, most of the comparator core's current in the power table.

The mean and 3 sigma of the first-stage current and of the first stage's offset over 30 mismatch samples at each corner are in `doc/spread.md`, which `make spread` writes from its own runs of the comparator testbench and of the comparator block runs of `adc_model`. The offset there is the first stage's balance, without the latch.

## Layout

![Comparator core layout](plots/layout.png)

The comparator core is 194.7 x 130.3 um (25,377 um²). The input pair is common-centroid with dummies and the replica's pair sits beside it in the same NWELL. The tail and the mirror diode are interleaved. The picture is made by `make plots`.

## Schematics

Pictures of the redrawn schematics are in `doc/schematics/` (`make schematic_images`). Each redrawn schematic netlists to the same devices and connections as the label-only drawing before it, as netgen showed (doc/notes/schematic-redraw.md).

## Crossings

Each block's shortest testbench ran once at the crossings of the ranges (ss at -40 C and 1.32 V, ff at 90 C and 1.08 V, and the passives against the transistors), with the results in `doc/crossings.md`. At ss, -40 C, 1.32 V the DAC's sub-array node dips to -0.106 V against the -0.1 V of the project's own row, which is listed as open.

## Well bias and test pin

The well loop regulates near the typical corner, rests at VDDA at fast and hot corners and rests at the clamp, VDDA - (4/9)·VREF, at slow and cold ones. Setting TEST_SEL high routes NWELL to TEST_OUT. Note that the 10 MOhm test load draws current from the well, so a regulating well moves by up to a few tens of mV while the pin is selected (-27.7 mV at tt, -0.1 mV at ss_cold and -2.3 mV at ff_hot in the `test_mux` testbench). A railed well stays within the rail limit with the pin selected. Keep TEST_SEL static during conversions.

![NWELL, VS and VHT after EN at each corner, with VREF set for the three-quarter point (well_settle testbench)](plots/well_start.png)

## Limitations of this release

- The sampler, the DAC and the test mux are schematics with estimated wire loads.
- The model agrees with the transistors within 1 LSB at tt and ss_cold but not at ff_hot (2 LSB). It leaves out the latch's offset and the top plates' nonlinearity.
- The comparator decides the sign of a 0.88 mV input correctly with matched devices. With mismatch its offset (about 8.4 mV 3 sigma from the first stage alone) shifts the converter's offset, which you can trim off.
- One extracted ss_cold mismatch sample settles in 40.7 us, inside the 50 us limit but past the loop's own 40 us aim.
- The controller's power is larger than the analog power.
- The list of open items, with reasons, is `signoff/pending`.
