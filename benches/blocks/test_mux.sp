test_mux testbench

* feed the supplies, the reference and IREF
* Give IREF the pin's capacitance, because a bare current source leaves the node with almost none
* and the time step collapses there when the comparator's clock kicks VBP.
vdda vdda 0 {vdd}
vss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
iref iref 0 0.5u
ciref iref 0 2p
ven en 0 {vdd}
vtail vdda vtail 0

* hold the comparator idle with its inputs at the common mode
.param tsel=5u tsettle=250u
vclk clk 0 0
vcmin inp 0 {vref/2}
rinn inp inn 1

* select the pin after the well has settled, hold it while the OTA's test tail ramps in (up to
* about 150 us at ss_cold), then release it
vsel sel_src 0 pwl(0 0 {tsel} 0 {tsel+200p} {vdd} {tsel+tsettle} {vdd} {tsel+tsettle+200p} 0)
rsel sel_src test_sel 100

* join the loops as the top level does, and add the mux
xcore inp inn clk outp outn vcm vref iref en test_sel nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vtail vdda vss comparator_core
xdut nwell test_out test_sel en vdda vss test_mux

* load the pin as the tester does
rload test_out 0 10meg
cload test_out 0 20p

* start from the operating point with EN high and the pin idle
.control
set num_threads=1
save v(nwell) v(test_out) v(vdda) v(test_sel)
tran 20n 275u

echo "simulated 275 us, measuring the pin and the well"
meas tran vsup find v(vdda) at=1u > /dev/null
meas tran nwell_idle avg v(nwell) from=2u to=5u > /dev/null
meas tran nwell_sel avg v(nwell) from=245u to=254u > /dev/null
meas tran nwell_low min v(nwell) from=2u to=275u > /dev/null
let gap = abs(v(test_out) - v(nwell))
meas tran gap_end max gap from=245u to=254u > /dev/null

* print the figures, the lowest well against VCL = VDDA - 0.40 V
let error_mv = 1000 * gap_end
let nwell_min_vcl_mv = 1000 * (nwell_low - (vsup - 0.4))
let nwell_shift_mv = 1000 * (nwell_sel - nwell_idle)
echo "error_mv = $&error_mv"
echo "nwell_min_vcl_mv = $&nwell_min_vcl_mv"
echo "nwell_shift_mv = $&nwell_shift_mv"
.endc

.end
