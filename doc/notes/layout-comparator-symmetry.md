# Layout: comparator offset from unbalanced wiring

## Failure

The first drawn core placed the comparator's devices in schematic order and gave each net the next free track. It passed DRC and LVS, but the comparator bench on the extracted core made 3 wrong decisions at tt with matched devices, all at the 0.88 mV inputs of one sign. The extraction put 20.1 fF of wiring on D1 and 18.2 fF on D2, 7.6 fF of it from D1 to VDDA alone, and coupled D2 to LP by 4.5 fF and D1 to LP not at all. A 10% difference in the integrating capacitance of D1 and D2 is an offset of a few millivolts, because the first stage has a gain of only about 8 at the decision.

## Fix

The comparator's devices now sit in a mirrored section of the shared-well row and of the latch row, about one axis. Every device of a differential pair has its image on the other side, drawn with drain and source swapped, and the input pair stays common-centroid (M3, M4, M4, M3, with dummies and the replica's MR1 and MR2 outside). Differential nets take their tracks first. Two that do not overlap share one track, and two that overlap get neighbouring tracks of the same length with a free track beside them. Their M4 columns mirror each other, C14 and C15 sit either side of the axis, and the columns of other nets stay out of the section.

D1 and D2 now carry 9.8 fF each (within 0.03 fF), and the comparator bench on the extracted core makes no wrong decision at tt. LP and LN still differ by 1.3 fF (30.5 and 31.8 fF), mostly 3 fF from LN to Q, which the second stage's regeneration tolerates.

The input pair later moved to the head of the pair table, so that it takes the tracks next to its own gates. In the old order INP ran beside QB and INN beside CLK, and each decision that flipped the SR latch left 0.31 to 0.38 mV on the inputs (comparator-kickback.md).
