# Supply rail at tt

## Failure

The first well_loop bench tried to put the well on its supply rail at tt by stepping IREF down to a quarter, and could not. At tt with VREF = 0.9 V the well regulates near VDDA - 0.25 V, close to the middle of its span. A quarter of IREF lowers the replica's VS by only about 50 mV (n·kT/q·ln 4 in weak inversion), while the body effect moves VS by about 80 mV over the whole span, so the well only rises to VDDA - 0.046 V and still regulates, with the OTA inputs 9 mV apart. Every NMOS tail, the OTA's included, is mirrored from IREF, so a lower IREF also weakens the pull-up that must hold the railed well against the test load.

## Resolution

The supply rail is not a state of the typical corner. It needs a replica whose source-gate voltage at zero body bias already falls short of the headroom target h, which happens only with a low PMOS threshold, at fast process and high temperature. Of the three corners, ff_hot rests at the supply at nominal IREF (OTA inputs 126 mV below their usual offset), and the well_loop and well_rail benches judge the supply-rail cases there, with the test pin idle and selected and with IREF at 1, 0.25 and 3 times nominal. tt reaches the clamp with IREF at three times nominal, and ss_cold rests at the clamp in every case.
