# eurysar datasheet

eurysar is a 10-bit, 100 kS/s fully differential SAR ADC hard macro for IHP SG13G2. It samples each input on the top plate of a split-capacitor DAC through a bootstrapped NMOS T-switch, compares the two top plates with a double-tail dynamic comparator, and resolves one bit per clock cycle under a synchronous controller. The comparator's PMOS devices share one n-well, NWELL, whose voltage is set by a replica loop so that the comparator's tail keeps its headroom over process, supply and temperature without a bias margin or a trim.

This release is a schematic-level first cut. Every figure below comes from ngspice on the schematics with estimated wire loads, not from an extracted layout, and the dynamic figures (SNDR) are not available yet because the real-number model is not built.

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
| DVALID | out | High for one cycle when DOUT changes |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 90 C |
| Differential full scale | ±VREF (±0.9 V), 1 LSB = 2·VREF/1024 = 1.758 mV |
| Clock | 1.6 MHz, 16 cycles a conversion, 100 kS/s |
| Enable to first valid result | 128 cycles (80 us) |

## Conversion

A conversion takes 16 clock cycles. SAMPLE is high for cycles 0 to 3, and the top plates track the inputs. SAMPLE falls on a falling clock edge half a cycle before the first decision. In cycles 4 to 13 the comparator evaluates while CLK is high, its SR latch holds the decision, and the controller registers it on the falling edge and moves the DAC, which settles while CLK is low. DOUT is updated and DVALID pulses in cycle 14, and the DAC returns to its mid-code state in cycle 15.

The ideal output code is `512 + (VINP - VINN) / LSB`, rounded down and limited to 0 to 1023, so the mid transition lies at a differential input of 0 V. Offset and gain error are quoted against this line, with each code taken at the centre of its bin.

After EN rises, the controller converts but holds DVALID low for 128 cycles, until the well loop has settled. Read DOUT only while DVALID is high.

## Performance

All figures are from the sign-off run of `make test` on a clean clone, on the schematics with estimated wire loads (ngspice, transistors). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 90 C, passives bcs).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| INL, eight DC inputs (LSB) | endpoint fit, -0.84 to 0.84 V | 0.86 | 0.00 | 0.43 | at most 2 |
| Offset (LSB) | before trim | -0.5 | 0.0 | 0.0 | |
| Gain error (%) | before trim | 1.91 | 1.81 | 2.02 | |
| VDDA power (uW) | 100 kS/s | 2.52 | 2.31 | 7.67 | at most 8 at tt |
| VREF power (uW) | 100 kS/s | 0.37 | 0.34 | 0.45 | |
| Comparator first-stage current (uA) | 5 mismatch samples | 0.489 to 0.506 | 0.482 to 0.501 | 0.479 to 0.495 | within 15% of tt |
| Comparator decision time (ns) | 0.88 mV input | 22.2 | 29.3 | 15.5 | at most 312 |
| Well loop phase margin (deg) | least over points and loops | 74.3 | 67.1 | 85.1 | at least 55 |
| Well settling (us) | from EN to within 1 mV | 32.4 | 38.4 | 26.5 | at most 50 |
| Railed well error (mV) | pin idle and selected | 0.64 | 2.35 | 7.02 | at most 10 |
| Railed well error (mV) | 5 mismatch samples | 5.09 | 4.60 | 8.50 | at most 10 |
| Test pin error (mV) | 10 MOhm and 20 pF load | 0.08 | 0.28 | 0.05 | at most 5 |
| NWELL shift with the pin selected (mV) | | -25.9 | -0.1 | -2.2 | |
| Hold droop (LSB) | 6.25 us, inputs at 25 mV and 0.875 V | 0.002 | 0.003 | 0.133 | at most 0.25 |
| Top-plate parasitic (%) | against 64 Cu | 1.78 | 1.46 | 2.19 | at most 4 |

At tt the well regulates and the railed-well figure comes from IREF stepped up until the clamp holds the well. At ss_cold the well rests at the clamp and at ff_hot at the supply. Only the typical power is specified. The ff_hot figure has not been broken down by block yet.

![DC transfer and deviation from the endpoint line at each corner](plots/transfer.png)

The plot is made by `doc/plots/transfer.tcl` from the adc_dc run logs of the sign-off run named above.

## Well bias and test pin

The well loop regulates near the typical corner, rests at VDDA at fast and hot corners and rests at the clamp, VDDA - (4/9)·VREF, at slow and cold ones. Setting TEST_SEL high routes NWELL to TEST_OUT. Note that the 10 MOhm test load draws current from the well, so a regulating well moves by up to a few tens of mV while the pin is selected (`nwell_shift_mv` in the table). A railed well stays within the rail limit with the pin selected. Keep TEST_SEL static during conversions.

## Limitations of this release

- The comparator core is not drawn yet, so no figure is from an extracted layout.
- SNDR, the model agreement and the controller's flow, slack and testbenches are not available yet.
- The list of open items, with reasons, is `signoff/pending`.
