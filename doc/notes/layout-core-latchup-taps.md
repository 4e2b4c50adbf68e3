# Layout: substrate taps within 20 um of every part of the core's NMOS

## Failure

SG13G2 Layout Rules, section 7.2 Latch-up, rule LU.b, allows at most 20 um from any part of an N+ active outside an n-well to a substrate tie (LU.a is the same for P+ active in an n-well and its well tie). In the core's bias row a tap is placed before a device whenever the last tap lies more than 12 um back. That pitch does not bound a long device. The OTA tail MOT, nine 1/4 um fingers, made one active 39.7 um long between taps at x = 55.9 and 104.5 um, so its middle, near x = 80.2 um, lay 24.3 um from either tap. The kit's KLayout deck flags only an active that has no part within 20 um of a tie, so its latchup table passed the core, and so did signoff's DRC.

## Fix

`layout/comparator_core.tcl` cuts MOT between fingers into three pieces of three fingers (the `pieces` table). The bias row's 12 um tap rule then puts a substrate tap beside each piece. The extraction still gives nine 1/4 um devices on the same nets, so LVS matches as before (145 devices and 19 ports).

The script now also stops with an error if any point of a device in a tapped row lies more than `tap_reach` (20 um) from a tap of its row. It counts the device's full height below the tap as distance too. On a copy of the script with MOT in one piece it stopped at the bias row, at x = 75.92 um.

After the cut, no N+ active outside the n-well lies more than 20 um from a substrate tie in the core, and no P+ active in a well more than 20 um from a well tie. That is from a KLayout script outside the repository, which grows the ties by 20 um and subtracts them from the actives, run on the GDS of all four drawn blocks. The DAC, the sampler and the test mux had no such part before the change either. With the two taps the core is 31,286 um², 806 um² more, in `signoff run signoff/eurysar_core.toml --only drc,lvs`, which found no DRC error and an LVS match.
