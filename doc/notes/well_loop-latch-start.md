# Well testbenches: the comparator's SR latch started balanced

## Failure

With the rail boost in the core, `well_settle` at ss_cold mismatch sample 5 stopped in its first transient, the one that times the decision with EN high, at 35.8 ns with a timestep too small ("trouble with node vref"). Its operating point had left the comparator's SR latch balanced, with OUTP at 0.85 V and OUTN at 1.04 V, and the latch regenerated 36 ns into the transient while the clock was still low. The same sample had run to the end before the boost was added, so whether a run stops here follows the steps that it happens to take, as in the hold testbench's stop.

## Attempt

A `.nodeset` of 0 and 1 V on the latch nodes Q and QB carried that sample through, but the operating points of other runs still came out balanced (Q and QB both at 0.56 V at ss, -40 C, 1.08 V with passives best case), and there `well_rail` stopped the same way at 28.5 ns, with IREF at a quarter and the pin selected.

## Fix

`benches/well/well_circuit.sp` holds Q at 0 V with `.ic`, which ngspice applies to the operating point of every transient and releases at its start, and the comparator schematic labels Q and QB so that the extraction keeps their names. The latch holds only the last decision, so the well does not depend on its state. In the reruns every transient started with OUTP at 0 V and OUTN at the supply. The five ss_cold samples of `well_settle` settled in 38.73 to 40.60 us, and `well_loop` at the three corners and `well_rail` over its fifteen mismatch samples gave the figures of the runs with the `.nodeset`. In `make crossings` at commit f75fba3 the `well_rail` run at ss, -40 C, 1.08 V with passives best case gave all six rail cases (1.80 to 4.12 mV).
