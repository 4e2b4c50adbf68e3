# CI CPU time

The sign-off runs of CI took 4,758 CPU-seconds (79 CPU-minutes) against a budget of 60. The six adc_dc runs of the whole converter took about 34 of them and the three well benches about 28.

## Where adc_dc spends its time

A 30 us window of adc_dc at tt (`rusage all`, one run on a quiet machine) took 65 s for 12,331 time points and 39,359 Newton iterations on 1,714 equations. Of that, 56 s (86%) was device load, so the cost is the 278 MOS devices evaluated at every iteration, not the matrix. The time points cluster at the clock edges: per 625 ns cycle about 60 fall in the 25 ns after the rising edge, 54 around the comparator's decision and 87 in the 25 ns after the falling edge, where the controller moves the DAC and the comparator resets. The quiet parts of the cycle already take steps near the 200 ns bound.

The run must cover 162.5 us, because the controller holds DVALID low for 128 cycles after EN and the eight codes follow. So only fewer points per cycle, or cheaper points, can save time.

## Solver settings tried on adc_dc

Each setting was added to the deck's own `.option` line and run with `signoff sim`.

| Setting | Result |
|---|---|
| reltol=1e-3 | Half the time, but the matched tt run stopped with a timestep too small at 119.5 us and two of three tt mismatch samples at 76 and 79 us |
| KLU | 25% less CPU, but tt mismatch sample 2 stopped at 30.7 us |
| reltol=1e-3 with KLU | Three of four tt runs stopped |
| trapezoidal | 23% fewer points and the same codes in all four tt runs, but ss_cold stopped at 18.9 us |
| trtol=14, minbreak=20p | The same number of points |
| chgtol=1e-16 | 2.4 times the points |
| reltol=1e-3 with trtol=1 | 6,715 points in the 30 us window, but the whole tt run stopped at 119.5 us and ss_cold at 8.2 us |

Every stop fell inside a latch regeneration, so the deck keeps gear integration with the configuration's reltol of 1e-4 and the 200 ns bound.

## XSPICE holds trtol at 1

Every adc_dc log prints "Reducing trtol to 1 for xspice 'A' devices": ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, and only the control variable `xtrtol` overrides it. That is why trtol=14 in the table above changed nothing. The well, comparator and block benches have no XSPICE device and run with trtol 7.

A 25 us window of adc_dc at tt (quiet machine, `rusage all`) took 51 s for 7,222 accepted and 2,098 rejected points. Per clock cycle the points fall about 27 in the 12.5 ns after the rising edge, 11 around the decision and 60 in the 12.5 ns after the falling edge, where the DAC moves and the comparator resets, some with steps of a few picoseconds.

| Setting | 25 us window | Six adc_dc runs (`signoff sim ... adc_dc -j 6`) |
|---|---|---|
| none (trtol 1) | 51 s, 7,222 points | all six run, 379 to 394 s each in CI |
| `set xtrtol=7` | 36 s, 4,476 points | tt 233 s and two tt samples about 240 s; the same codes at tt and in sample 3, but 579 against 580 at 120 mV in sample 1; ss_cold stopped at 9.4 us, ff_hot at 150.1 us and tt sample 2 at 36.9 us, each with a timestep too small |
| `chgtol=1e-13` | 36 s, 4,257 points | tt, ff_hot and samples 1 and 3 in 237 to 268 s with the same codes and power within 0.1%; ss_cold stopped at 16.9 us and tt sample 2 at 75.7 us |
| `chgtol=1e-12` | stopped at 18.8 us | not run |
| `itl4=30` or `itl4=100` | the same points as none | not run |

The ss_cold stop with chgtol=1e-13 was run again alone with every node saved. It stops 52.8 ns after a rising clock edge, while the integrating nodes part (0.36 V and 0.05 V) and the latch begins to regenerate, after steps of 7.8 and 13.6 ns. ngspice names no node or device ("cause unrecorded"), and raising itl4 to 100, gmin to 1 pS, abstol to 10 pA or pivtol did not carry it through. Looser settings only moved the stop earlier: with `set xtrtol=1000`, which leaves the step to the 200 ns bound and Newton, it came at 5.7 us, with abstol=1e-7 at 6.9 us, with abstol=1e-9 at 9.4 us, and with maxord=1 at 16.3 us, in 71 s against 25 s. Once Newton fails on a long step into a regeneration, no shorter step from the same point converges either. `.option cshunt`, which adds a capacitor to ground at 557 nodes of the deck (1,714 equations), carried the same window through with 1e-17 F (and even with xtrtol=1000) but stopped at 5.7 and 6.9 us with 1e-16 and 1e-18 F, so whether a run stops follows the steps it happens to take, and no setting tried makes it reliable. The looser settings stop where the step is long as the latch starts to move, as the well benches did without their breakpoints, so adc_dc keeps trtol 1 and the configuration's tolerances.

chgtol=1e-13 in the well benches' options gave the same figures at ss_cold for well_loop (settle 38.77 us against 38.76 us, the same phase margins and rails) in 233 CPU-seconds against 288, but was not tried over their 23 runs of CI, so it is not taken.


## Well benches

The enable steps force breakpoints through each decision and used a 5 ns bound. Without the breakpoints, a 50 ns bound stopped at 3 to 4 us at ss_cold, and so did the trapezoidal method, tighter abstol and vntol, and a 100 nF bench capacitor on VREF. chgtol=1e-16 and trtol=1 each carried that run through with the same settling time (38.75 us against 38.76 us), at 138 and 94 CPU-seconds. With the breakpoints kept and the bound raised to 50 ns, the five ss_cold mismatch samples of well_settle gave exactly the figures of the 5 ns runs (37.55 to 40.68 us) in 90 CPU-seconds a run, against about 130. The rail transients with a 10 ns bound in place of 2 ns gave the same rails and took the same time, so they were left as they were.

## Block benches

| Bench | Change | CPU at ff_hot | Figures at ff_hot |
|---|---|---|---|
| sampler | 1 ns bound to 20 ns | 70 to 7.6 s | droop 0.1331 to 0.1312 LSB, junction and tracking unchanged |
| dac | 1 ns bound to 10 ns | 42 to 9.9 s | unchanged to four digits |

The hold testbench was also tried with a 50 ns bound in place of 10 ns. At ff_hot it gave a droop of 0.1628 LSB against 0.164 LSB in 42 CPU-seconds, but in the next CI run its ss_cold transient stopped with a timestep too small at 44.3 us, so it keeps the 10 ns bound.

## With the model and the controller

The model's 33 adc_model runs, the block runs that adc_dc now makes for `model_diff_lsb`, the controller's flow and testbenches, and two more planted faults were added after the figures above. In the first CI run with them (clean clone, 8 cores) `signoff run signoff/eurysar.toml` took 6,073 CPU-seconds and `signoff/eurysar_core.toml` 161, about 104 CPU-minutes against the budget of 60. The next run, with the hold testbench back at 10 ns, took 5,202 and 152 CPU-seconds (about 89 CPU-minutes, 14.7 minutes on 8 cores), 15% less for the same benches apart from the hold bound.

The CI run after the model's span step (/tmp/ci3, clean clone, 8 cores) took 6,115 and 165 CPU-seconds, about 105 CPU-minutes, with the six adc_dc runs at 387 to 475 s each by their folders' file times. The next one (/tmp/x, commit 9e1129d, on a quieter machine) took 5,055 and 154 CPU-seconds, about 87 CPU-minutes, with the longest adc_dc run at 363 s and the longest well_loop run at 284 s.

## Why the budget is out of reach

The six adc_dc runs are what the rows ask for: dc_inl and model_agreement at each of the three corners, and dc_inl_mismatch on three mismatch samples. Each must simulate about 260 clock cycles, because the controller holds DVALID low for 128 cycles after EN, and at trtol 1 a run takes 380 to 395 CPU-seconds on a loaded machine, so they alone take about 2,300 of the 3,600 CPU-seconds. The well benches (well_loop at three corners, well_settle on five and well_rail on fifteen mismatch samples) take about 1,650 more, and adc_model's 33 runs about 600. Three rounds of attempts are recorded above: the solver settings of the first table, the step bounds of the block benches, and the XSPICE and tolerance settings of this section. None brings CI within 60 CPU-minutes without a stop, so the budget stays open in signoff/pending with the figure of the last CI run.

## The drawn DAC, the kick run and a slower machine

The CI run at commit a594bbb (clean clone, nothing else running) took 17,548, 340 and 46 CPU-seconds for the three configurations, about 299 CPU-minutes, and 47.7 minutes on 8 cores. The machine of that run was slower than the one of the earlier runs for the same decks: the comparator testbench took 32 CPU-seconds a run against 12, and well_loop, whose deck did not change, up to 14.5 minutes against 4.7 to 5.5. The time-outs of well_loop and adc_dc were therefore raised to 45 and 65 minutes, three times their runs in this CI run.

Beside the machine, three changes add CPU to every model run, and the extraction changes two testbenches by more than 20%:

| Testbench | Change | Figures |
|---|---|---|
| adc_model | The array run holds the extracted DAC, and ends with two ramp windows for the sampler's lag | 47 CPU-seconds a run at tt on the extraction against about 25 on the schematic, on one loaded machine (doc/notes/dac-layout-extraction.md) |
| adc_model | The kick run of the clocked core, four transients of the bounds alone | about 26 CPU-seconds a run; with eight threshold searches a side it took 148 CPU-seconds a run against 85 with the bounds alone, both at tt on this machine |
| adc_dc | The model's block runs with six threshold searches, on matched devices only | the mismatch samples now skip the model, because their block runs do not draw the converter's devices |
| adc_dc | The converter on the extracted DAC | 882 CPU-seconds at tt against 981 on the schematic, on one loaded machine, so the extraction did not slow it |

The SNDR runs do not search the threshold, because a DC offset leaves SNDR alone, which saves about 60 CPU-seconds a run.

Folding the kick run's four bound transients into one transient was weighed on the tt kick deck of `signoff sim signoff/eurysar.toml adc_model --corner tt --samples 0` (run folder kept outside the project, ngspice alone, quiet machine). The whole deck took 19.5 CPU-seconds. Loading the netlist and its operating point alone took 1.8, and one bound transient 6.0, so the four transients themselves take about 17 and the three extra loads and operating points at most about 3 CPU-seconds a run (100 CPU-seconds over the 33 runs). The fold was not made, because it would save under 1% of CI.

The 60 CPU-minute budget stays out of reach, and on this machine CI takes longer than 30 minutes on 8 cores. The last CI run before the sampler and the test mux were drawn (landing of commit f82819a) took 2,529 seconds on 8 cores.

## The drawn sampler and test mux

With the sampler and the test mux drawn, every block of the converter is an extraction. Each testbench below was run alone with `signoff sim ... -j 1` on this machine while three sine records ran beside it, and is set against its time in the CI run at a594bbb, in which the machine was fully loaded by CI itself:

| Testbench | Corner | Extracted sampler and mux | CI run at a594bbb | Change |
|---|---|---|---|---|
| adc_dc | tt | 847 CPU-seconds | 1,122 s, and 882 CPU-seconds on one loaded machine | none beyond the load |
| well_loop | ss_cold | 454 CPU-seconds | 864 s | none beyond the load |
| hold | tt, ss_cold, ff_hot | 112, 177, 164 CPU-seconds | 165 to 170 s | none beyond the load |
| adc_model | tt, ss_cold, ff_hot | 54, 92, 86 CPU-seconds | about 95 s | none beyond the load |
| test_mux | each corner | 82 to 92 CPU-seconds | 85 s on average | none |

No testbench changed by more than 20% that can be told from the load. The two new configurations, `signoff/eurysar_sampler.toml` and `signoff/eurysar_test_mux.toml`, took 32 and 25 CPU-seconds in their own `signoff run`.

The CI run at commit 96caeb0 (clean clone, nothing else running, every block drawn) took 14,674 CPU-seconds for `signoff/eurysar.toml` and 245, 31, 27 and 31 for the configurations of the core, the DAC, the sampler and the test mux, about 250 CPU-minutes, and 39.1 minutes on 8 cores, against 299 CPU-minutes and 47.7 minutes at a594bbb on the same machine.

## Each testbench's share of one run

The CI run at commit 0b8c662 (`.ci/run` on a clean clone in /tmp/ci_final, nothing else running, 8 cores) took 14.8 minutes and 5,465 CPU-seconds in all. Its five `signoff run` commands took 5,269, 126, 25, 17 and 15 CPU-seconds (user and system) for `signoff/eurysar.toml` and the configurations of the core, the DAC, the sampler and the test mux, about 91 CPU-minutes. Every simulation runs on one thread and signoff runs eight at once, so each run's time from the first to the last file of its run folder stands for its CPU time. These times add up to 5,493 seconds against the 5,452 CPU-seconds that /usr/bin/time gave for the five commands.

| Testbench | Runs | Seconds | Share |
|---|---|---|---|
| adc_dc | 6 | 2,305 | 42.0% |
| adc_model | 33 | 882 | 16.1% |
| well_loop | 3 | 709 | 12.9% |
| well_rail | 15 | 379 | 6.9% |
| well_settle | 5 | 305 | 5.6% |
| comparator | 21 | 236 | 4.3% |
| hold | 3 | 179 | 3.3% |
| core (eurysar_core) | 3 | 107 | 1.9% |
| sar_flow | 1 | 98 | 1.8% |
| test_mux | 3 | 92 | 1.7% |
| comp_noise | 3 | 89 | 1.6% |
| planted faults, all configurations | 7 | 50 | 0.9% |
| dac | 3 | 20 | 0.4% |
| sampler | 3 | 12 | 0.2% |
| idle | 3 | 11 | 0.2% |
| dac_dnl (eurysar_dac) | 6 | 9 | 0.2% |
| the other testbenches |  | 10 | 0.2% |

A machine that is 2.5 times slower takes about 2.5 times each figure, so compare shares rather than seconds. The whole-converter runs (adc_dc and adc_model) take 58% and the well benches 25%. The redrawn DAC added the `dac_dnl` testbench, 0.2% of the run. The earlier runs of this note were made on other machines and give no per-testbench figures of this kind, so no testbench's change of time is claimed here.

## The rail boost, on a slower machine

The CI run at commit f75fba3 (`.ci/run` on a clean clone in /work/ci1, nothing else running, 8 cores) took 32.4 minutes and 12,367 CPU-seconds, about 206 CPU-minutes. Its five `signoff run` commands took 11,962, 275, 49, 29 and 24 CPU-seconds (user and system) for `signoff/eurysar.toml` and the configurations of the core, the DAC, the sampler and the test mux.

Most of the increase over the run at 0b8c662 is the machine. The DAC, sampler and test-mux configurations, which the rail boost does not touch, took 1.96, 1.7 and 1.6 times their earlier CPU time, and the `dac` testbench alone at ff_hot took 12.4 CPU-seconds against about 6.7 in the earlier run. The rest is the boost. Its seven devices extract as 18 (MB6's twelve fingers are twelve devices), so the core's extraction grew from 92 to 110 MOS. The two runs of the `comparator` testbench at tt took 41.8 to 43.7 CPU-seconds against 35.2 to 38.4 for the core without the boost, in three repeats on this machine with four other cores busy. ngspice's `rusage` for its loop-on run gave the same 6,333 accepted time points with both cores, and 16.1 s of device load against 13.3 s. `well_rail` at tt took 24.2 against 22.3 CPU-seconds. The new testbench `well_rail_nominal` took 60 CPU-seconds (0.5% of the run). The 30 minute aim is missed on this machine, and a run that took 32.4 minutes here would take about 17 on the machine of the 0b8c662 run.

| Testbench | Runs | Seconds | Share |
|---|---|---|---|
| adc_dc | 6 | 4,774 | 38.6% |
| adc_model | 33 | 1,927 | 15.6% |
| well_loop | 3 | 1,744 | 14.1% |
| well_rail | 15 | 893 | 7.2% |
| well_settle | 5 | 813 | 6.6% |
| comparator | 21 | 642 | 5.2% |
| hold | 3 | 400 | 3.2% |
| core (eurysar_core) | 3 | 238 | 1.9% |
| test_mux | 3 | 194 | 1.6% |
| comp_noise | 3 | 161 | 1.3% |
| sar_flow | 1 | 123 | 1.0% |
| planted faults, all configurations | 6 | 117 | 0.9% |
| well_rail_nominal | 3 | 60 | 0.5% |
| dac | 3 | 36 | 0.3% |
| sampler | 3 | 22 | 0.2% |
| dac_dnl (eurysar_dac) | 6 | 21 | 0.2% |
| idle | 3 | 20 | 0.2% |
| the other testbenches |  | 18 | 0.1% |

The shares are of the 12,367 CPU-seconds of the run, and each run's time is taken from the first to the last file of its run folder, as above.

## The test tail

The CI run at commit 46b044d (`.ci/run` on a clean clone in /work/ci6, nothing else running, 8 cores) took 27.6 minutes and 10,950 CPU-seconds, about 182 CPU-minutes. Its five `signoff run` commands took 10,634, 210, 38, 23 and 21 CPU-seconds (user and system) for `signoff/eurysar.toml` and the configurations of the core, the DAC, the sampler and the test mux. The testbenches that the test tail does not touch ran faster than at f75fba3 (`dac` 28 against 36, `sampler` 19 against 22 and `dac_dnl` 14 against 21 CPU-seconds), so this machine was about 1.3 times faster, and seconds are not compared across the two runs.

The new testbench `well_select` steps EN with the pin selected at three corners and two crossings, each for 80 us, so that a settling past the 50 us limit still gets a figure. It took 823 CPU-seconds, 7.5% of the run. The test mux testbench now holds the pin selected for 250 us so that the test tail's ramp ends inside it, and its share rose from 1.6% to 2.2%. The core's extraction grew from 110 to 127 MOS (the test tail's ten transistors, of which MOTX extracts as six, and the OTA pair's second fingers).

An earlier CI run on the same machine, at commit a35a2bd, before MPU1 and MSH2 held the switched sources, took 9,648 CPU-seconds and 24.9 minutes. The testbenches that hold the core took 13% to 31% more at 46b044d (`adc_dc` 4,203 against 3,652, `well_loop` 1,420 against 1,081, `test_mux` 240 against 187 and `comparator` 465 against 389 CPU-seconds), while `dac` and `sampler` took the same. The CI run at commit 1e2f0cb, which changes only documents after 46b044d, took 12,057 CPU-seconds and 31.0 minutes on the same machine, 10% more again, so part of the difference is the machine's own variation; whether MPU1 and MSH2 add any cost was not found, and the time points of the runs were not compared.

| Testbench | Runs | Seconds | Share |
|---|---|---|---|
| adc_dc | 6 | 4,203 | 38.4% |
| adc_model | 33 | 1,699 | 15.5% |
| well_loop | 3 | 1,420 | 13.0% |
| well_select | 5 | 823 | 7.5% |
| well_rail | 15 | 689 | 6.3% |
| well_settle | 5 | 594 | 5.4% |
| comparator | 21 | 465 | 4.2% |
| hold | 3 | 284 | 2.6% |
| planted faults, all configurations | 23 | 242 | 2.2% |
| test_mux | 3 | 240 | 2.2% |
| core (eurysar_core) | 3 | 187 | 1.7% |
| comp_noise | 3 | 159 | 1.5% |
| sar_flow | 1 | 103 | 0.9% |
| well_rail_nominal | 3 | 51 | 0.5% |
| dac | 3 | 28 | 0.3% |
| sampler | 3 | 19 | 0.2% |
| idle | 3 | 16 | 0.1% |
| dac_dnl (eurysar_dac) | 6 | 14 | 0.1% |
| the other testbenches, DRC and extraction |  | 49 | 0.4% |

The shares are of the 10,950 CPU-seconds of the run, and each run's time is taken from the first to the last file of its run folder, as above; here the faults' runs are counted by folder, one a corner. The times add up to 11,285 seconds.

## The test tail's start path

The CI run at commit 557ac1d (`.ci/run` on a clean clone in /work/ci1, nothing else running, 8 cores) took 20.7 minutes and 8,494 CPU-seconds, about 141 CPU-minutes. Its five `signoff run` commands took 8,203, 196, 35, 20 and 18 CPU-seconds. The testbenches that the change does not touch ran about 1.4 times faster than at 46b044d (`dac` 20 against 28, `sampler` 13 against 19 CPU-seconds), so seconds are again not compared across the two runs.

The new testbench `well_select_en` raises TEST_SEL with EN at tt and at two crossings, each for 80 us. It took 388 CPU-seconds, 4.6% of the run, and each run about 130 seconds against its 18 minute time-out. The core's extraction grew from 127 to 134 MOS.

| Testbench | Runs | Seconds | Share |
|---|---|---|---|
| adc_dc | 6 | 2,838 | 33.4% |
| adc_model | 33 | 1,148 | 13.5% |
| well_loop | 3 | 975 | 11.5% |
| well_select | 5 | 662 | 7.8% |
| well_rail | 15 | 517 | 6.1% |
| well_settle | 5 | 487 | 5.7% |
| well_select_en | 3 | 388 | 4.6% |
| comparator | 21 | 373 | 4.4% |
| planted faults, all configurations | 23 | 221 | 2.6% |
| hold | 3 | 219 | 2.6% |
| core (eurysar_core) | 3 | 173 | 2.0% |
| test_mux | 3 | 165 | 1.9% |
| comp_noise | 3 | 137 | 1.6% |
| sar_flow | 1 | 82 | 1.0% |
| well_rail_nominal | 3 | 41 | 0.5% |
| dac | 3 | 20 | 0.2% |
| dac_dnl (eurysar_dac) | 6 | 16 | 0.2% |
| sampler | 3 | 13 | 0.2% |
| idle | 3 | 12 | 0.1% |
| the other testbenches, DRC and extraction |  | 39 | 0.5% |

The shares are of the 8,494 CPU-seconds of the run, and each run's time is taken from the first to the last file of its run folder, as above. The times add up to 8,526 seconds.

## The substrate taps beside the OTA tail

The CI run at commit fb9d187 (`.ci/run` on a clean clone in /work/ci1, nothing else running, 8 cores) took 20.2 minutes and 8,314 CPU-seconds, about 139 CPU-minutes. Its five `signoff run` commands took 8,065, 173, 27, 18 and 16 CPU-seconds. No testbench changed. The core's OTA tail MOT now sits in three pieces with a substrate tap beside each (layout-core-latchup-taps.md), and its nine fingers extract as nine devices as before, so the extraction keeps its 134 MOS. Measured as above, adc_dc took 2,783 CPU-seconds (33.5% of the run), adc_model 1,148 (13.8%), well_loop 974 (11.7%), well_select 653 (7.9%) and well_select_en 385 (4.6%).
