# Well ripple from the comparator clock

## Failure

Each evaluation phase lifts NWELL by a charge step from the comparator's devices in the well, and the reset phase takes it back, so the settled well carries a square wave at the clock rate. With 2.5 pF of cap_cmim from NWELL to VDDA it was 2.2 mV peak to peak at tt, and the settle figure, taken as the last time NWELL left 1 mV of its average, never came below the length of the transient. The well_loop bench showed it on the first cut at tt.

## Fix

CNW was raised to 70 x 70 um (about 7.5 pF). In the final runs the ripple is 0.16 to 0.28 mV peak to peak at every corner, with the comparator as it now stands. The bench now samples NWELL just before every rising and every falling clock edge and takes the settle time as the moment after which both samples stay within 1 mV of their own final values. This is the settling of the periodic steady state, and the bench prints the remaining ripple beside it. A larger CNW lowers the loop's unity gain in proportion, so check `settle_us` against the 50 us limit after any change to CNW or to the comparator's devices in NWELL.
