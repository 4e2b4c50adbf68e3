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

While TEST_SEL is high, MTS (2/0.13 um) switches MOTX, 18 more tail units in six 3 um fingers, beside MOT, so that the OTA's tail and transconductance triple with the capacitance and the loop keeps its unity-gain frequency. MB2X, three times MB2, joins the boost's sink through the same switch, so that the boost's threshold rises a third more than the tail, because the test load raises MO1's share of it. MTS's gate TG is charged from VBP through MRC (0.15/12 um) into CTS (18 x 18 um), so that the test tail comes in over tens of us after TEST_SEL rises, and the inverter MSP, MSN and MRD reset TG at once when it falls. With the pin idle MTS is off and the well bias is as before. The OTA draws about 1.8 uA more while the pin is selected. TEST_SEL is a new port of `comparator_core` and `well_bias`, joined to the pin at the top level, and the core grows from 25,377 to 28,472 um², because CTS needs a shelf of its own.

In the operating points of the schematic with the pin selected (tt, ss_cold, ff_hot, and 1.32 V at -40 C and 90 C, 1.08 V at 90 C), the boost's sink takes all of MB1's current wherever the well regulates, and the boost still adds 100 to 840 nA where the well rests at the supply. On the extraction (`signoff sim`, one run a corner) `well_select` gives 30.59 us at tt, 35.59 us at ss_cold, 26.89 us at ff_hot, 36.21 us at ss, 1.32 V, -40 C and 26.23 us at ff, 1.08 V, 90 C. `test_select_undershoot` reads -2.88 mV at ss_cold, where TG rises at about 3.4 mV/us and the test tail comes in 140 to 200 us after TEST_SEL rises. The test_mux testbench now holds the pin selected for 250 us, so that the ramp ends inside it. With the pin selected the railed well at 1.32 V stops 7.03 mV (ss, 90 C) and 6.59 mV (tt, -40 C) below VDDA, against 5.16 and 5.76 mV before, because the tripled tail sinks three times as much through the partly steered MO2.
