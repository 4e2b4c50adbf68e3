# Test mux: detector headroom and bias

The detector decides when TEST_OUT has come down to NWELL, so that the main switch M1 can close without a charge step (see test_mux-select-undershoot.md). Both of its inputs lie between VDDA - 0.4 V and VDDA.

## NMOS pair out of its input range

The first detector was a five-transistor amplifier with an NMOS input pair and a PMOS mirror load. At ff_hot both inputs sit at about 1.31 V. The mirror holds its diode drain near VDDA - 0.4 V, which is below the pair's common source, so the pair had no headroom and the output never switched. M1 stayed open, the load pulled TEST_OUT down through the weak stack, and the test_mux bench at ff_hot printed `error_mv = 166`.

The detector is now a common-gate comparator. M13 is a diode from NWELL and M14 has its source on TEST_OUT and its gate on the same node, so the inputs drive sources and need no headroom below the supply. M13 is 1.3 times as wide as M14, so equal inputs read as done and M1 closes once TEST_OUT is within about 10 mV above NWELL. M15 then holds the decision until the pin is released.

## Bias drawn from NWELL

M13 takes its bias from NWELL. With the bias on for as long as the pin was selected, the well lost about 50 nA at tt and 150 nA at ff_hot on top of the tester's load. The test_mux bench showed `nwell_shift_mv = -36` at tt and -19 at ff_hot, against -25 and -9 without the detector.

The bias legs (M6 to M9) are now gated by ARM, which is high only while the pin is selected and M1 is still open. Once M1 has closed, NWELL feeds only the pin, and the shifts are back to -26 mV at tt and -2 mV at ff_hot with the present well_bias.
