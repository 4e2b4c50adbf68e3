# Bridge capacitor resized on the extracted DAC

This note describes the first drawn DAC. The DAC has since been redrawn for matching (doc/notes/dac-layout-matching.md).

## Failure

With the 4.15 x 4.15 um bridge of the schematic, the dac bench at tt on the first extracted layout gave weight_d3 = 3.789 against 3.889 from weight_d9 / 64, so each sub-array bit weighed 2.6% too little. The schematic's bridge was sized for an estimated 4 fF on the sub node, and the extraction puts about 16.5 fF from the sub node to nodes that stand still during a step (11.1 fF to VSS, 2.5 fF to SUBREF, 1.9 fF to RST_N, the rest to VDDA and the main bottom plates), besides 0.73 fF to TOP that acts in parallel with the bridge.

## Fix

The bridge is 4.21 x 4.21 um in the schematic and in the layout, so that LVS still matches its size. The dac bench at tt on the extraction then gives weight_d3 = 3.890 against 3.891, and weight_d2 to weight_d0 follow within the settling of the bench.
