# IREF pin capacitance and the first-stage current

## Failure

Each clock edge kicks VBP through the gate capacitance of the comparator's tail M1, and the mirror diode restores it through RBP from the IREF node. With 0.3 pF of CBP, the charge that the pin's own capacitance holds set how far VBP sat from its DC value during integration. The comparator testbench with 1 pF on IREF gave 4 to 5% less first-stage current than with a bare current source, and 5 pF gave another 1.4% less at tt (0.498 against 0.491 uA). A pad and its routing can be anywhere from under 1 pF to a few pF, so the current depended on the board.

## Fix

CBP is now a 40 x 40 um cap_cmim (about 2.4 pF) from VBP to VDDA. The kick is then shared mostly with CBP, and the pin's capacitance adds little to it. The comparator testbench with IREF loaded by 1 pF and then 5 pF gives:

| Corner | 1 pF (uA) | 5 pF (uA) | Change |
|---|---|---|---|
| tt | 0.4849 | 0.4842 | -0.16% |
| ss_cold | 0.4788 | 0.4784 | -0.09% |
| ff_hot | 0.4707 | 0.4697 | -0.21% |

With 0.2 pF on the pin the current at tt is 0.4855 uA, so a small pin does not upset the diode either. Removing RBP (diode tied straight to VBP) left a 0.64% change over the same range, so RBP stays. The figures come from a copy of the comparator testbench with the pin capacitance as a parameter, run with `signoff sim` at the three corners on the schematic.

Every testbench that feeds IREF should load the pin with 2 pF to VSS, the middle of the range a bonded pad with its ESD and routing presents.
