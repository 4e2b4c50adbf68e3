# Schematics: the redraw with wires

The comparator, well bias, sampler and test mux schematics were redrawn so that a reviewer can follow the circuit. Supplies run as rails along the top and bottom of each group, signals flow from left to right, and wires join the signal path, the mirrors and the loops. Labels are left on supplies, bodies, clocks and enables, the logic nets that fan out across a cell, and every net that a testbench reads by name. The comments that give the reasons for sizes stand beside their devices. Every instance name and every device parameter is unchanged. Pictures of the four cells are in `doc/schematics/`, and `make schematic_images` draws them again (it needs `rsvg-convert` from librsvg2-bin and ImageMagick, and is not run in CI).

| Cell | Labels before | Labels after | Wires after |
|---|---|---|---|
| comparator | 140 | 43 | 168 |
| well_bias | 232 | 45 | 250 |
| sampler | 112 | 47 | 121 |
| test_mux | 258 | 85 | 291 |

The wire loads of the sampler and the test mux now hang from their own nets instead of sitting in a separate group. The comparator core, the DAC and the top level were not redrawn.

## Nets that the testbenches read

These nets keep their labels, with the same names, in the same subcircuits.

| Cell | Nets |
|---|---|
| comparator | TS, TAILB, D1, D2 |
| well_bias | VS, VHT, VCL, RT, OT, OD, AT, AD, VR1, CT, CD |
| sampler | BOOST_TOP, BOOST_BOTTOM, GATE, GATE_LOW, PGATE, MID, STACK1, STACK2, HOLD, TRACK, HOLD_LATE |
| test_mux | none |

## Equivalence

xschem names unlabelled nets afresh on every netlist, so the old and new netlists were compared with netgen rather than as text. The netlists from `make netlists` before the redraw were copied to a folder outside the tree, called OLD below. Each comparison was run from the project's root after `make netlists`, as

```
netgen -batch lvs "OLD/CELL.spice CELL" "build/xschem/CELL.spice CELL" \
  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/h3/netgen/CELL.out
```

| Cell | Devices compared | Result line |
|---|---|---|
| comparator | 36 and 36 | Final result: Circuits match uniquely. |
| well_bias | 45 and 45 | Final result: Circuits match uniquely. |
| sampler | 24 and 24 | Final result: Circuits match uniquely. |
| test_mux | 52 and 52 | Final result: Circuits match uniquely. |
| comparator_core | 2, 36 and 45 on each side | Final result: Circuits match uniquely. |

No comparison reported property errors. The well bias has 84 devices, and netgen merges its resistor strings in series before it counts. Note that the kit's setup file ignores the `cparasitic` class, so the wire loads of the sampler and the test mux are missing from the counts above. They were compared once more with the model renamed in both netlists (`sed 's/ cparasitic / wireload /'`), which netgen then treats as a black box and checks with its `C` value:

| Cell | Devices compared | Result line |
|---|---|---|
| sampler | 33 and 33 | Final result: Circuits match uniquely. |
| test_mux | 77 and 77 | Final result: Circuits match uniquely. |

A `C=1f` changed to `C=2f` in one copy gave "Netlists match uniquely with property errors", so the renamed class is compared with its values.

## Hazard: supply symbols make global nets

The first redraw used xschem's `vdd.sym` and `gnd.sym` for local supplies. Both symbols are global, so the netlist gained a `.GLOBAL VSS` line, and inside the subcircuit VSS was no longer the port. netgen still reported a unique match, because it compares by name. The sampler testbench did not: it gave 2.2 LSB of droop instead of 0.0019. Use `lab_pin.sym` for supplies inside a block, and check that no netlist contains `.GLOBAL`.

## Display of the rhigh resistors

The kit's `rhigh` symbol prints its value as an unevaluated formula under xschem 3.4.7, a line of about 500 units that ran across the resistor strings. Every rhigh instance in the well bias carries `text_size_3=0`, which hides that one line. The attribute changes only the picture, and the netlist is the one above.

## Testbench figures

Both benches ran at tt with `signoff sim signoff/eurysar.toml BENCH --corner tt`, once on the old schematics and once on the new netlists.

| Figure | Before | After |
|---|---|---|
| test_mux error_mv | 0.073677 | 0.073677 |
| test_mux nwell_min_vcl_mv | 130.83 | 130.83 |
| test_mux nwell_shift_mv | -27.652 | -27.652 |
| sampler track_error_lsb | 2.4363e-05 | 2.4363e-05 |
| sampler droop_lsb | 0.0018204 to 0.0018773 | 0.0018204 to 0.0018773 |
| sampler junction_fwd_v | 0.16124 | 0.16124 |

`signoff run signoff/eurysar_core.toml` on the redrawn core ended in SIGNOFF PASS, with LVS "120 devices and 18 ports match" and a first-stage current of 0.488 to 0.511 uA over the three corners (177 s of CPU).

## Labels that later benches read

The redraw kept a label on every net that the benches of that time read, but it dropped VS, the comparator's common-source node, because only the model's window run, written at the same time, probes it. signoff names the extracted core's nets after the schematic's, so the net became `x1_net3`, and the model's window run failed with "the window run gives no source_level". VS is labelled again on the wire from the tail switch to the pair.

The planted fault of the test mux is a patch against `xschem/test_mux.sch`, so it no longer applied to the redrawn file. It was made again against the redrawn schematic, with the same slip (MDU left out).

The model's block decks map `xdut.x1.NET` to the extracted `xdut.x1_NET`, and at first only for an instance named `xdut`. A core placed as `xcore` in the array run therefore had its forced nodes on new, unconnected nets, so the core was not held as the deck meant. The mapping now covers any instance name.
