# DAC layout redrawn for matching

## Failure

The first drawn DAC lost most of the schematic's linearity. With matched devices the `dac_dnl` testbench gave 0.348, 0.365 and 0.328 LSB at tt, ss_cold and ff_hot on one side, against 0.04 LSB on the schematic before the layout, and `model_dac_dnl` gave 0.345, 0.362 and 0.317 LSB. The cause was the units' surroundings, not their centroids. Each bit's coupling from the top plate to its own bottom plates, per unit, ran from 0.623 to 0.771 fF, because a bit's M4 line ran only as high as its highest unit in each column, so the bits of the top row (5 and 4) carried the longest lines and the topmost line of each column saw the top-plate bars with no neighbour beside it. Twelve of the sixteen sub units stood on an open edge, and PLATE0 coupled 2.13 fF into the sub node, against about 0.66 fF for a unit of bits 1 to 3, because its track ran beside the long SUB track of the channel.

## What Magic's extraction couples

Magic extracts fringe capacitance up to 8 um from an edge (`sidehalo 8` in the kit's extraction rules), so at a 7 um pitch every unit couples to its neighbours' metal and every bottom-plate line couples to the top-plate bars where it crosses a gap between rows. A test array of units, each with its bottom plate on a net of its own, showed the parts:

| Case | Top-plate coupling per unit |
|---|---|
| Inside the array, no lines | 0.661 fF |
| Edge row or column, no lines | 0.019 to 0.028 fF less |
| Each row gap that the unit's own line crosses | about 0.010 fF more |
| The outermost line of a column, without a line beside it | about 0.19 fF more |

So a line adds weight to its bit by the gaps that it crosses, and lines shield each other from the bars.

## Fix

`layout/dac.tcl` now gives every active unit the same surroundings:

- The main array is 9 x 7 units in a ring of dummies, so there is no odd place. Bit 4 is the centre unit, bits 5 and 6 sit beside it, and bits 9, 8 and 7 hold the edge places in proportion to their unit counts. Every bit is common-centroid.
- Every active unit has a line of its own under its column, from its own via up to a height that every line of the array shares, so each line crosses the same gaps. A VSS line at each side of a column's lines gives the outer lines the same neighbours as the others.
- The ring rows carry VSS bars of the same shape as the active rows' top-plate bars. The top-plate bars join on a TopMetal2 strap in the gap at the array's right end.
- The sub array has a ring of its own, which also surrounds the bridge. The sub node's bars join on a TopMetal2 strap in a gap at the sub array's right end, which also drops the node to its reset switch.
- The driver rows end with the sub node's reset switch under that drop, and the sub node's column keeps the places beside it free, so no bottom-plate track or column runs beside SUB.
- The bridge is 4.22 um square, sized from the `dac_dnl` testbench of both sides on the extraction.

The drawn DAC is 118.3 x 90.6 um (10,712 um²), against 107.5 x 99.1 um before.

## Extraction

The per-unit coupling from each bit's bottom plate to its top node, from `tclsh benches/blocks/dac_coupling.tcl build/extracted/dac.spice` after `signoff extract signoff/eurysar_dac.toml dac`:

| Bit | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Node | TOP | TOP | TOP | TOP | TOP | TOP | SUB | SUB | SUB | SUB |
| First layout (fF) | 0.653 | 0.641 | 0.623 | 0.646 | 0.771 | 0.715 | 0.709 | 0.617 | 0.657 | 2.129 |
| Redrawn (fF) | 0.630 | 0.628 | 0.631 | 0.634 | 0.634 | 0.634 | 0.611 | 0.628 | 0.615 | 0.615 |

The main bits now spread by 0.006 fF a unit, against 0.148 fF, and no main plate couples into the sub node.

## Side by side

Every figure is with matched devices. The schematic column is the schematic as it was before the first layout (4.15 um bridge and its estimated wire loads). Runs: `signoff run signoff/eurysar_dac.toml` for `dac_dnl` and `dac_top_parasitic`, and `signoff sim signoff/eurysar.toml adc_model dac --corner tt,ss_cold,ff_hot --samples 0` for the rest, each on the layout of its column.

| Figure (tt / ss_cold / ff_hot) | Schematic | First layout | Redrawn |
|---|---|---|---|
| `dac_dnl`, worst side (LSB) | 0.041 at tt | 0.348 / 0.365 / 0.328 | 0.040 / 0.084 / 0.068 |
| `model_dac_dnl`, differential (LSB) | 0.047 at tt | 0.345 / 0.362 / 0.317 | 0.031 / 0.079 / 0.077 |
| SNDR at -0.5 dBFS, model (dB) | 60.72 at tt | 60.33 / 60.75 / 59.71 | 60.76 / 61.26 / 60.25 |
| `dac_top_parasitic`, drawn DAC alone (%) | | 2.48 / 2.33 / 2.67 | 2.71 / 2.53 / 2.91 |
| `top_parasitic`, `dac` testbench, worst corner (%) | 1.78 at tt | 3.32 | 3.57 |

Bit weights of the redrawn DAC in LSB, from `dac_dnl` (P side, SUBREF at VSS, and N side, SUBREF at VREF):

| Corner | Side | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | P | 0.994 | 2.000 | 4.003 | 8.000 | 16.003 | 32.005 | 64.010 | 128.005 | 255.980 | 512.001 |
| tt | N | 0.994 | 2.000 | 4.003 | 8.000 | 16.003 | 32.005 | 64.010 | 128.004 | 255.981 | 512.002 |
| ss_cold | P | 0.998 | 2.007 | 4.016 | 8.026 | 16.002 | 32.003 | 64.007 | 127.996 | 255.973 | 511.973 |
| ss_cold | N | 0.998 | 2.007 | 4.016 | 8.026 | 16.002 | 32.003 | 64.006 | 127.998 | 255.972 | 511.972 |
| ff_hot | P | 0.989 | 1.992 | 3.987 | 7.968 | 16.004 | 32.007 | 64.015 | 128.012 | 255.994 | 512.032 |
| ff_hot | N | 0.989 | 1.992 | 3.987 | 7.968 | 16.004 | 32.007 | 64.015 | 128.012 | 255.994 | 512.032 |

The two sides agree within 0.003 LSB. What is left is the sub array's gain, which moves by 0.11 LSB over the corners: the sub node's 18 fF of wiring does not follow the MIM's area capacitance from wcs to bcs, so the bridge that suits tt is a little small at ff_hot and a little large at ss_cold. The 4.22 um bridge splits that between the extremes.

## Mismatch

In the clean-clone CI run at commit 0b8c662, `adc_model` gave a differential DAC DNL from the block runs' weights of 0.031, 0.079 and 0.077 LSB at tt, ss_cold and ff_hot with matched devices, and at most 0.338, 0.288 and 0.410 LSB over its ten mismatch samples a corner (sample 6 at each). With the systematic part gone, the unit capacitors' own mismatch sets what is left.

## Attempts

| Attempt | `dac_dnl` worst side, tt / ss_cold / ff_hot |
|---|---|
| Redrawn with the 4.21 um bridge of the first layout | 0.071 / 0.020 / 0.132, missed at ff_hot |
| Bridge 4.22 um | 0.040 / 0.084 / 0.068, met |

One `adc_model` run was made on a GDS of the redrawn DAC without the VSS lines beside each column's lines (a build left over from the top-plate parasitic trial below). It gave `model_dac_dnl` 0.420, 0.334 and 0.536 LSB, with bits 7, 8 and 9 heavy, because they hold the edge rows whose lines are the outer ones. The VSS lines stay.

## Top-plate parasitic

The redraw adds about 3.3 fF from TOP to VSS on one side: 4.4 fF from the VSS lines beside each column's lines and 1.1 fF from the VSS bars of the ring rows (each measured by drawing the DAC without it), less what the removed wide strap gap saved. `top_parasitic` on the `dac` testbench rises from 3.32% to 3.57% at ff_hot against its 4% row, so the macro's top-plate wiring has 0.43% left, about 7 fF a side. This is more than the DAC's share before the redraw, and is listed in signoff/pending (`dac_top_parasitic_share`).

## Fill

The chip's metal fill must not land on the arrays unevenly, so the arrays and the top-plate metal are to carry the kit's no-fill layers (datatype 23 on each drawn layer), and the macro follows the same rule. The kit's Magic technology, which the layout scripts use, has only one fill-blocking layer, written to 160/0, which the kit's fill scripts do not read. The no-fill layers are therefore not drawn yet, and the item is listed in signoff/pending (`dac_no_fill`).

## Crossings

The `dac` testbench ran on the redrawn DAC at the four process crossings at commit 0b8c662, with `signoff sim benches/converter/crossings.toml dac --samples 0` and `--corner ss_cold --at vdd=1.32`, `--corner ff_hot --at vdd=1.08` and `--corner ss_cold_passives_best,ff_hot_passives_worst`. Every row was met. The sub node's lowest level was -0.038 V (ss, -40 C, 1.32 V, against -0.1 V), the top-plate parasitic at most 3.21% (ff, 90 C, 1.08 V) and the settling error at most 0.00076 LSB. These runs are not yet in doc/crossings.md, which `make crossings` writes.
