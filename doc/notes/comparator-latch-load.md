# Comparator: decisions at half an LSB without wire loads

## Failure

When the estimated wire loads left the comparator schematic, the comparator testbench at ff_hot made 3 wrong decisions out of 14 (`wrong_decisions = 3`), all of them +0.88 mV inputs read as negative right after a -20 mV decision. tt and ss_cold were not affected. With the loads back in place the same run made none, and with only the 1 fF loads on LP and LN (C5 and C6) taken out it made 3 again, so the cause lies at the latch outputs.

LP and LN are not loaded alike. Each drives one gate of the SR latch, but in the three-input NAND that makes TAILB, LP drives the middle device of the NMOS stack (M33) and LN the bottom one (M34). Their gate capacitances differ with the source voltage of each device. Without a symmetric load beside them, that difference shifts the decision threshold. At ff_hot, where the first stage integrates fastest, the shift together with the memory of the previous decision exceeds 0.88 mV. The offset itself was not measured.

## Status

The circuit is frozen for layout, so nothing was changed. The extracted core will show whether the wiring on LP and LN is large and equal enough. If it is not, either of two changes removes the asymmetry: drive the NAND from a buffered copy of each latch output, or add a matched dummy NAND on the other side so that LP and LN each see one middle and one bottom stack gate.
