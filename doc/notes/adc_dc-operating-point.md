# Whole-converter operating point

The first adc_dc runs at tt took their operating point from ngspice's transient fallback after gmin and source stepping had failed, and a later run with changed blocks failed outright with "Transient op failed, timestep too small". The cause is the whole converter at once: the SR latch and the comparator latch are bistable, the controller's outputs are at their power-on zeros, and the sampler's boost capacitor has no defined charge.

The testbench now ramps VDDA, VDDD, VREF, IREF and the inputs up from 0 V in 0.5 us and runs the transient with `uic`, so that every node starts at 0 V and the converter powers up as it does on a bench. Reset is released at 0.95 us, after one falling clock edge has reset the controller, and EN rises at 1 us. The tt run after the change converted all eight inputs with no operating point at all.

A first run also failed because the testbench joined the top-level ports in the wrong order (supplies first). The instance line now follows the port order of `eurysar`.
