# Clamp loop margin with the test pin selected

## Failure

With TEST_SEL high the 20 pF of the test pin sits on NWELL behind the mux's on-resistance. The clamp's output device MCP drives that load, so the second pole of the Miller-compensated clamp moved down to near its unity-gain frequency. Tian's method at the CLAMP_DRIVE and CLAMP_GATE ports gave 50.8 deg at tt and 62.7 deg at ss_cold with the pin selected, against 68 and 71 deg with the pin idle. The 55 deg row of the well loop covers the clamp loop too. The same loss showed as a ring of about 10 mV when the test pin was selected at ss_cold.

## Fix

A resistor of one R1 unit (rhigh 0.5 x 42 um, about 125 kOhm) now sits in series with the Miller capacitor CCC. Its zero lies near the clamp's unity-gain frequency and cancels most of the phase that the pin load takes. A larger CCC (70 x 70 um) was also tried and gave only 65 deg at tt with the pin selected, and it would also slow the clamp's recovery from its rail.

| Corner | Pin idle (deg) | Pin selected (deg) |
|---|---|---|
| tt | 71.4 | 71.8 |
| ss_cold | 72.3 | 72.1 |
| ff_hot | 111.4 | 102.4 |

At ff_hot the clamp holds the well only with VREF raised past the deepest regulating point, where its loop gain is low. The test_mux testbench at ss_cold now gives `nwell_min_vcl_mv` = +0.37 mV, against -0.92 mV before. The margins come from well_loop at the three corners on the schematic without estimated wire loads, and the test_mux figure from a run with the fix before the wire loads were removed.
