Design review
=============

The architecture was read by reviewers who had no part in it and who worked concrete cases by hand. Every fault that they could show is listed here with the fix that the design carries and the testbench or run that covers it. A test marked *corners* runs at tt in the first release and at every corner once the corner runs are closed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Selecting the test pin shares the well's charge with a 20 pF pin parked at VSS, so NWELL falls far past VDDA - 0.4 V and the p+ sources conduct.
     - Serious
     - TEST_OUT is parked at VDDA while TEST_SEL or EN is low, and the transmission gate breaks before it makes.
     - ``test_mux`` prints ``nwell_min_vcl_mv`` while TEST_SEL toggles both ways (*corners*).
   * - R2
     - At ff_hot the 10 MOhm test load pulls the railed well 12 to 18 mV below VDDA through a weak OTA pull-up.
     - Serious
     - OTA tail near 0.9 uA.
     - ``well_loop`` rail cases with the pin selected (*corners*, and ff at 1.08 V, 90 C).
   * - R3
     - A resistor tap of VREF cannot track VDDA, so the clamp misses VDDA - 0.4 V by 120 mV at ss_cold.
     - Serious
     - VCL = VDDA - (4/9)·VREF from a current made of VREF and R1 through a matched resistor from VDDA, and a clamp amplifier that holds NWELL at VCL.
     - ``well_loop`` rail cases against VDDA - 0.400 V, and the phase margin of the reference and clamp loops (*corners*).
   * - R4
     - A ground-referred headroom target needs VREF above 1.13 V to regulate at ss_cold, which starves the replica tail.
     - Serious
     - VHT = VDDA - h from the same converter, so a VREF step moves the target with a gain near 0.9. The plan printed no value where a loop device leaves saturation. That rule is replaced by C3 below.
     - ``well_loop`` phase margin and settling at a quarter, a half and three quarters of the span (*corners*).
   * - R5
     - Hold leakage of a plain switch at ff_hot is 6 to 20 times its budget, which costs 1 to 2 dB of SNDR.
     - Serious
     - Minimum-length bootstrapped T-switch whose middle node sits at VCM during hold.
     - ``sampler`` prints ``droop_lsb`` at 25 mV and 0.875 V inputs (*corners*, and ff at 1.08 V, 90 C).
   * - R6
     - A gate-switched tail kicks VBP by 0.25 V, and drain edges in the well spike NWELL by 15 to 40 mV.
     - Serious
     - Series PMOS clock switch with a static, decoupled VBP, and at least 2 pF from NWELL to VDDA.
     - ``comparator`` current from the clock edge to the decision, and ``well_loop`` settling with the clock running (*corners*, 5 mismatch samples).
   * - R7
     - The decision was read on the edge that resets the comparator.
     - Minor
     - An SR latch holds each decision, and the controller registers it on the falling edge.
     - ``comparator`` prints ``t_decide_ns``, and ``adc_dc`` converts at every corner.
   * - R8
     - VBP follows NWELL, so a PMOS gated by VBP in a VDDA well carries the wrong current at the clamp.
     - Minor
     - Every PMOS gated by VBP sits in NWELL, and other legs come from NMOS mirrors.
     - ``well_devices`` prints each bias leg's current at both rails, on the schematic only (``benches/well/well_devices.tcl``, outside CI), because device probes do not survive extraction.
   * - R9
     - The sub-array node has no DC path, so its charge is undefined.
     - Minor
     - The sub node is reset during sampling.
     - ``adc_dc`` powers up from 0 V and needs no operating point. The ``dac`` and ``sampler`` testbenches ramp up from 0 V with uic as well (C6).
   * - R10
     - Conversions start before the well has settled.
     - Minor
     - The controller holds DVALID low for 128 cycles (80 us) after EN.
     - ``adc_dc`` reads codes on DVALID only. The self-checking controller testbench is not built yet.
   * - R11
     - The bootstrap's boosted PMOS cannot have its well at VDDA.
     - Minor
     - Its well follows the boost capacitor's top plate, the one exception to the rule that other PMOS wells sit at VDDA.
     - ``sampler`` prints ``junction_fwd_v`` over a full swing.
   * - R12
     - A weak-inversion tail is sensitive to DIBL and mismatch.
     - Minor
     - Mirror devices of at least 8 um² with L of 1 um or more.
     - ``comparator`` rows with 5 mismatch samples (*corners*).
   * - R13
     - The power table left out the bias legs and the new amplifiers.
     - Minor
     - The table carries them, 3.0 uW in all.
     - ``adc_dc`` power at tt.
   * - R14
     - Sourcing the test load moves a regulating well by tens of mV.
     - Minor
     - None beyond the larger OTA tail. The datasheet states the shift.
     - ``test_mux`` prints ``nwell_shift_mv``.
   * - S1
     - With a VCM reset, the N side's sub node falls to -0.34 V when all four sub bits switch, and the off reset switch conducts at ff_hot.
     - Serious
     - The sub node resets to VSS on the P side and to VREF on the N side, through a transmission gate, so it stays between the rails.
     - ``dac`` prints ``sub_low_v`` and ``sub_high_v`` with all four sub bits switched.
   * - S2
     - The clamp's accuracy is judged without mismatch, although the offsets of the clamp and reference amplifiers add to it.
     - Serious
     - Both amplifiers use large, long input pairs (4/4 um) and long loads (2/8 um) for a small random offset.
     - The project row ``well_rail_mismatch`` runs the rail cases over 5 mismatch samples at every corner.

Corners, mismatch and CI
------------------------

The first cut converted at all three corners on schematics. Closing the corners brought the cases below, each with the fix that the design or the testbenches now carry.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ``adc_dc`` bounded every step at 1 ns and took 9 to 15 CPU-minutes a corner, so CI missed its time-out on a slower machine. Without the bound, Newton failed in the comparator latch's regeneration.
     - Serious
     - Steps bounded at 200 ns, and every node shunted by 1 TOhm. The codes and powers match the 1 ns run at every corner (doc/notes/adc_dc-timestep.md). The comparator testbench has the same shunt and a 2 ns bound. ``make test`` prints the CPU time of each sign-off run.
     - ``adc_dc`` at every corner and with 3 mismatch samples at tt, within its 20-minute time-out.
   * - C2
     - Every mismatch sample of ``well_loop`` ran all its analyses, about 80 CPU-minutes in CI.
     - Minor
     - ``well_loop`` keeps the locked rows at three corners. The mismatch rows read ``well_rail`` (rails only) and ``well_settle`` (enable step at the three-quarter point only), which share the deck's parts by ``.include``.
     - ``well_rail_mismatch``, ``well_settle_mismatch``.
   * - C3
     - At the quarter point the OTA's output PMOS has only VDDA - NWELL across it (72 to 124 mV, under its vdsat of 104 to 126 mV), so the plan's rule printed no phase margin at a point where the well regulates.
     - Minor
     - A point counts as regulating when the well settles at its target inside the span with the OTA inputs near their usual offset. ``pm_deg`` is printed there, and the devices out of saturation are logged beside it from node voltages. MO4 out of saturation only lowers the loop gain, and Tian's method measures the loop as it is.
     - ``well_loop``: 117 to 123 deg at the quarter point, pin idle.
   * - C4
     - One ss_cold mismatch sample settled in 49.9 us against 50 us, and settling was judged on matched devices only.
     - Minor
     - The reference amplifier's tail went from one bias unit to three, so the reference is up within 5 us of EN instead of 11 us.
     - ``well_settle_mismatch``, 5 samples at ss_cold, the slowest corner. One extracted sample takes 40.7 us against the 40 us aim, which stays open.
   * - C5
     - 1 pF on IREF lowered the first-stage current by 4 to 5%.
     - Minor
     - CBP grew from 0.3 pF to 2.4 pF. 1 pF against 5 pF on the pin now moves the current by 0.2% at most. Every testbench loads IREF with 2 pF.
     - Comparator rows at every corner with 2 pF on IREF.
   * - C6
     - The ``sampler`` and ``dac`` testbenches started from ngspice's transient fallback.
     - Minor
     - Both ramp every source from 0 V and run with uic.
     - ``sampler`` and ``dac`` rows.
   * - C7
     - The comparator's gate current on the held top plates was estimated at 220 pA at ff_hot against a 70 pA budget.
     - Minor
     - None needed. The pair's channel exists only until each decision, and the comparator adds about 0.02 LSB to the sampler's own droop.
     - ``hold_droop``: samplers, DACs and the core clocking ten decisions.
   * - C8
     - ``adc_dc`` ran with the default gmin, tens of pA of false leakage on the held top plates.
     - Minor
     - ``gmin=1e-15`` as in the sampler testbench. The codes at tt did not move.
     - ``adc_dc``.
   * - C9
     - Every loop was opened with TEST_SEL low, and the clamp rang by about 10 mV with 20 pF on the well. With the pin selected the clamp had 50.8 deg at tt.
     - Serious
     - A nulling resistor (RZ, one R1 unit) in series with the clamp's Miller capacitor: 71.8, 72.1 and 102.4 deg with the pin selected.
     - ``well_loop`` opens the well and clamp loops with the pin idle and selected.
   * - C10
     - Settling was sampled before each clock edge, so the ripple between edges was not judged, and the supply rail could not be reached at tt.
     - Minor
     - Settling is judged on every 12.5 ns sample against a 1 mV band, ripple included (0.14 to 0.42 mV). The supply rail needs a low PMOS threshold, so it is judged at ff_hot, which rests at the supply at nominal IREF. At tt a quarter of IREF lowers VS by only 50 mV, the well rises only to VDDA - 0.046 V and still regulates, and every tail follows IREF.
     - ``well_loop`` and ``well_rail`` at ff_hot.
   * - C11
     - DC linearity was judged on matched devices only.
     - Minor
     - None needed.
     - ``dc_inl_mismatch``, 3 samples at tt in CI. ``make dc_mismatch`` runs 3 samples at ss_cold and ff_hot outside CI.
   * - C12
     - The deselected test mux floated DO at 0.84 V and WEAK at 0.25 V after a ramped power-up, and drew 3.65 uA at ss, -40 C, 1.32 V.
     - Serious
     - MDU holds DO, MWU holds WEAK and MRD pulls REF to VSS while the mux is deselected. The mux now draws 0.25 nA there.
     - ``idle`` prints each block's VDDA current after a ramped power-up (``idle_sampler``, ``idle_dac``, ``idle_core``, ``idle_mux``), and ``power_corners`` reports the converter's power at every corner.
   * - C13
     - The comparator's input-referred noise was 653 uV at ff_hot, which left the SNDR budget at 56.8 dB there.
     - Serious
     - The integrating capacitors C14 and C15 grew from 1.6 to 4.5 um square.
     - ``comp_noise``, an estimate from ``.noise``.
   * - C14
     - The well loop's benefit was not shown, and at 0.9 V the current without the loop rose again.
     - Minor
     - None needed. The 0.9 V point was a bench artefact: the failed operating point left both inputs at 13 mV. The comparator testbench now refuses inputs that start more than 10 mV from the common mode.
     - ``comp_open_current``, ``comp_open_decision`` and ``comp_open_tail_margin`` against the loop rows, and ``make supply_sweep``.
   * - C15
     - Without its estimated wire loads, the schematic comparator made 3 wrong decisions at 0.88 mV at ff_hot, because LP and LN load the TAILB NAND unequally.
     - Minor
     - The drawn core gives LP and LN near-equal wiring (1.3 fF apart) and D1 and D2 9.8 fF each.
     - ``comp_sign`` on the extracted core.

   * - C16
     - The model took the comparator's load on the top plates from a 2 x 1 um PMOS, which left the drawn input wiring and the pair's state out, and its codes differed from the transistors by 2 LSB at tt.
     - Serious
     - The model's array run places the extracted core on both plates, in reset as it is while the DAC settles. The model then agrees within 1 LSB at tt and ss_cold; ff_hot is row C21.
     - ``model_agreement`` in ``adc_dc`` at every corner. The SNDR terms (quantization, noise, mismatch, distortion) are printed in each ``adc_model`` log.
   * - C17
     - The controller's sequences were only exercised by the eight conversions of ``adc_dc``.
     - Minor
     - None needed.
     - ``sar_bench`` checks a ramp through all 1024 codes, random inputs, inputs beyond full scale, EN dropped mid-conversion, reset mid-conversion and DVALID held low for 128 cycles after EN. ``sar_reset`` checks every output for unknowns after reset from an unknown start. The planted fault ``sar_dvalid_unsettled`` must fail ``sar_bench``.
   * - C18
     - COMP_CLK is CLK gated behind an AND gate with a registered enable, and OpenSTA traces a clock behind such a gate through the enable's register.
     - Minor
     - The SDC puts a combinational generated clock on the gate's output (synthesis maps it to a NOR2 of the inverted inputs). OpenSTA does not check a gate that only drives a port, so the enable is checked against the clock with ``set_data_check``.
     - ``sar_flow`` at the slow and fast libraries with a 5% derate, one corner loaded at a time.
   * - C19
     - The controller draws more power than the analog blocks, most of it in the registers' clock pins.
     - Minor
     - None in this release. ``logic_power`` reports it from the routed netlist at the typical library with activity from an RTL run.
     - ``logic_power``.
   * - C20
     - With mismatch, the comparator's offset (3 sigma about 8.4 mV from the first stage's balance in ``make spread``) exceeds the 0.88 mV of ``comp_sign``, so that row is judged on matched devices.
     - Minor
     - None needed. The converter's offset before trim is reported, and the offset enters the model's SNDR.
     - ``comp_sign`` matched, ``dc_offset`` and ``sndr`` over mismatch samples.
   * - C21
     - At ff_hot the model read 2 LSB from the transistors. Its bit weights, built up from bit 0 out of small steps, were 0.2% heavier than a fit to the converter's own residues, because an error of about 2.7 uV in each small step grows with each bit's weight.
     - Serious
     - The array run ends with one large step of bits 7 to 0, and the lower weights are scaled to it before bits 8 and 9 are built on them.
     - ``model_agreement`` at every corner; the span tests of tests/test_model_blocks.tcl.
   * - C22
     - On the extracted core every decision that flipped the SR latch left about 0.34 mV (0.31 to 0.38 mV over the corners) on the 1.6 pF inputs, against its own side, and the clock edge moved the threshold by about 0.38 mV during each evaluation. The schematic leaves 0.0002 mV, so the cause was the core's wiring: the input tracks ran beside QB and CLK in the channel below the shared-well row.
     - Serious
     - The input pair takes the two tracks next to its own gates. Q and QB now couple to each input alike and cancel, and the clock no longer couples to either input (doc/notes/comparator-kickback.md).
     - ``comp_kick`` on the ``comparator`` testbench (``kick_mv``, at most 0.1 mV) at every corner, extracted core.
   * - C23
     - The model held the input at the instant SAMPLE fell, took the comparator's offset from the first stage's balance and left out the charge of each decision, so on a 64-conversion sine at tt it differed from the transistors by up to 2 LSB (0.74 LSB rms), though it agreed within 1 LSB on DC inputs.
     - Serious
     - The array run measures the sampler's lag on two ramps, and a new block run of the extracted core (``benches/model/model_kick.sp``) finds the clocked threshold after a high and a low decision and the charge that a decision leaves on the held plates. The model takes all three (doc/notes/model-kick-threshold.md, doc/notes/model-sampler-lag.md).
     - ``model_agreement`` in ``adc_dc`` at every corner. ``make sine`` compares the transistors and the model code by code on a sine at the three corners and writes doc/sine.md. On 64 conversions the model's codes are within 1 LSB of the transistors' at every conversion and corner, 0.125 LSB rms.
   * - C24
     - The crossings held both device types at one process corner, so a PMOS pull-up against NMOS inputs, a PMOS pair with an NMOS latch and the inverter-style DAC switches were never run with one type slow and the other fast.
     - Minor
     - ``make crossings`` runs ``comparator``, ``well_loop``, ``well_rail`` and ``adc_dc`` at sf and fs, each at -40 C and 90 C and at 1.08 V and 1.32 V, with passives typical.
     - doc/crossings.md, with every block drawn. Every skew crossing meets its rows, and no rail case passes 4.7 mV.
   * - C25
     - At ss, -40 C, 1.32 V the DAC's sub-array node dipped to -0.106 V for about 0.3 ns when ten bits switched at once, because the weak sub-bit PMOS switches let the sub plates follow the falling top plate.
     - Minor
     - The sub bits' PMOS switches are twice as wide (0.6 um), and the bridge is sized on the extraction's sub-node parasitic (4.21 um, doc/notes/dac-sub-node-dip.md, doc/notes/dac-bridge-extraction.md).
     - ``dac_sub_low`` at every corner on the extracted DAC, and the ``dac`` testbench at the crossings.
   * - C26
     - The DAC was a schematic with estimated wire loads (12 fF on the top plate, 4 fF on the sub node), while its extraction gives 70 fF on the top plate and 16.5 fF on the sub node, and a unit with both plates coupled to TOP made bit 6's step 0.67 LSB short.
     - Serious
     - The DAC is drawn by ``layout/dac.tcl``: a common-centroid 8 x 8 main array in a ring of dummies, the sub array beside it, the top plate on its own top metals and the bottom-plate lines below the plates. Every testbench simulates its extraction (doc/notes/dac-layout-extraction.md, doc/notes/layout-dac-dummy-coupling.md).
     - ``signoff/eurysar_dac.toml``: DRC, LVS, ``dac_top_parasitic`` at three corners and the planted fault ``dac_unit_bit``. ``model_dac_dnl`` and ``dc_inl`` on the extraction.
   * - C27
     - The datasheet and README marked every figure of a testbench that held the extracted core beside schematic blocks as *schematic*, and named their runs by an absolute temporary folder of the machine that made them.
     - Minor
     - ``doc/tables.tcl`` reads which blocks each testbench held, and which of them were extracted, from the cells.spice of its run folders, and names each run by its command, its commit and its folder relative to the checkout.
     - tests/test_tables.tcl.
   * - C28
     - The sampler was a schematic with estimated wire loads. Its first layout passed DRC and LVS but coupled GATE into HOLD_LATE by 3.4 fF and gave GATE 13 fF against the 3 fF estimate, so HOLD_LATE fell to -0.254 V at ss_cold and the junction bias rose to 0.254 V against the 0.3 V row.
     - Serious
     - The sampler is drawn by ``layout/sampler.tcl``, with the boosted PMOS in an n-well of its own on BOOST_TOP beside GATE's column, GATE and HOLD_LATE never on neighbouring tracks and the T-switch at the end of the NMOS row, away from every clock and boost track (doc/notes/layout-sampler-gate-coupling.md, doc/notes/sampler-layout-extraction.md).
     - ``signoff/eurysar_sampler.toml``: DRC, LVS, ``sampler_layout_junction`` at three corners and the planted fault ``sampler_boost_well``. ``sampler_junction``, ``sampler_droop``, ``hold_droop`` and ``sndr`` on the extraction.
   * - C29
     - The test mux was a schematic with estimated wire loads. In its first layout the DOB track ran 6 um beside NWELL and coupled 0.43 fF into the comparator's well.
     - Minor
     - The mux is drawn by ``layout/test_mux.tcl``. NWELL runs on two short tracks joined outside every row, the track beside it stays clear and every other net keeps its column away from the well's terminals, so no logic net couples more than 0.05 fF into it (doc/notes/test_mux-layout-extraction.md).
     - ``signoff/eurysar_test_mux.toml``: DRC, LVS and ``mux_pin_error`` at three corners. ``test_pin``, ``test_select_undershoot``, ``idle_mux`` and the well rows with the pin selected on the extraction.
   * - C30
     - Once the mux had its layout, the planted fault ``test_mux_idle_float``, which removed a pull-up from the schematic only, no longer reached any testbench, because every testbench simulates the extraction of the unchanged layout.
     - Minor
     - The fault's patch removes the pull-up from the schematic and from the layout script, and its build redraws the mux (doc/notes/test_mux-idle-fault-layout.md).
     - The fault ``test_mux_idle_float`` in ``signoff/eurysar.toml``, caught by ``idle_mux`` at ff_hot (3.01 uA against 0.1 uA).
   * - C31
     - The extraction gives the sampler's dummy switches, whose drain and source share a net, a source of 0.97 um² and 9.56 um in place of 0.10 um² and 1.34 um, so the droop rows read about 0.01 LSB optimistic at ff_hot.
     - Minor
     - None in the design. With the areas mended by hand the ff_hot droop is 0.157 LSB in the ``sampler`` testbench and 0.177 LSB in ``hold``, both within 0.25 LSB (doc/notes/sampler-layout-extraction.md).
     - Listed in signoff/pending as a fault of the extraction that signoff runs.
   * - C32
     - When a transient stopped, the well testbenches printed a skip and went on. ``well_rail`` and ``well_loop`` left out the rail case, the enable step left out its point, and ``well_settle.tcl`` judged the records that were left and failed only when none were. The phase margin was also skipped where the VREF sweep missed a point or the loop gain had no unity-gain crossing, though neither shows that the loop does not regulate.
     - Serious
     - Each of these cases prints an error line, which voids the run in signoff. A point is left out only where the loop does not regulate there, or where the well does not rail, and its line says so. The enable steps list their points, and ``well_settle.tcl`` fails on a listed point without a complete record (note *Well testbenches and stopped transients*).
     - tests/test_well_settle.tcl. ``well_rail`` at tt and ``well_settle`` at ss_cold give their earlier figures, ``well_loop`` at tt gives the datasheet's, and copies of the decks with shortened transients are reported as failed runs.
   * - C33
     - The drawn DAC gave a matched DNL of 0.35 LSB on each side, against 0.05 LSB on the schematic. Each bit's line ran only as high as its highest unit in a column, so the top-plate coupling per unit spread from 0.62 to 0.77 fF by bit, twelve sub units stood on an open edge and PLATE0 coupled 2.1 fF into the sub node. One LSB of DNL at 10 bits is four at 12 bits.
     - Serious
     - ``layout/dac.tcl`` gives every active unit the same surroundings: a 9 x 7 common-centroid main array with no odd place, a line of its own under every unit up to a common height, VSS lines beside each column's lines, VSS bars on the ring rows, a dummy ring around the sub array and the bridge, and the sub node's switch under its drop with no bottom-plate track beside SUB. The bridge is 4.22 um, from both sides' weights on the extraction (doc/notes/dac-layout-matching.md).
     - ``dac_dnl`` on both sides at three corners in ``signoff/eurysar_dac.toml`` (0.040, 0.084 and 0.068 LSB against 0.1), ``model_dac_dnl``, ``dac_top_parasitic``, ``top_parasitic``, LVS with the planted fault ``dac_unit_bit``, and ``dac_bridge_unit`` on ``model_dac_dnl``.
   * - C34
     - The redraw adds 3.3 fF from the top plate to VSS on each side (VSS lines and ring bars), so ``top_parasitic`` rises from 3.32% to 3.57% at ff_hot and leaves the macro's top-plate wiring 0.43% of its 4% row.
     - Minor
     - None yet. The DAC's share is listed in signoff/pending.
     - ``top_parasitic`` and ``dac_top_parasitic`` at three corners.
   * - C35
     - The sine records of doc/sine.md held the sampler and the test mux as schematics, and their command column named a script that no longer exists.
     - Minor
     - The records are made again on the redrawn DAC with every block extracted, by ``make sine``, which writes its own command into the record.
     - ``make sine`` (doc/sine.md).
   * - C36
     - At 1.32 V with slow or typical transistors the partly steered OTA left the railed well 10 to 17 mV below VDDA.
     - Serious
     - A rail boost adds pull-up once MO1 carries more of the tail than in regulation.
     - ``well_rail_high_supply_hot``, ``well_rail_high_supply_cold``.
   * - C37
     - With the pin selected the well settled 53 to 62 us after enable.
     - Serious
     - While TEST_SEL is high a soft-started switch more than triples the OTA's tail; its pair doubles.
     - ``well_settle_selected`` and its two crossing rows, ``test_select_undershoot``, ``well_rail_mismatch``.
   * - C38
     - With TEST_SEL raised with EN, the test tail came in 0.2 ms late and the well missed 50 us.
     - Serious
     - While the tails are off or starting, MFP charges the switch gate at once.
     - ``well_settle_select_en`` and its crossing rows.
