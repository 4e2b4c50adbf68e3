# Transient collapses at the comparator's decisions

## Failure

The enable transients stopped with "Timestep too small" at random points, 2 to 60 us into the run. ngspice named `vref` or `iref` as the trouble node, but every stop fell 10 to 20 ns after a rising clock edge, while the comparator's latch was resolving. The same run completed with the clock held low, and ideal resistors in place of the rhigh units made no difference. The well_loop bench showed it at tt, ss_cold and ff_hot. Looser tolerances, a maximum step of 2 to 5 ns, KLU and the trapezoidal method each cleared one case and failed another.

## Fix

The bench adds eight dummy pulse sources, each into its own 1 kOhm resistor, whose edges fall every 1.25 ns from 4 to 44 ns after each rising clock edge. Their breakpoints make ngspice restart with short steps through every decision, which a global maximum step of 0.5 ns also does, at four times the run time. The bench also sets `option rshunt=1e12`. Every settle transient then completed at tt, ss_cold, ff_hot and both crossings, at about 45 s for 57.5 us, and a whole corner takes about 2.5 minutes.
