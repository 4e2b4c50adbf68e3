comparator testbench

* With loop = 0, EN is low and the well sits at VDDA, which shows what the well loop buys.
.param loop = 1

* Shunt every node with 1 TOhm, at most 1 pA a node, because Newton otherwise fails in
* some latch regenerations once the step is no longer bound to 0.2 ns.
.option rshunt=1e12

* feed the supplies, the reference and IREF
* Give IREF the pin's capacitance, because a bare current source leaves the node with almost none
* and the time step collapses there when the comparator's clock kicks VBP.
vdda vdda 0 {vdd}
vss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
iref iref 0 0.5u
ciref iref 0 2p
ven en 0 {vdd*loop}
vtail vdda vtail 0

* tail saturation voltage, the largest of the three corners at the schematic (0.146 V at ff_hot,
* from comp_vdsat), on a node so that the control section can read it
vvdsat tail_vdsat 0 0.146

* clock the comparator, high from 0.3 us for half of each 625 ns period
vclk clk_src 0 pulse(0 {vdd} 0.3u 200p 200p 312.3n 625n)
rclk clk_src clk 100

* drive the inputs through 1.6 pF top plates, stepping in each low phase
* Start with a full-scale input of each sign, then alternate 20 mV and 0.5 LSB inputs of both signs,
* so that every small decision must flip the SR latch.
.param small=0.88m large=20m full=0.9
vcmin vcmin 0 {vref/2}
vbotp botp_src 0 pwl(0 0 0.68u 0 0.6802u {-full/2} 1.3052u {-full/2} 1.3054u {full/2}
+ 1.9302u {full/2} 1.9304u {-large/2} 2.5552u {-large/2} 2.5554u {small/2} 3.1802u {small/2} 3.1804u {large/2}
+ 3.8052u {large/2} 3.8054u {-small/2} 4.4302u {-small/2} 4.4304u {-large/2} 5.0552u {-large/2} 5.0554u {small/2}
+ 5.6802u {small/2} 5.6804u {large/2} 6.3052u {large/2} 6.3054u {-small/2} 6.9302u {-small/2} 6.9304u {-large/2}
+ 7.5552u {-large/2} 7.5554u {small/2} 8.1802u {small/2} 8.1804u {large/2} 8.8052u {large/2} 8.8054u {-small/2})
vbotn botn_src 0 pwl(0 0 0.68u 0 0.6802u {full/2} 1.3052u {full/2} 1.3054u {-full/2}
+ 1.9302u {-full/2} 1.9304u {large/2} 2.5552u {large/2} 2.5554u {-small/2} 3.1802u {-small/2} 3.1804u {-large/2}
+ 3.8052u {-large/2} 3.8054u {small/2} 4.4302u {small/2} 4.4304u {large/2} 5.0552u {large/2} 5.0554u {-small/2}
+ 5.6802u {-small/2} 5.6804u {-large/2} 6.3052u {-large/2} 6.3054u {small/2} 6.9302u {small/2} 6.9304u {large/2}
+ 7.5552u {large/2} 7.5554u {-small/2} 8.1802u {-small/2} 8.1804u {-large/2} 8.8052u {-large/2} 8.8054u {small/2})
rbotp botp_src botp 5k
rbotn botn_src botn 5k
cdacp botp inp 1.6p
cdacn botn inn 1.6p
rdcp inp vcmin 1g
rdcn inn vcmin 1g

* join the loops as the top level does
xdut inp inn clk outp outn vcm vref iref en vss nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vtail vdda vss comparator_core

* load the outputs with the controller's inputs
coutp outp 0 5f
coutn outn 0 5f

* start from the operating point, so that the well has settled before the first edge
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) v(vcmin) v(nwell) v(vdda) v(vtail) v(xdut.x1.ts) v(tail_vdsat) i(vtail)
tran 0.2n 9.45u 0 2n

echo "simulated 15 cycles, checking the decisions"
meas tran vsup find v(vdda) at=0.1u > /dev/null
let vhalf = vsup / 2
let period = 625n
let first = 0.3u + 0.1n

* list the expected decision and the input (1 for 20 mV, 2 for 0.5 LSB, 3 for full scale) of each cycle
compose want values 0 0 1 0 1 1 0 0 1 1 0 0 1 1 0
compose kind values 0 3 3 1 2 1 2 1 2 1 2 1 2 1 2

* read each decision 300 ns after its rising edge and time the flips
* Take i1 from the large-input cycles, which flip whatever the offset of a mismatch sample.
let wrong = 0
let isum = 0
let vsum = 0
let tail_drop = v(vtail) - v(xdut.x1.ts)
let icount = 0
let tworst = 0
let kick = 0
let input_diff = v(inp) - v(inn)
let k = 1
let before = 0
meas tran outp0 find v(outp) at=1.2u > /dev/null
if outp0 > vhalf
  let before = 1
end
while k < 15
  let trise = first + k * period
  let tlook = trise + 300n
  meas tran outk find v(outp) at=$&tlook > /dev/null
  let now = 0
  if outk > vhalf
    let now = 1
  end
  if now <> want[k]
    let wrong = wrong + 1
    let wanted = want[k]
    echo "comparator: cycle $&k decided $&now against $&wanted"
  end
* Take the kick of each small decision from 2 ns before its edge to 5 ns before the next
* input step, where the reset has settled. The inputs float on 1 GOhm, so what a decision
* leaves there stays on the top plates as it would in a conversion.
  if kind[k] = 2
    let tbefore = trise - 2n
    let tafter = trise + 375n
    meas tran diff_before find input_diff at=$&tbefore > /dev/null
    meas tran diff_after find input_diff at=$&tafter > /dev/null
    let kick_k = abs(diff_after - diff_before)
    if kick_k > kick
      let kick = kick_k
    end
  end
  if now <> before
    meas tran tdec when v(outp)=$&vhalf cross=1 td=$&trise > /dev/null
    if kind[k] = 1
      meas tran ik avg i(vtail) from=$&trise to=$&tdec > /dev/null
      meas tran vk avg tail_drop from=$&trise to=$&tdec > /dev/null
      let isum = isum + ik
      let vsum = vsum + vk
      let icount = icount + 1
    end
    if kind[k] = 2
      let tk = tdec - trise
      if tk > tworst
        let tworst = tk
      end
    end
  end
  let before = now
  let k = k + 1
end

* check that the inputs start at the common mode
* A failed operating point can leave the inputs far from VCM, held there by the 1 GOhm
* resistors, and the pair then has more gate drive than in the converter. No figure is
* printed then.
meas tran input_start avg v(inp) from=0.2u to=0.3u > /dev/null
meas tran common_start avg v(vcmin) from=0.2u to=0.3u > /dev/null
let input_error = abs(input_start - common_start)
if input_error > 0.01
  echo "comparator: inputs start $&input_error V from the common mode, so no figures"
  let icount = 0
  let tworst = 0
  let wrong = -1
end

* print the figures
let wrong_decisions = wrong
if wrong >= 0
  echo "wrong_decisions = $&wrong_decisions"
end
if icount > 0
  let i1_ua = 1e6 * isum / icount
  echo "i1_ua = $&i1_ua"
  let tail_margin_mv = 1000 * (vsum / icount - v(tail_vdsat)[0])
  echo "tail_margin_mv = $&tail_margin_mv"
end
if wrong >= 0
  let kick_mv = 1000 * kick
  echo "kick_mv = $&kick_mv"
end
if tworst > 0
  let t_decide_ns = 1e9 * tworst
  echo "t_decide_ns = $&t_decide_ns"
end
.endc

.end
