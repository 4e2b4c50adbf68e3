# Hold testbench: a step collapsed in a late decision at ss_cold

## Failure

After the DAC was redrawn, the clean-clone CI run at commit 3aaf680 failed `hold_droop`: the `hold` transient at ss_cold stopped with a timestep too small at 54.949 us ("trouble with node vref"). `signoff sim signoff/eurysar.toml hold --corner ss_cold --samples 0` stopped at the same point, so the stop is not a matter of load. It falls 61 ns after the comparator clock's rising edge at 54.888 us, while the latch of the second hold's eighth decision regenerates. The deck forced breakpoints every 5 ns from 4 to 39 ns after each rising edge, because a regenerating latch can collapse a long step, and at ss_cold this decision resolves after the last of them. The redrawn DAC's extraction changes the step sequence enough that the solver now enters that regeneration on a long step.

## Fix

The breakpoints now run every 5 ns from 4 to 79 ns after each rising edge. The circuit and the tolerances are unchanged. The same command then ran to the end, with a droop of 0.0056 LSB at ss_cold, 0.0040 LSB at tt and 0.167 LSB at ff_hot (against 0.25 LSB), in 48 CPU-seconds at ss_cold against 44 for the run that stopped.

This moves the step control, not the cause of the collapse, which is the subject of the open work on whole-converter transients that stop at the cold corner.
