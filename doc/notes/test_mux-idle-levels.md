# Test mux: undriven nodes while idle

## Failure

While TEST_SEL or EN is low, PASS is low and the detector's bias is off, so nothing drove DO. M14 could only pull it up weakly from TEST_OUT, and after a ramped power-up DO came up part way (0.84 V at tt). The DOB inverter then conducted through. The whole converter drew 7.38 uW from VDDA at ss, -40 C, 1.32 V, and 3.65 uA of it went into the deselected test mux. From a converged operating point DO sat at VDDA and the same cell drew nothing, so the idle power depended on how the chip had powered up. WEAK, between the two long PMOS of the soft-start stack, floated as well (0.25 V at tt).

The idle testbench, with the blocks powered up by a 0.5 us ramp and EN following, shows it on the first-cut mux:

| Corner | Test mux idle current |
|---|---|
| tt | 1.5 nA |
| ss_cold | 0.34 uA |
| ff_hot | 3.1 uA |
| ss, -40 C, 1.32 V | 3.65 uA |

## Fix

Three devices give the idle state its levels:

| Device | Gate | Holds | Reason |
|---|---|---|---|
| MDU | PASS | DO at VDDA | DOB reads "not done", so MAIN cannot close the switch at the moment PASS rises |
| MWU | PASS | WEAK at VDDA | the soft-start stack has a defined middle node |
| MRD | PASSB | REF at VSS | M11 and M12 are fully off |

Each is a minimum device, because it only holds a node against leakage. When the pin is selected, PASS rises and all three turn off before the detector is armed, and DO then starts high, which is the level that the detector drives while TEST_OUT is above NWELL.

The internal nodes of series stacks (NS, NP, NM, B1 to B3) still float while both of their devices are off. None of them drives a gate, so their level draws no current.

With the fix the idle current of the mux is 1.5 nA at tt, 0.1 nA at ss_cold, 0.25 nA at ss, -40 C, 1.32 V and 47 nA at ff_hot, which is leakage. The test_mux testbench at ss_cold still gives 0.28 mV of pin error and a lowest NWELL 0.35 mV above VCL.
