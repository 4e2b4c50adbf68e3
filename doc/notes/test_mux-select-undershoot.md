# Test mux: NWELL undershoot on selection

## Cause

While the pin is idle, M3 parks TEST_OUT and its 20 pF at VDDA. In the first cut a single transmission gate then joined TEST_OUT to NWELL, so at ss_cold the charge on the pin lifted NWELL from the clamp (0.68 V) to about 1.01 V within a few nanoseconds. The clamp amplifier saw NWELL far above VCL and drove CLAMP_GATE to the rail. The OTA then pulled the 22 pF down at its full sink current, about 50 mV/us, and the clamp needed about 2 us to come back from the rail. NWELL fell to 0.52 V, 160 mV below VCL, and rang for another 10 us.

The test_mux bench at ss_cold showed it as `nwell_min_vcl_mv = -160` (and -184 with a narrower switch), against the -10 mV limit. At tt and ff_hot the well does not rest on the clamp, and the same step did no harm.

## Fix

The pin is now joined in two steps. A current-limited PMOS stack (M4, M5, 0.15 um wide and 20 um long) turns on first and feeds the pin's charge into NWELL at 0.2 to 0.3 uA. That is less than the current the clamp already supplies against the OTA, so the clamp only gives up part of its current and stays in regulation. A common-gate detector closes the main switch M1 once TEST_OUT is within about 10 mV above NWELL (see test_mux-detector.md).

With the fix the lowest NWELL is 0.9 mV below VCL at ss_cold, and 1.9 mV below it in the worst of five mismatch samples. The main switch closes 5 us after selection at ff_hot, 30 us at tt and 54 us at ss_cold with the 10 MOhm load. Without a load the pin approaches NWELL through the stack alone, and the switch closes after about 140 us at ss_cold.

The clamp's slow return from the rail is still a property of well_bias. Any other event that lifts NWELL by tens of millivolts at ss_cold will show the same undershoot.
