# Well settling with the test pin selected at enable

## Failure

`well_select` steps EN from an operating point with TEST_SEL already high, where CTS is charged, so the test tail's soft start never ran inside its step. A pin strapped high rises with the supply, and nothing in the specification keeps EN a few tenths of a ms behind it. `well_select_en` raises TEST_SEL together with EN from an operating point with both low, so that TG starts from VSS, with the clock running and the pin loaded by 10 MOhm and 20 pF, at the three-quarter point. At commit f7722ec (extracted core and mux, `signoff sim`) it gave:

| Corner | Result |
|---|---|
| tt | the well ended 5.84 mV below its target 79 us after enable |
| ss, 1.32 V, -40 C, passives wcs | the well ended 25.42 mV below its target 79 us after enable |
| ff, 1.08 V, 90 C, passives bcs | 50.56 us |

`well_settle.tcl` used to skip a point whose well missed its target as one where the loop does not regulate, though the OTA's inputs and the clamp showed it regulating, so the first two runs gave no figure and no failure. It now fails such a point as not settled by the step's end.

## Cause

TG, the gate of MTS and MTS2, charged only from VBP through MRC (0.15/12 um, a few nA) into CTS (18 x 18 um). The test tail therefore came in a few tenths of a ms after TEST_SEL rose, also when the pin rose before or with EN, and until then the OTA ran on its 0.9 uA tail against the pin's load. The soft start is needed only where the tails already run: there the clamp must follow the added sink current (doc/notes/well_select-settling.md).

## Attempts

| Change | Result | Why it was not taken |
|---|---|---|
| A window after EN: MWC (0.15/2 um on VBP) through an ENB switch charged a 6 x 6 um MIM capacitor, reset while EN was low; while the window node was low, two PMOS in series from VDDA, gated by it and by SELB, charged TG | `well_select_en` on the extraction: 29.34 us at tt, 34.96 us at ss, 1.32 V, -40 C and 24.34 us at ff, 1.08 V, 90 C | `well_loop` failed at ss_cold, where the operating point with the pin selected failed gmin and source stepping, and at ff_hot, where a rail transient stopped with a timestep too small. The node between the two PMOS floated while the pin was idle. The circuit without the window passed the same testbenches at both corners, and so did the next change, which has no such node |
| The window with one PMOS from SEL, TEST_SEL buffered by a second inverter | Every well row met, except `well_rail_mismatch`, which read 396.9 mV at ss_cold, sample 2: with IREF at a quarter and the pin selected, the operating point failed, ngspice fell back to a transient one, and that left the window node at 0.64 V and the reference amplifier off its operating point. A 10 MOhm pull-up on the window node, or no window PMOS, let the operating point converge | The window node was held by a few nA at most, and less at a quarter of IREF and -40 C |
| A keeper on the window node, an inverter and a weak PMOS, so that the node is held at VDDA once the window closes | Every well row met | With EN tied to the supply at power-up, IREF pulled VBP low while VDDA ramped, so the window closed within the ramp, before TG charged. At ff, 1.08 V, 90 C the well settled only 45.3 us after the ramp, because the test tail came in over 20 to 30 us (scratch transient) |

## Fix

The fast charge of TG is tied to the tails themselves. MWC (0.15/2 um on VBP, body at VDDA, about 1/27 of MD) pulls TOFF up, and MWN, one tail unit (1/4 um) on NB, pulls it down once the tails carry about a fifth of their current. TOFF is therefore high while EN is low and for 0.9 to 1.7 us after EN (the scratch transients below), and it is driven at every level of EN while IREF flows. While TOFF is high its inverter MWI1 and MWI2 opens MFP (0.3/0.5 um), which joins TG to SEL, TEST_SEL buffered by MSP2 and MSN2. A pin raised before or with EN thus charges CTS within tens of ns, and the test tail starts with MOT. Once the tails run MFP is shut, and TG's ramp through MRC is as before, so the clamp still follows a TEST_SEL that rises while the well runs. MFP is long so that it leaks little into TG once shut. MWC's current, about 20 nA, flows through MWN while EN is high. The core grows from 28,973 to 30,480 um².

## Runs

`signoff sim` of the well, test mux and idle testbenches on the extracted core and mux, before the commit that carries the fix:

- `well_select_en`: 29.34 us at tt, 35.59 us at ss, 1.32 V, -40 C and 24.36 us at ff, 1.08 V, 90 C.
- `well_select`: 25.01 to 34.96 us at the three corners, 35.59 us and 23.91 us at the two crossings.
- `test_select_undershoot`: -2.92 mV at ss_cold.
- `idle_core`: 2.84 uA at ff_hot, against 2.81 uA before.
- `well_settle_mismatch`: 38.76 to 41.88 us at ss_cold. The extraction's device order changed, so these are new mismatch draws.
- `well_rail_mismatch`: at most 5.58 mV. Every other row of those testbenches was also met.

The CI run at 557ac1d gave the same figures. Its enable steps with the pin idle were 0.3 and 0.7 us slower at tt and ss_cold than at 46b044d (`well_settle` 33.7 and 38.8 us against 33.4 and 38.1 us). MWN adds a gate to NB, and the core's rows grew; which of the two slows the start was not found.

Scratch transients of the same extraction with the clock stopped, outside CI:

| Case | tt | ss, 1.32 V, -40 C | ff, 1.08 V, 90 C |
|---|---|---|---|
| VDDA ramped in 1 us, TEST_SEL tied to it through 1 kOhm, EN at 21 us: settled within 1 mV of the mean of the last 10 us, after EN | 27.1 us | 29.0 us | 23.5 us |
| The same with EN tied to VDDA, after the ramp | 24.7 us | 19.2 us | 18.7 us |

TEST_SEL raised 60 us after EN, with the tails running, brings the test tail in slowly. Taken from 10% to 90% of its supply current, it comes in 22 to 44 us after TEST_SEL at ff_hot and 60 to 98 us after at tt. At ss_cold it takes 0.15 to 0.22 ms, at ss, 1.32 V, -40 C 0.13 to 0.19 ms, and at ff, 1.08 V, 90 C 6 to 46 us. The whole converter with TEST_SEL high from power-up was not run.
