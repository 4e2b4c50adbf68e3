* eurysar whole converter with its bench supplies, clock, reset and enable
* The deck that includes this file drives vinp_bench and vinn_bench.

.include $ROOT/build/xschem/eurysar_top.spice
.include $ROOT/rtl/sar_logic.spice

.param period=625n

* The default gmin of 1 pS drains the held top plates by tens of pA.
* Shunt every node with 1 TOhm instead, at most 1 pA a node, because without it
* Newton fails in the comparator latch's regeneration on some samples.
.option gmin=1e-15 rshunt=1e12

* Supplies and bench references, ramped up in 0.5 us.
* The run starts from all nodes at 0 V, because the operating point of the
* whole converter, with its latches and the logic at reset, does not converge.
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vdd})
vref_source vref_bench 0 pwl(0 0 0.5u {vref})
rref vref_bench vref 10
cref vref 0 100n
iref iref 0 pwl(0 0 0.5u 0.5u)
riref iref 0 1g
ciref iref 0 2p

* Clock, reset and enable with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 950n 0 950.2n {vdd})
rrst rst_source rst_n 50
ven en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
ren en_source en 50
vtest test_sel 0 0

* Inputs from the including deck's sources
rinp vinp_bench vinp 100
rinn vinn_bench vinn 100

* Converter, test pin idle with its pad capacitance
xtop vinp vinn vref iref clk rst_n en test_sel test_out
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdda vddd 0 eurysar
ctest test_out 0 2p
