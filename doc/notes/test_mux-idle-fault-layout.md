# Test mux: idle fault without the layout

## Failure

The planted fault test_mux_idle_float removed the DO pull-up MDU from the schematic only, and was built with `make netlists`. Once the mux has its layout key in signoff/eurysar.toml, the idle bench simulates the extraction of the GDS, which still held MDU, so idle_mux would have stayed at its clean 47 nA at ff_hot and the fault would have gone uncaught. Its schematic hunk also no longer applied, because one of its context lines was a wire load that the layout removed.

## Fix

The patch removes MDU from the schematic and from layout/test_mux.tcl, with the context of both files as they are now, and the fault is built with `make -B netlists build/gds/test_mux.gds`. The `-B` redraws the GDS, because a patched script need not be newer than a copied GDS.

Applied by hand to a copy of the project, with the idle bench run at each corner (`signoff sim signoff/eurysar.toml idle --corner C -j 1`, about 16 CPU-seconds each), the fault gives these idle currents:

| Corner | idle_mux_ua with the fault | Limit |
|---|---|---|
| tt | 1.44 nA | 100 nA |
| ss_cold | 25.7 nA | 100 nA |
| ff_hot | 3.01 uA | 100 nA |

The fault's own run inside `signoff run signoff/eurysar.toml --only faults -j 1` gave the same three figures and failed idle_mux. That command was stopped while its clean copy ran adc_dc, so it gave no verdict on the faults group.

In the CI run at commit 96caeb0 (`signoff run signoff/eurysar.toml` on a clean clone) the fault was caught by idle_mux at ff_hot, with 3.01 uA against 0.1 uA.
