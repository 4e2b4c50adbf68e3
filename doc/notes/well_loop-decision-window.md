# Well testbench steps at the comparator's decisions

## Failure

After the comparator's integration capacitors C14 and C15 grew from 1.6 to 3.5 um, every enable transient of well_loop at ss_cold stopped with "Timestep too small" (trouble with node iref or vref), 19 to 48 us into the run. The testbench placed breakpoints from 4 to 44 ns after each rising clock edge to force short steps through the latch decision (see well_loop-timestep.md). With 20 mV at the inputs the decision now comes about 36 ns after the edge at ff_hot, 51 ns at tt and 71 ns at ss_cold, outside that window, and with IREF stepped up three times it comes under 25 ns. A fixed window every 5 ns from 4 to 124 ns failed in four of fifteen mismatch runs, and a window every 2.5 ns over the same span cost half as much again in run time.

## Fix

The enable steps now time the decision first, in a 1.6 us transient with a 1 ns step limit, once with EN low and once with EN high (the two differ by under 1 ns). The decision is taken as the last moment within 300 ns of the edge at which the tail draws more than 0.25 uA. A first version took the first fall through that level, and on the extracted core at ss_cold it caught a charging spike at the edge and put the window 30 ns before the decision, so two enable steps stopped again. The eight breakpoint sources are then moved to every 1.25 ns from 25 ns before the decision to 10 ns after it, because the latch starts to move well before it decides. With a 10 ns step limit one ss_cold mismatch sample (seed 2) still stopped at its first decision, inside that window, so the enable steps run with a 5 ns step limit. The rail cases, whose IREF steps move the decision, restore the wide window every 5 ns from 4 to 164 ns and keep their 2 ns step limit.

Any later change to the comparator's timing is followed by this timing step, but a new collapse shows as a voided run, so rerun the well testbenches at every corner with their mismatch samples after such a change.
