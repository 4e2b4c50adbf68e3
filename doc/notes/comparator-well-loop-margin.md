# Comparator: what the well loop buys

## At the three corners

The comparator testbench runs once with EN high and once with EN low (`loop = 0`), where the well rests at VDDA. The tail margin is the tail's drain-source voltage, V(VTAIL) - V(TS) averaged from the clock edge to the decision, less 0.146 V. That is the largest saturation voltage of M1 over the three corners, read from the device at the schematic by the comp_vdsat testbench (0.124 V at tt, 0.100 V at ss_cold, 0.146 V at ff_hot), so the margin reads from labelled nets and survives extraction.

| Corner | First-stage current, loop / VDDA | Decision time at 0.88 mV, loop / VDDA | Tail margin, loop / VDDA |
|---|---|---|---|
| tt | 0.496 / 0.492 uA | 57.8 / 59.1 ns | 226 / 192 mV |
| ss_cold | 0.488 / 0.479 uA | 83.3 / 86.1 ns | 78 / 21 mV |
| ff_hot | 0.493 / 0.493 uA | 37.3 / 37.3 ns | 364 / 364 mV |

At ff_hot the well rests at VDDA with or without the loop, so the two runs agree. At ss_cold the loop holds the well at its clamp and gives the tail 56 mV more headroom.

## Lowest supply at ss_cold

The supply sweep (`tclsh benches/comparator/supply_sweep.tcl`, comparator testbench at ss, -40 C) walks the supply down and compares the current with its typical value, 0.496 uA.

| VDDA | With the loop | With the well at VDDA |
|---|---|---|
| 1.08 V | -1.7% | -3.5% |
| 1.04 V | -2.2% | -4.5% |
| 1.00 V | -2.9% | -7.0% |
| 0.975 V | -3.6% | -11.2% |
| 0.95 V | -4.4% | -19.5% |
| 0.925 V | -6.2% | -32.6% |
| 0.90 V | -10.4% | -49.3% |
| 0.875 V | -18.7% | -66.8% |
| 0.85 V | -32.2% | fails (6 wrong decisions) |

The current stays within 15% down to 0.975 V without the loop and down to 0.90 V with it. The loop therefore replaces about 75 mV of supply margin at the slow, cold corner.

## The 0.9 V point of the first cut

An earlier sweep of the first-cut comparator showed the current without the loop falling to 0.418 uA at 0.95 V and then rising again to 0.493 uA at 0.9 V. Repeating that run on the first-cut schematics shows why. At 0.9 V the operating point failed and ngspice fell back to a transient operating point, which left both inputs at 13 mV instead of 0.45 V. The testbench holds the inputs only through 1 GOhm, so they stayed there for the whole 9.4 us run. With the gates near VSS the pair had 0.45 V more drive, its common source fell (0.03 V during reset against 0.42 V at 0.95 V), and the tail regained its saturation. The rise was a testbench artifact. In the present design the operating point converges at every supply of the sweep and the current falls monotonically. The comparator testbench now checks that its inputs start within 10 mV of the common mode and prints no figure otherwise.
