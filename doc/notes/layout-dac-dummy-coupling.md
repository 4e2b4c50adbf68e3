# Layout: bit weights pulled by the odd main unit and its neighbours

This note describes the first drawn DAC. The DAC has since been redrawn for matching (doc/notes/dac-layout-matching.md).

## Failure

The main array has 64 places for 63 units. The first layout filled the place next to the centre with a unit whose plates were both on TOP, so that it sat under the row's top-plate bar. On the extracted DAC the dac bench at tt gave weight_d5 15.802 and weight_d4 7.853 against 15.55 and 7.78 from weight_d9, because that unit's bottom plate coupled about 0.4 fF to each neighbouring bottom plate, and both bit 5 units and the bit 4 unit were its neighbours. From those weights, the code step at which bit 6 turns on came out 0.67 LSB short of one LSB. Moving the unit to a corner made it worse for bit 5, whose line then ran under the TOP plate.

Two smaller effects were of the same size once that was gone. Units of the bottom row have their tabs beside the ring's VSS plates instead of a top plate, so they weigh about 0.1 fF less, and the units beside the top-plate strap in the top row weigh about 0.25 fF more. A Metal5 VSS shield between the rows did not help, because the lines were not the cause, and it raised the top-plate parasitic from 2.87% to 3.74% at tt, so it was removed again.

## Fix

The odd place is a dummy like those of the ring (both plates on VSS, joined to the ring unit above it), in the top-left corner, and the row bar stops short of it. Bit 6 moved out of the centre, next to which the strap runs, the bottom row holds bits 9, 8 and 7 roughly in proportion to their unit counts, and bits 5 and 4 sit in the top row away from the strap. Every row bar also runs half a gap past its end units, so that those see the same top plate as the others.

With this map the dac bench at tt on the extraction gives the weights below, and adc_model at tt reports dac_dnl_lsb = 0.345 against the 0.5 LSB row.

| Bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| weight | 249.01 | 124.53 | 62.254 | 31.165 | 15.662 | 7.831 | 3.890 | 1.942 | 0.964 | 0.506 |
