# Sub node below -0.1 V when all bits switch at once

## Failure

At ss, -40 C and 1.32 V, the dac bench on the schematic gave sub_low_v = -0.106 V against the -0.1 V of the dac_sub_low row (`signoff sim signoff/eurysar.toml dac --corner ss_cold --at vdd=1.32`). The minimum is a dip of about 0.3 ns on the N side at 18.125 us, when all ten N bits change together. The main bottom plates fall through their NMOS switches, and the top plate falls by about 0.85 V within 0.35 ns. The sub bits rise through PMOS switches whose gates see only VREF (0.9 V) of drive, so the sub bottom plates float while their NMOS has turned off and their PMOS has barely turned on. The top plate then drags the sub node and its floating plates down through the bridge (the sub plates reached -0.22 V in the extracted netlist) until the PMOS switches catch up about 3 ns later.

On the extracted DAC, with its larger sub-node capacitance, the same run gave -0.072 V, which meets the row with little margin.

## Fix

The four sub-bit PMOS switches (M27, M31, M35, M39) are 0.6 um wide instead of 0.3 um. A probe of the extracted netlist at the crossing gave these lowest N-side sub-node levels at 18.125 us:

| Sub-bit PMOS width | lowest N sub node |
|---|---|
| 0.3 um | -0.063 V |
| 0.6 um on bits 3 and 2 | +0.002 V |
| 0.6 um on bits 3 to 0 | +0.063 V |
| 1.2 um on bits 3 to 0 | +0.033 V |

The widest switches are slower again, because their gates load the minimum-size buffers. With 0.6 um, the lowest level of the dac bench comes from the P side, a dip of 0.1 ns to -0.062 V when the MSB falls while the sub bits rise. The dac bench on the extraction gives:

| Corner | sub_low_v | sub_high_v |
|---|---|---|
| tt | -0.046 V | 0.932 V |
| ss_cold | -0.045 V | 0.939 V |
| ff_hot | -0.046 V | 0.928 V |
| ss, -40 C, 1.32 V | -0.062 V | 0.938 V |
| ff, 90 C, 1.08 V | -0.033 V | 0.928 V |
| ss, -40 C, 1.08 V, passives best case | -0.048 V | 0.942 V |
| ff, 90 C, 1.32 V, passives worst case | -0.043 V | 0.928 V |

The last three rows were run with `signoff sim benches/converter/crossings.toml dac` at those corners, and doc/crossings.md has not been regenerated since.
