# Supply rail cannot be reached at tt by stepping IREF

## Failure

At tt with VREF = 0.9 V the well regulates near VDDA - 0.26 V. Stepping IREF down to a quarter moves it only to VDDA - 0.048 V, because the replica's VS falls by about 50 mV while the span of the loop is about 80 mV of VS. With the test pin selected the well then drops to VDDA - 0.121 V. Every NMOS tail, the OTA's included, is mirrored from IREF, so a lower IREF also weakens the OTA that must source the 0.13 uA of the test load, and stepping further cannot rail the well with the pin selected. The well_loop bench shows it at tt in the IREF x 0.25 cases, which it reports as regulating with no rail figure.

## Status

Open. The supply-rail figures come from ff_hot, which rests at the supply (1.1 mV idle and 3.3 mV selected at nominal IREF). A resistor tail or a copy of the reference current VCM/R1 would make the OTA independent of IREF, but either one weakens the OTA at ss_cold, where the settle time is already 34 to 38 us.
