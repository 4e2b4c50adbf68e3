eurysar model block run: comparator balance and input noise, held in integration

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

* core held in the middle of its integration
* The tail switch is held on and both integrating nodes sit at the level that the window run
* found halfway, as in the comparator noise bench. The difference of the two drain currents
* is the output, and the input is the P input against the N one.
Vcm cm 0 {vref/2}
Vin in_source cm dc 0 ac 1
Rin_p in_source inp 1k noisy=0
Rin_n cm inn 1k noisy=0
Vclock clk 0 {vdd}
xdut inp inn clk outp outn vcm vref iref en 0 nwell nwell
+ ref_gate ref_gate clamp_gate clamp_gate vdda vdda 0 comparator_core
Vd1 xdut.x1.d1 0 {level}
Vd2 xdut.x1.d2 0 {level}
Vtail_on xdut.x1.tailb 0 0
Hdiff diff 0 poly(2) Vd1 Vd2 0 1 -1

* kit poly resistors, one to make noise into 1 pF and a copy at 1 V to measure its value
Vcheck check_source 0 dc 0 ac 1
xrcheck check_source check 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0
Ccheck check 0 1p
Vcheck_bias check_bias 0 1
xrcheck_bias check_bias 0 0 rhigh w=0.5e-6 l=20e-6 m=1 b=0

.control
set num_threads=1
echo "model_balance: input swept across the first stage's balance"
dc Vin -20m 20m 0.5m
wrdata balance.txt v(diff)
let resistance = 1 / abs(i(Vcheck_bias)[0])
echo "check resistor $&resistance Ohm"

echo "model_balance: .noise of the held core, an estimate because devices are silent in transient"
noise v(diff) Vin dec 20 10 10g
wrdata noise_spectrum.txt noise1.onoise_spectrum noise1.inoise_spectrum

* check that the kit's poly resistors make noise, 4kTR below the RC corner
noise v(check) Vcheck dec 10 1 10
let density = noise3.onoise_spectrum[0]
echo "check resistor noise $&density V/rtHz"
.endc

.end
