# No operating point while tracking

## Failure

After gmin was lowered (see sampler-gmin.md) and the dummy devices were added, the sampler bench at ss_cold stopped with "Transient op failed, timestep too small" and every node at nan. The operating point was taken with SAMPLE high. While tracking, the boost capacitor and GATE sit between capacitors and switches that are held on only by the boost itself, so their charge has no DC solution.

## Fix

Both benches start with SAMPLE low for 0.2 us, so that the operating point is taken in hold, with BOOST_TOP at VDDA and BOOST_BOTTOM and GATE at VSS. RST starts high, so that the DAC sub nodes have a DC path as well. A top level that starts its transient while sampling will meet the same failure.

## Ramped start

Even in hold, the operating point still failed after dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point (signoff noted it). The held top plates and the stack nodes between off switches are joined to the rest of the circuit only through leakage, which a Newton solve cannot pin down. The sampler, dac and hold testbenches now ramp the supply, VREF and every logic level from 0 V and run the transient with uic. The sampler and dac testbenches ramp in 0.15 us, before SAMPLE first rises at 0.2 us, and RST follows the supply up so that the sub nodes start defined. The figures at ss_cold stayed within noise of the earlier runs (droop 0.003 LSB, junction bias 0.196 V, top-plate parasitic 1.46%).
