comparator core testbench, first-stage current

* feed the supplies, the reference and IREF with its pin capacitance
vdda vdda 0 {vdd}
vss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
iref iref 0 0.5u
ciref iref 0 2p
ven en_src 0 {vdd}
ren en_src en 1k
vtail vdda vtail 0

* clock at 1.6 MHz, high from 0.3 us for half of each period
vclk clk_src 0 pulse(0 {vdd} 0.3u 200p 200p 312.3n 625n)
rclk clk_src clk 100

* hold 20 mV across the inputs, changing sign in each low phase, through 5k and 1.6 pF top plates
.param step=20m
vcmin vcmin 0 {vref/2}
vdiff diff 0 pwl(0 {step} 0.68u {step} 0.6802u {-step} 1.3052u {-step} 1.3054u {step}
+ 1.9302u {step} 1.9304u {-step} 2.5552u {-step} 2.5554u {step})
einp inp_src vcmin diff 0 0.5
einn inn_src vcmin diff 0 -0.5
rinp inp_src inp 5k
rinn inn_src inn 5k
cinp inp 0 1.6p
cinn inn 0 1.6p

* join the loops as the top level does
xdut inp inn clk outp outn vcm vref iref en vss nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vtail vdda vss comparator_core

* load the outputs with the controller's inputs
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save v(clk) v(outp) v(vdda) i(vtail)
tran 0.2n 3.4u

* average the tail current from each rising edge to the decision that follows
echo "simulated 5 cycles, averaging the first-stage current"
meas tran vsup find v(vdda) at=0.1u
let vhalf = vsup / 2
let period = 625n
let first = 0.3u + 0.1n
let isum = 0
let icount = 0
let k = 1
while k < 5
  let trise = first + k * period
  meas tran tdec when v(outp)=$&vhalf cross=1 td=$&trise
  if tdec > trise
    if tdec < trise + 312n
      meas tran ik avg i(vtail) from=$&trise to=$&tdec
      let isum = isum + ik
      let icount = icount + 1
    end
  end
  let k = k + 1
end

* print the figure, or nothing when no cycle decided
if icount = 4
  let i1_ua = 1e6 * isum / icount
  echo "i1_ua = $&i1_ua"
else
  echo "only $&icount of 4 cycles decided within half a period, so i1_ua is not printed"
end
.endc

.end
