# Well settling with the test pin selected

## Failure

With TEST_SEL high the pin's 20 pF and 10 MOhm hang on NWELL through the mux's transmission gate, beside the well's own capacitance (CNW, CCC and the comparator's junctions, about 13 pF). The loop's unity-gain frequency fell from 29 to 36 kHz to 12 to 13 kHz (`well_loop` at tt), and its step after EN took about twice as long. The enable steps of `well_loop` and `well_settle` run with the pin idle, so no row judged it.

`well_select` steps EN with the pin selected from the start, at the three-quarter point found with the pin selected, 80 us long. At commit 54c3d34 (extracted core and mux, one run a corner with `signoff sim`) it gave:

| Corner | Settling (us) |
|---|---|
| tt | 58.71 |
| ss_cold | 61.84 |
| ff_hot | 52.65 |
| ss, 1.32 V, -40 C, passives wcs | no figure: the transient stopped with a timestep too small at 61.6 us |
| ff, 1.08 V, 90 C, passives bcs | 52.70 |

A 100 us copy of the bench over all three points gave 8 to 20 us less at the quarter and half points at every corner, and 51.84 and 61.21 us at the quarter and half points at ss, 1.32 V, -40 C, so the bench steps the three-quarter point alone.

## Cause

The loop is nearly first order: its low-frequency gain is only 6 to 10 dB, and its closed-loop pole is the OTA's transconductance through the replica's body-effect gain over the well's capacitance. The pin triples that capacitance, so the linear part of the step took a time constant of about 10 us against 3 to 4 us, and the OTA's 0.9 uA tail also slewed three times the charge.

## Attempts

| Change | Result | Why it was not taken |
|---|---|---|
| A larger OTA tail in all modes | Not drawn: 9 more units would add about 1 uA where `idle_core` already read 2.78 uA at ff_hot against 3 uA | The row's limit |
| 9 tail units switched in by TEST_SEL, the rail boost's sink MB2 doubled with them (MB2X 0.5/4 um) | 51.8 us at ss, 1.32 V, -40 C, quarter point. The main step settled by 25 us, but the boost's BZ node sagged 0.29 V below VDDA, because MB1's copy of MO1 exceeded the doubled sink by 10.6 nA against MB7's 11 nA dead zone. MB6 then added 37 nA to the well, which dipped 5 mV and recovered over 20 us | The boost must stay off wherever the well regulates |
| The same with MB2X 0.75/4 um | 45.0 us at ss, 1.32 V, -40 C and 39.3 us at tt, three-quarter point | Only 5 us inside the limit at the slowest crossing |
| 18 tail units and MB2X 1.5/4 um, switched by TEST_SEL at once | 25.6 to 35.6 us at the five corners, but `test_select_undershoot` read -50.6 mV at ss_cold against -10 mV | Where the clamp holds the well it must source the OTA's whole sink current, and its Miller-compensated amplifier could not follow a 1.8 uA step |
| The same with MTS's gate ramped by an ideal source | -9.6 mV with a ramp of 9 mV/us, -4.4 mV with 4.5 mV/us | Taken as a ramp of a few mV/us, drawn below |
| The drawn ramp with MRC 0.15/16 um or 0.15/8 um | -1.8 mV, with the tail in only about 220 us after TEST_SEL, or -4.9 mV | 0.15/12 um lies between them |

The boost's currents come from operating points of the schematic with the pin selected (a scratch deck beside `well_devices`), and the other figures from scratch copies of `well_select` and `test_mux` on the extraction.

## Fix

While TEST_SEL is high, MTS (2/0.13 um) switches MOTX, 18 more tail units in six 3 um fingers, beside MOT, so that the OTA's tail and transconductance grow with the capacitance and the loop keeps its unity-gain frequency. MOTX carries 2.3 uA at tt, 2.4 times MOT's 0.98 uA, because its wide fingers carry more current a um than MOT's 1 um ones (schematic operating point at the half point). MB2X, three times MB2, joins the boost's sink through its own switch MTS2 (0.5/0.13 um) on the same gate, so that the boost's sink grows four times while the tail grows 3.4 times, because the test load raises MO1's share of the tail. While the pin is idle MPU1 (0.3/0.13 um) holds TSW at VDDA and MSH2 (0.3/0.13 um) ties TSW2 to BY, so that MOTX and MB2X pass nothing and neither node floats. MTS's gate TG is charged from VBP through MRC (0.15/12 um) into CTS (18 x 18 um), so that the test tail comes in over tens of us after TEST_SEL rises while the tails run, and the inverter MSP, MSN and MRD reset TG at once when it falls. While the tails are off or starting, MFP charges TG at once (well_select-start.md). The OTA's pair is 8/1 um, twice its earlier width, so that it stays in weak inversion with the larger tail. The core therefore draws about 2.3 uA more at tt while the pin is selected. TEST_SEL is a new port of `comparator_core` and `well_bias`, joined to the pin at the top level, and the core grows from 25,377 to 28,973 um², mostly because CTS needs a shelf of its own.

## Mismatch

The CI run at commit 47a9518 (clean clone, the test tail with one switch and the 4/1 um pair) met the new rows but failed three mismatch rows, with samples that are new draws, since the extraction's device order changed:

- `well_rail_mismatch`: 10.94 mV at tt, sample 2, IREF tripled, pin selected, where the well regulated 10.9 mV above VCL instead of resting at the clamp (4.2 mV with the pin idle).
- `well_settle_mismatch`: no figure at ss_cold, sample 2. The rail boost came on where the well regulates, its rectifier node BZ fell from VDDA to VDDA - 0.29 V over 60 us, and the well settled only about 70 us after enable (a 150 us copy of the run).
- `dc_inl_mismatch`: at tt, sample 2, `adc_dc` stopped with a timestep too small at 50.7 us.

Operating points of the same extraction with its device sizes edited, over 40 mismatch draws, gave the causes. With one switch, MOTX and MB2X joined OT to BY through the floating TSW while the pin was idle, and 13 nA ran into BY at ff, 1.08 V, 90 C, where MB5 then carried 0.33 nA where the well regulates. With its own switch for MB2X, 0.11 nA. With IREF tripled at tt the 4/1 um pair, driven by the larger tail, left the well up to 36.1 mV from the clamp with the pin selected (7 of 40 draws above 10 mV) and 10.25 mV with it idle; at 8/1 um, 8.82 and 8.77 mV. Both changes are in the fix above. After them, `make crossings` stopped `adc_dc` at sf, -40 C, 1.32 V with a timestep too small at 15.05 us, as `adc_dc` had at tt, sample 2. A 20 us copy of that run passed with 100 MOhm from TSW and TSW2 to VDDA, and also to VSS, and stopped at 15.05 us without them, so the floating switched sources were the cause. Held at VDDA, TSW2 let MB2X pass 25 nA from VDDA into BY at ss_cold (operating point of the extraction), so MSH2 ties it to BY instead, and MPU1 holds TSW at VDDA. In the same draws the boost still came on where the well regulates in 1 of 40 at the three-quarter point at ss_cold and in 2 of 40 at ss, 1.32 V, -40 C, with the test tail or without it: that is the boost's own margin, listed in signoff/pending.

Operating points of the extraction of 47a9518 with the pair widened and MB2X's switch split by editing its netlist (tt, ss_cold, ff_hot, 1.32 V at -40 C and 90 C and 1.08 V at 90 C, VREF from 0.5 to 0.9 V, pin idle and selected) gave at most 0.11 nA in MB5 wherever the well regulates (ff, 1.08 V, 90 C). In the CI run at commit 46b044d, which has all of the fix, `well_select` gives 29.34 us at tt, 34.34 us at ss_cold, 25.01 us at ff_hot, 34.96 us at ss, 1.32 V, -40 C and 23.76 us at ff, 1.08 V, 90 C, and `test_select_undershoot` reads -3.00 mV at ss_cold. In a run of the one-switch version TG rose at about 3.4 mV/us there and the test tail came in 140 to 200 us after TEST_SEL rose; the ramp has not changed since. The test_mux testbench holds the pin selected for 250 us, so that the ramp ends inside it. With the pin selected the railed well at 1.32 V stops 6.46 mV (ss, 90 C) and 6.18 mV (tt, -40 C) below VDDA, 3.51 and 4.08 mV with it idle, against 5.16 and 5.76 mV with the pin selected before the test tail, because the larger tail sinks more through the partly steered MO2. `well_settle_mismatch` reads 34.99 to 40.63 us and `well_rail_mismatch` at most 4.55 mV, on draws that differ again from those of 47a9518.

`make crossings` at 46b044d met every row at the process crossings and at six of the eight skew crossings. At fs, 90 C, 1.08 V, with IREF tripled and the pin selected, the well sat 21.7 mV below VCL (`well_rail` 19.21 mV against 10 mV), and at fs, -40 C, 1.32 V `well_loop` found no clamped well and gave no figure. Both are listed in signoff/pending; neither was analysed further.
