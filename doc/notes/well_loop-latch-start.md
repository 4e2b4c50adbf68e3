# Well testbenches: the comparator's SR latch started balanced

## Failure

With the rail boost in the core, `well_settle` at ss_cold mismatch sample 5 stopped in its first transient, the one that times the decision with EN high, at 35.8 ns with a timestep too small ("trouble with node vref"). Its operating point had left the comparator's SR latch balanced, with OUTP at 0.85 V and OUTN at 1.04 V, and the latch regenerated 36 ns into the transient while the clock was still low. The same sample had run to the end before the boost was added, so whether a run stops here follows the steps that it happens to take, as in the hold testbench's stop.

## Fix

`benches/well/well_circuit.sp` gives the latch nodes Q and QB a `.nodeset` of 0 and 1 V, so that every operating point of the well testbenches starts the latch in a stored state, and the comparator schematic labels Q and QB so that the extraction keeps their names. The latch holds only the last decision, so the well does not depend on its state. In the rerun, sample 5 started with OUTP at 0 V and OUTN at 1.08 V, and the five ss_cold samples of `well_settle` settled in 38.73 to 40.60 us.
