# Railed well at 1.32 V with slow or typical transistors

## Failure

At 1.32 V two crossings of the specification's ranges need reverse bias, yet the well stopped short of VDDA by more than the 10 mV of the rail rows. `well_rail_nominal` (nominal IREF, VREF = 0.9 V, extracted core and mux, commit 60b917c) gave:

| Crossing | VS - VHT, well at the supply | Pin idle (mV) | Pin selected (mV) |
|---|---|---|---|
| ss, 1.32 V, 90 C, passives wcs | -33 mV | 11.32 | 16.56 |
| tt, 1.32 V, -40 C | -18 mV | 9.91 | 13.98 |
| tt, 1.32 V, 90 C | -78 mV | 3.41 | 6.45 |

`well_rail` judged the supply rail at ff_hot only, where VS sits 126 mV below VHT, and `make crossings` did not run either crossing.

## Cause

Where the loop regulates, VS sits about 20 mV above VHT, because the OTA's output mirror is 2:1. At these crossings the replica falls only 40 to 55 mV short of that point with the well at VDDA, so the input pair is only partly steered. MO2 still takes a third of the tail, and MO4, in weak-inversion triode a few mV from VDDA, must source that current beside the test load. MO2's current is about e^(-x) of MO4's saturation current, with x the shortfall over n·kT/q, whatever the mirror ratio or the tail, and that fraction sets MO4's drain-source voltage. No sizing of the five-transistor OTA alone therefore brings the error under 10 mV at ss, 1.32 V, 90 C.

## Attempts

| Change | Rails at the two crossings (idle / selected) | Why it was not taken |
|---|---|---|
| MO3 widened to 120/1 um with one R1 unit of rhigh in its source, so that MO4's share grows with MO1's current | 3.46 / 4.66 and 1.43 / 1.83 mV (schematic) | The OTA's offset then holds MO1's current times the resistor, which follows IREF and rhigh's temperature coefficient. At tt the well regulated at VDDA - 0.20 V against 0.25 V, at ss, 1.32 V, -40 C at VDDA - 0.04 V against 0.14 V, and with IREF tripled at tt it no longer reached the clamp, so `well_loop` printed no rail at tt |
| Rectified boost sensing half of MO1's current, without a dead zone | 3.82 / 5.36 and 3.53 / 4.74 mV (extracted) | `idle_core` read 3.47 uA at ff_hot against 3.0 uA, because with the well hard at the supply the sense and rectifier legs draw 0.9 uA |
| The same boost sensing an eighth, with a 64:1 output mirror and no dead zone | 4.02 / 5.56 and 4.23 / 5.57 mV (schematic, operating point) | The rectifier's few nA at ff, 1.08 V, 90 C, mirrored 64 times, moved the regulating well from VDDA - 0.27 V to VDDA - 0.21 V |

## Fix

A rail boost beside the OTA adds pull-up current only while MO1 carries more than 0.44 of the tail. MB1, an eighth of MO3, copies MO1's current into a sink of half an NMOS unit (MB2). The excess flows into the long, narrow diode MB3, and MB4 mirrors it into the PMOS diode MB5. MB6, 96 times MB5, pulls WELL_DRIVE toward VDDA. MB7, about 10 nA from VBP, keeps MB5 off while the rectifier only leaks. Where the well regulates the boost is off, so the regulating points, phase margins and settling stay as they were. The boost draws about 0.25 uA when the well sits hard at the supply (`idle_core` 2.78 uA at ff_hot).

In the CI run at commit f75fba3 (extracted core and mux) the rows `well_rail_high_supply_hot` and `well_rail_high_supply_cold` read 3.69 / 5.16 mV at ss, 1.32 V, 90 C, 4.28 / 5.76 mV at tt, 1.32 V, -40 C and 0.99 / 1.82 mV at tt, 1.32 V, 90 C. At ff_hot `well_rail` now reads at most 2.20 mV, against 7.39 mV before. With slow transistors at 1.32 V and -40 C the well regulates (VDDA - 0.13 V), so that crossing has no rail to judge.
