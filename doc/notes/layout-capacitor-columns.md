# Layout: capacitor tabs on a shared column

## Failure

When the large MIM capacitors moved from a row of their own onto shelves over the bias rows and the resistors, LVS reported NWELL, VDDA and VSS shorted together with the substrate. Every shelf started at the same x, so the bottom-plate tabs of CNW, CCC and CBP came down on one x and their M4 columns overlapped.

## Fix

Each plate's two columns (top plate at its centre, bottom plate beside its edge) are kept at least one column pitch from every other plate's, by sliding a plate to the right until both are free, and the script stops with an error if two still meet. The columns of other nets are chosen after the capacitors' and avoid them. The cell went from 63,400 um² with the capacitors in a row to 25,400 um².
