eurysar comparator input noise estimate from .noise

* supplies, reference and IREF with its pin capacitance, one set for each copy of the core
Vsupply vdda 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 2
Creference vref 0 1n
Iiref iref 0 0.5u
Ciref iref 0 2p
Iiref_noise iref_noise 0 0.5u
Ciref_noise iref_noise 0 2p
Ven en 0 {vdd}

* clocked copy, one 20 mV decision to time the integration window
Vclock clock_source 0 pulse(0 {vdd} 0.3u 200p 200p 312.3n 625n)
Rclock clock_source clk 100
Vcm cm 0 {vref/2}
Vstep step_source cm pwl(0 0 0.1u 0 0.1002u 20m)
Rinp step_source inp 1k
Rinn cm inn 1k
xdut inp inn clk outp outn vcm vref iref en 0 nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f

* integrating copy, held in the middle of its integration
* The tail switch is held on and both integrating nodes sit at the level that they pass halfway
* through the window, so that .noise sees the pair as it is while it integrates. The difference
* of the two drain currents is the output, and the input is referred to INP.
Vin in_source cm dc 0 ac 1
Rin_p in_source inp_noise 1k noisy=0
Rin_n cm inn_noise 1k noisy=0
Vclock_noise clk_noise 0 {vdd}
xnoise inp_noise inn_noise clk_noise outp_noise outn_noise vcm_noise vref iref_noise en 0 nwell_noise nwell_noise
+ ref_gate_noise ref_gate_noise clamp_gate_noise clamp_gate_noise vdda vdda 0 comparator_core
Vd1 xnoise.x1.d1 0 0.2
Vd2 xnoise.x1.d2 0 0.2
Vtail_on xnoise.x1.tailb 0 0
Hdiff diff 0 poly(2) Vd1 Vd2 0 1 -1

* kit poly resistors, one to make noise into 1 pF and a copy at 1 V to measure its value
Vcheck check_source 0 dc 0 ac 1
xrcheck check_source check 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0
Ccheck check 0 1p
Vcheck_bias check_bias 0 1
xrcheck_bias check_bias 0 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0

.control
set num_threads=1
save v(vdda) v(clk) v(xdut.x1.tailb) v(xdut.x1.d1) v(xdut.x1.d2)
echo "comp_noise: one decision to time the integration window"
* Bound the step at 2 ns only; the edges and the decision set it where they happen.
tran 0.1n 0.7u 0 2n

* window from the tail switch closing to the decision, at 20 mV, which is shorter than at small inputs
let half = v(vdda)[0] / 2
meas tran t_on when v(xdut.x1.tailb)=$&half fall=1 td=0.25u > /dev/null
meas tran t_off when v(xdut.x1.tailb)=$&half rise=1 td=0.25u > /dev/null
let window = t_off - t_on
let t_mid = (t_on + t_off) / 2
meas tran d1_mid find v(xdut.x1.d1) at=$&t_mid > /dev/null
meas tran d2_mid find v(xdut.x1.d2) at=$&t_mid > /dev/null
let level = (d1_mid + d2_mid) / 2
echo "integration window $&window s"
echo "integrating nodes at $&level V halfway"

* hold the integrating copy there and take the drain current noise
alter Vd1 dc = $&level
alter Vd2 dc = $&level
delete all
op
echo "integrating copy: well at $&v(nwell_noise) V"
echo "comp_noise: .noise of the integrating copy, an estimate because devices are silent in transient"
noise v(diff) Vin dec 20 10 10g
wrdata noise_spectrum.txt noise1.onoise_spectrum noise1.inoise_spectrum

* check that the kit's poly resistors make noise, 4kTR below the RC corner
noise v(check) Vcheck dec 10 1 10
op
let resistance = 1 / abs(i(Vcheck_bias))
let density = noise3.onoise_spectrum[0]
echo "resistor noise $&density V/rtHz from $&resistance Ohm"
.endc

.end
