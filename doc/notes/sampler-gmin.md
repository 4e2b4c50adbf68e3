# Default gmin drains the held top plate

## Failure

At ss_cold, where real leakage is negligible, the sampler bench showed a droop of 0.11 LSB, and the top plate at 0.875 V lost about 55 pA. Tighter reltol and abstol, a smaller time step and the trapezoidal method all gave the same drift. The same samplers with ideal capacitors in place of the DAC did not drift, and neither did the DAC driven by an ideal switch. With `option gmin=1e-15` the drift vanished (0.003 LSB), and the current from the sampler into the top plate fell from 0.8 pA to 9 fA. The drift is therefore the simulator's 1 pS conductances and not a circuit effect.

## Fix

Both the sampler and the dac bench set `.option gmin=1e-15`. Note that any bench that judges picoampere leakage on a floating node needs the same setting.
