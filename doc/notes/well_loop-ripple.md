# Well ripple from the comparator clock

## Failure

Each evaluation phase lifts NWELL by a charge step from the comparator's devices in the well, and the reset phase takes it back, so the settled well carries a square wave at the clock rate. With 2.5 pF of cap_cmim from NWELL to VDDA it was 2.2 mV peak to peak at tt, and the settle figure, taken as the last time NWELL left 1 mV of its average, never came below the length of the transient. The well_loop bench showed it on the first cut at tt.

## Fix

CNW was raised to 70 x 70 um (about 7.5 pF). The ripple is now 0.14 to 0.42 mV peak to peak over the corners, largest at ff_hot, with the comparator as it now stands.

The settling time is judged on every sample of NWELL, 12.5 ns apart, against a band of 1 mV about the well's mean over the last four clock cycles. The ripple within each cycle therefore counts against the band, and the figure is the time after enable of the first sample that follows the last one outside it. A larger CNW lowers the loop's speed in proportion, so check `settle_us` against the 50 us limit after any change to CNW or to the comparator's devices in NWELL.
