# Layout: rhigh bars without EXTBlock and nSD

## Failure

The first GDS of the comparator core matched the schematic in every transistor and capacitor, but the extraction found no rhigh at all. Magic writes the rhigh body (PolyRes) and its contacts, and leaves out the EXTBlock (111/0) and nSD (7/0) layers that mark the poly as a high-resistance resistor. Without them the extraction sees plain poly between two contacts, so each port of a resistor string lacked its resistor ends.

## Fix

The layout script writes a small GDS with one cell for each bar length. The cell holds a rectangle on 111/0 and on 7/0 that covers the bar's poly with 0.18 um to spare, as the kit's own cells do. Magic reads that file with `gds readonly true`, which keeps layers it cannot paint, and the script places the cell on top of every bar. The extraction then finds every rhigh, and the KLayout deck passes the bars with `bar 0`.
