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
     - VHT = VDDA - h from the same converter, so a VREF step moves the target with a gain near 0.9. Points where a loop device leaves saturation print no value.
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
     - ``well_loop`` prints each bias leg's current at both rails.
   * - R9
     - The sub-array node has no DC path, so its charge is undefined.
     - Minor
     - The sub node is reset during sampling.
     - ``adc_dc`` powers up from 0 V and needs no operating point. The ``dac`` and ``sampler`` testbenches still take theirs from ngspice's transient fallback, which stays open.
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
