# No operating point while tracking

## Failure

After gmin was lowered (see sampler-gmin.md) and the dummy devices were added, the sampler bench at ss_cold stopped with "Transient op failed, timestep too small" and every node at nan. The operating point was taken with SAMPLE high. While tracking, the boost capacitor and GATE sit between capacitors and switches that are held on only by the boost itself, so their charge has no DC solution.

## Fix

Both benches start with SAMPLE low for 0.2 us, so that the operating point is taken in hold, with BOOST_TOP at VDDA and BOOST_BOTTOM and GATE at VSS. RST starts high, so that the DAC sub nodes have a DC path as well. A top level that starts its transient while sampling will meet the same failure.
