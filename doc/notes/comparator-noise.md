# Comparator: input noise over the integration window

## Estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the comp_noise testbench gives an estimate from `.noise`. It runs two copies of the comparator core. The first makes one 20 mV decision, which times the integration window (TAILB low, from the tail switch closing to the decision) and the level that D1 and D2 pass halfway through it. The second copy is held in that state: bench sources hold TAILB low and D1 and D2 at the halfway level, and the difference of their currents is the output of `.noise`. The post-processing script integrates that current noise against the integrator's sinc² weighting over the window, and refers it to the input by the low-frequency transconductance. A 20 mV decision ends sooner than a small one, so the window is short and the estimate errs high. The noise of the latch is not included.

The kit's rhigh resistors do make thermal noise in `.noise`. The testbench checks one against 4kTR at every run, and gives no figure if the ratio leaves 0.8 to 1.25.

## Failure

With the first-cut C14 and C15 (1.6 x 1.6 um) the estimate was 457 uV at tt, 314 uV at ss_cold and 653 uV at ff_hot, against 0.35 mV and 0.45 mV in the plan's budget. At ff_hot this alone put the SNDR budget at 56.8 dB, below the 58 dB stretch.

## Fix

The noise is set by the charge integrated before the latch fires, so it falls as the square root of the capacitance on D1 and D2, and the pair's size and current barely enter. C14 and C15 are now 4.5 x 4.5 um. The estimate is 289 uV at tt, 201 uV at ss_cold and 419 uV at ff_hot. The integration window at 20 mV grew from 19 to 52 ns at tt, and the decision time at 0.88 mV became 58 ns at tt, 83 ns at ss_cold and 40 ns at ff_hot, against 312 ns. The first-stage current moved by less than 1% (0.496 uA at tt).
