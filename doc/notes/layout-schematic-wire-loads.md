# Layout: the schematic without its wire loads

## Failure

Once the core was drawn, the estimated wire loads (the cparasitic instances) came out of the comparator and well bias schematics, because LVS refuses ideal elements. The whole-converter testbench `adc_dc` at tt, run on the schematics with `--schematic`, then stopped with "Timestep too small" at 110.7 us. With the wire loads still in place the same run completed (codes 25 to 998, 2.78 uW, 222 s of CPU), and with the core's extraction in their place it completed too (codes 23 to 1000, INL 0.71 LSB, 2.84 uW, 308 s of CPU).

## Fix

No change to the circuit. Several latch and bias nodes of the core have almost no capacitance without the estimates, and the step control fails on them. The extraction gives those nodes their real wiring, so the benches must simulate the extracted core, which the `layout` key of `comparator_core` in the sign-off configuration does. Runs with `--schematic` that take the whole converter past the first conversions can still stop there.
