eurysar model block run: comparator integration window and its operating levels

* Shunt every node with 1 TOhm, at most 1 pA a node, so that the operating point of the
* core converges without source stepping.
.option rshunt=1e12

* supplies, reference and IREF with its pin capacitance
Vsupply vdda 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 2
Creference vref 0 1n
Iiref iref 0 0.5u
Ciref iref 0 2p
Ven en 0 {vdd}

* one 20 mV decision, the clock rising 50 ns after the operating point
Vclock clock_source 0 pulse(0 {vdd} 50n 200p 200p 312.3n 625n)
Rclock clock_source clk 100
Vcm cm 0 {vref/2}
Vstep step_source cm 20m
Rinp step_source inp 1k
Rinn cm inn 1k
xdut inp inn clk outp outn vcm vref iref en 0 nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f

.control
set num_threads=1
save v(vdda) v(nwell) v(xdut.x1.vs) v(xdut.x1.tailb) v(xdut.x1.d1) v(xdut.x1.d2)
echo "model_window: one decision to time the integration window"
* Bound the step at 2 ns only; the edges and the decision set it where they happen.
tran 0.1n 0.4u 0 2n

* levels in reset, from the operating point
let source_level = v(xdut.x1.vs)[0]
let well_level = v(nwell)[0]
echo "reset levels: common source $&source_level V, well $&well_level V"

* window from the tail switch closing to the decision, and the integrating nodes halfway
let half = v(vdda)[0] / 2
meas tran t_on when v(xdut.x1.tailb)=$&half fall=1 td=20n > /dev/null
meas tran t_off when v(xdut.x1.tailb)=$&half rise=1 td=20n > /dev/null
let window = t_off - t_on
let t_mid = (t_on + t_off) / 2
meas tran d1_mid find v(xdut.x1.d1) at=$&t_mid > /dev/null
meas tran d2_mid find v(xdut.x1.d2) at=$&t_mid > /dev/null
let level = (d1_mid + d2_mid) / 2
echo "integration window $&window s"
echo "integrating nodes at $&level V halfway"
.endc

.end
