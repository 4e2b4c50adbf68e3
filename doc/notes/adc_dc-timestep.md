# Whole-converter run bound to 1 ns steps

## Failure

`adc_dc` ran `tran 1n 162.5u`, which bounds every step at 1 ns, so each corner took at least 162,500 steps and about 9 CPU-minutes (535 s at ss_cold and ff_hot on a loaded machine). The tt run alone took 879 CPU-seconds on an idle one. CI's 15-minute time-out then failed on a slower machine.

## Fix

The step is now bounded at 200 ns only (`tran 10n 162.5u 0 200n uic`). The clock edges, the latch decisions and the DAC moves still set short steps where they happen, and the run takes about 5,300 points per 20 us instead of 23,800. Each corner now takes about 210 CPU-seconds. The codes and powers of the two runs, both on the schematics from `signoff sim` of the same deck:

| Corner | Step bound | Codes | VDDA power (uW) | VREF power (uW) |
|---|---|---|---|---|
| tt | 1 ns | 24 164 303 442 581 720 859 998 | 2.52 | 0.37 |
| tt | 200 ns | 24 164 303 442 581 720 859 998 | 2.516 | 0.374 |
| ss_cold | 1 ns | 25 164 303 442 581 720 859 998 | 2.3124 | 0.3434 |
| ss_cold | 200 ns | 25 164 303 442 581 720 859 998 | 2.3122 | 0.3430 |
| ff_hot | 1 ns | 24 163 303 442 581 720 860 999 | 7.6689 | 0.4484 |
| ff_hot | 200 ns | 24 163 303 442 581 720 860 999 | 7.6690 | 0.4481 |

The tt figures of the 1 ns run are those of the previous sign-off run.

## Convergence

With the 200 ns bound and a 2 pF IREF pin, the matched tt run and one of three tt mismatch samples stopped with a timestep too small (at 10.05 us and 29.4 us), and an earlier version of the schematics stopped at 117.5 us. The fastest nodes at the stop were the comparator latch's X1, X2, LP and LN during a regeneration, so Newton failed there and not in the step control. The 1 ns bound had hidden this. The failing tt case was reproduced in 10 us and rerun with one option changed at a time: `maxord=2`, `itl4=100`, `reltol=1e-3` and the default gmin still stopped, while `rshunt=1e12`, tighter `abstol` and `vntol`, and the trapezoidal method passed. Only `rshunt=1e12` also carried all three mismatch samples through the whole run, so the deck sets it beside `gmin=1e-15`. It draws at most 1 pA from a node, 0.45 pA from a held top plate, against the droop budget of 70 pA. The matched tt run then read 25 rather than 24 for the first input, which lies near a code edge, and the other seven codes were unchanged.
