# Well testbenches and stopped transients

The well testbenches measure each figure of the well loop at several points: the phase margin (`pm_deg`) of the well loop at a quarter, a half and three quarters of the span and of the reference and clamp loops, the settling time after EN (`settle_us`) at the same well points, and the distance of a railed well from its rail (`rail_mv`) with IREF at 1, 0.25 and 3 times nominal and the test pin idle and selected. A point is left out only where the loop does not regulate there, or, for `rail_mv`, where the well does not rail. The line that leaves it out says so in those words. Any other reason for a missing figure fails the run. When a run passes with fewer figures than points, you will find a skip line for each missing one in its run.log.

## How a run fails

A deck fails a run by printing a line that begins with `Error:`. signoff voids any run whose log holds an ngspice error (the spec page of `signoff help`), so it reports the run as failed and quotes the line. The post script `benches/well/well_settle.tcl` exits non-zero instead, and signoff quotes its last line, which repeats the first failure.

| Part | Case | Result |
|---|---|---|
| well_rails.sp | the well regulates, so the case does not rail | `rail_mv skipped ...: the well does not rail (...)` |
| well_rails.sp | the rail transient ends before 2.49 us | error line |
| well_steps.sp | no VREF in the sweep puts the well at the point | error line |
| well_steps.sp | the enable step ends before 57.4 us | error line |
| well_margin.sp | a well point fails its regulation test, or the clamp holds the well at none of its four settings | `pm_deg skipped ...: the loop does not regulate at this point` |
| well_margin.sp | no VREF in the sweep puts the well at the point | error line |
| well_margin.sp | loop gain below one at 10 Hz, or no unity-gain crossing below 100 MHz | error line |
| well_settle.tcl | the OTA inputs leave their usual offset or the clamp amplifier drives | `settle_us skipped ...: the loop does not regulate at this point`, exit 0 |
| well_settle.tcl | the OTA inputs sit at their usual offset and the clamp rests, but the well ends more than 2 mV from its target, so it was still moving at the step's end | exit 1 |
| well_settle.tcl | the list of stepped points is missing, empty or garbled, a listed point has no record, a record ends before 57.4 us or holds a bad row, or a record belongs to an unlisted point | exit 1 |
| well_devices.tcl | signoff sim fails, or a corner has no log or stops before its last line | exit 1 |

The VREF sweep runs from 0.5 to 1.3 V and looks for the first VREF at which the well passes its target. A point that it misses can still regulate at a VREF outside the sweep, so a miss does not show that the loop fails to regulate there. The loop gain is read only after the well point or the clamp has passed its regulation test, so a gain that starts below one or never falls through it is a failed measurement, not a point to leave out.

The enable steps write `well_settle_points.txt` with the points they step (3 in `well_settle`, `well_select` and `well_select_en`, 1 2 3 in `well_loop`). Before, `well_settle.tcl` judged whichever records it found and failed only when there were none.

A transient that stops with ngspice's own "Timestep too small" was already void in signoff. The bench's own check now fails as well, so a transient that ends early without that message is no longer a skip.

## Runs

Every run used one core. CPU seconds are user time from `/usr/bin/time`.

| Command | Result | CPU s |
|---|---|---|
| `signoff sim signoff/eurysar.toml well_rail --corner tt --samples 0 -j 1 --out build/sim/well_rail_tt_before` (before the change) | rail_mv 2.6533 to 2.9228 mV, exit 0 | 13.1 |
| `signoff sim signoff/eurysar.toml well_rail --corner tt --samples 0 -j 1 --out build/sim/well_rail_tt` | rail_mv 2.6533 to 2.9228 mV, exit 0 | 11.7 |
| `signoff sim signoff/eurysar.toml well_settle --corner ss_cold --samples 0 -j 1 --out build/sim/well_settle_ss_before` (before the change) | settle_us 38.75 us, exit 0 | 65.3 |
| `signoff sim signoff/eurysar.toml well_settle --corner ss_cold --samples 0 -j 1 --out build/sim/well_settle_ss` | settle_us 38.75 us, the same step record byte for byte, exit 0 | 61.2 |
| `signoff sim signoff/eurysar.toml well_loop --corner tt --samples 0 -j 1 --out build/sim/well_loop_tt` | pm_deg 71.13 to 123.33 deg, settle_us 25.89 to 33.39 us, rail_mv 2.6533 to 2.9228 mV, exit 0 | 183.8 |
| `tclsh benches/well/well_devices.tcl tt` | every device line and the last line, exit 0 | 2.7 |
| `make unit` | every test passes, 24 of them in tests/test_well_settle.tcl | |

The `well_loop` figures at tt are those of the datasheet (71.1 deg, 33.4 us, 2.92 mV). It was not run before the change.

The failing paths were shown on copies of the decks in build/demo, with a configuration that adds them as testbenches to a copy of signoff/eurysar.toml. Each copy only shortens one transient, so that it ends early without an ngspice error.

| Command | Copy | Result | CPU s |
|---|---|---|---|
| `signoff sim build/demo/eurysar.toml well_rail_old_stop --corner tt --samples 0 -j 1 --out build/sim/demo_rail_old_stop` | deck before the change, rail transients to 1 us | two rail cases skipped, no line printed, exit 0 | 8.0 |
| `signoff sim build/demo/eurysar.toml well_rail_stop --corner tt --samples 0 -j 1 --out build/sim/demo_rail_stop` | rail transients to 1 us | run failed on both rail cases with IREF x 3, exit 1 | 8.3 |
| `signoff sim build/demo/eurysar.toml well_settle_stop --corner ss_cold --samples 0 -j 1 --out build/sim/demo_settle_stop` | enable step to 5 us | run failed at the three-quarter point, exit 1 | 15.7 |
| `signoff sim build/demo/eurysar.toml well_settle_quiet --corner ss_cold --samples 0 -j 1 --out build/sim/demo_settle_quiet` | enable step to 5 us, error line turned into a plain line | post failed on the missing record of the three-quarter point, exit 1 | 15.6 |
| `signoff sim build/demo/eurysar.toml well_margin_short --corner tt --samples 0 -j 1 --out build/sim/demo_margin_short` | well_margin.sp alone, loop gain read to 20 Hz | run failed on all nine loops without a unity-gain crossing, exit 1 | 13.4 |

The VREF sweep found every point in each run above, so the error for a missed point and the one for a gain below one at 10 Hz were not forced.
