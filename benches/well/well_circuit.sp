* well loop testbench circuit

* supplies, the comparator tail fed through its own 0 V source
Vvdda vdda 0 {vdd}
Vtail vdda vtail 0
Vvref vref_src 0 {vref}
Rvref vref_src vref 200
Cvref vref 0 10p

* IREF through the pad and routing capacitance of the pin
Iiref iref 0 dc 0.5u
Riref iref 0 200Meg
Ciref iref 0 2p

* clock at 1.6 MHz, enable and test select, 200 ps edges through a source resistance
Vclk clk_src 0 pulse(0 {vdd} 312.5n 200p 200p 312.3n 625n)
Rclk clk_src clk 500
Ven en_src 0 dc 0 pulse(0 {vdd} 1u 200p 200p 1 2)
Ren en_src en 500
* transients read Vsel's pulse and DC and AC work its dc value, so a bench that selects the pin sets both
Vsel sel_src 0 dc 0 pulse(0 0 1u 200p 200p 1 2)
Rsel sel_src test_sel 500

* DAC-sized top plates 20 mV apart about the common mode, so that no decision is metastable
Vinp inp_bias 0 0.46
Rinp inp inp_bias 100k
Cinp inp 0 1.6p
Vinn inn_bias 0 0.44
Rinn inn inn_bias 100k
Cinn inn 0 1.6p

* loop breaks for Tian's method, joined at DC
Vwl well_drive nwell dc 0 ac 0
Iwl 0 nwell dc 0 ac 0
Vrl ref_drive ref_gate dc 0 ac 0
Irl 0 ref_gate dc 0 ac 0
Vcl clamp_drive clamp_gate dc 0 ac 0
Icl 0 clamp_gate dc 0 ac 0

* device under test, its loads and the test pin
Xdut inp inn clk outp outn vcm vref iref en test_sel nwell well_drive ref_drive ref_gate clamp_drive clamp_gate vtail vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f
* start every transient with the comparator's SR latch holding a decision, because from its balanced
* operating point the latch regenerates in the first tens of ns and can collapse the timestep there
.ic v(xdut.x1.q)=0
Cvcm vcm 0 50f
Xmux nwell test_out test_sel en vdda 0 test_mux
Rload test_out 0 10Meg
Cload test_out 0 20p

* force short steps through each latch decision, where the comparator otherwise collapses the timestep
* The breakpoints fall every 5 ns from 4 to 164 ns after each rising clock edge. The enable steps move
* them to every 1.25 ns from 25 ns before the decision to 10 ns after it, which they time first.
Vbrk0 brk0 0 pulse(0 1 316.5n 5n 5n 5n 625n)
Rbrk0 brk0 0 1k
Vbrk1 brk1 0 pulse(0 1 336.5n 5n 5n 5n 625n)
Rbrk1 brk1 0 1k
Vbrk2 brk2 0 pulse(0 1 356.5n 5n 5n 5n 625n)
Rbrk2 brk2 0 1k
Vbrk3 brk3 0 pulse(0 1 376.5n 5n 5n 5n 625n)
Rbrk3 brk3 0 1k
Vbrk4 brk4 0 pulse(0 1 396.5n 5n 5n 5n 625n)
Rbrk4 brk4 0 1k
Vbrk5 brk5 0 pulse(0 1 416.5n 5n 5n 5n 625n)
Rbrk5 brk5 0 1k
Vbrk6 brk6 0 pulse(0 1 436.5n 5n 5n 5n 625n)
Rbrk6 brk6 0 1k
Vbrk7 brk7 0 pulse(0 1 456.5n 5n 5n 5n 625n)
Rbrk7 brk7 0 1k

* targets a quarter, a half and three quarters down the span
Vq1 target1 vdda -0.1
Vq2 target2 vdda -0.2
Vq3 target3 vdda -0.3
