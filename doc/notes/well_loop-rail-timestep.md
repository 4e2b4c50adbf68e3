# Rail transient stops in mismatch samples

The first mismatch run of well_loop (`signoff sim signoff/eurysar.toml well_loop --corner tt,ss_cold,ff_hot`, 5 samples a corner) lost three of the five ss_cold samples. In each, the 5 us transient of the rail case with IREF at a quarter and the test pin selected stopped with "Timestep too small" at node vref, and the run printed a rail figure from an empty window. A 1 nF bench capacitor on VREF did not help. A reduced deck of that case alone passed with trapezoidal integration, with a looser reltol, and with a 2 ns step limit.

The rail transients now run with a 2 ns step limit, which keeps gear integration and the configuration's reltol, and average the well from 1.25 to 2.5 us (two clock cycles). Over five mismatch samples at each corner this gave the same rail figures within 0.01 mV as the earlier average from 2.5 to 5 us, at half the run time. signoff voids any run whose log holds such an error, so a stopped transient cannot pass as a figure.
