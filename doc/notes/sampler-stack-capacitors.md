# Capacitors on the stack nodes leak into the top plate

## Failure

A first cure for the kicked stack nodes (see sampler-stack-junction.md) put a 2 x 2 um cap_cmim (about 6.5 fF) from STACK1 and STACK2 to VSS. In the sampler bench, where the top plate holds VIN, this looked good, because the charged inner nodes even slowed the hold leakage (droop 0.01 LSB at ff_hot).

In the dac bench the top plate moves away from the sampled voltage after the MSB step, while the stack nodes keep it. The switch next to the top plate then sees 0.4 V across it at VGS near 0, and the capacitors can feed it for microseconds. At ff_hot the P top plate drifted by 0.38 mV/us (0.62 nA), of which about 0.2 nA came from the stack capacitors. Over a conversion that is about 0.4 LSB for inputs near the rails.

## Fix

The capacitors were removed, and dummy devices now take the charge at the sampling edge. Without the capacitors each inner node settles within nanoseconds, after which the stack leaks from VCM to the top plate only through all three devices.
