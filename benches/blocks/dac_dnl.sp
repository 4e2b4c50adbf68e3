drawn dac testbench, matched DNL of one side

* pick the side, 0 for P and 1 for N with its bits complemented and SUBREF at VREF
.param side = 0
.param rise = 200p
.option gmin=1e-15

* ramp up the supply and reference through their source impedances
.param ramp = 0.15u
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdda 1
Csupply vdda 0 1n
Vreference reference 0 pwl(0 0 {ramp} {vref})
Rreference reference vref 2
Creference vref 0 1n
Esubref subref 0 vref 0 {side}

* reset SUB to SUBREF until 0.5 us
Vreset reset_source 0 pwl(0 0 {ramp} {vdd} 0.5u {vdd} {0.5u+rise} 0)
Rreset reset_source rst 100

* step one code a slot from 1 us
* Slot 2j-1 holds the bits below j (state A of bit j) and slot 2j holds bit j alone (state B).
* Slot 0 holds code 0 as state A of bit 0, and slots 19 and 20 hold codes 0 and 1023 for the
* full-scale step. Each bit is a base level with pulses in series, and on the N side the base
* sits at VDD and the pulses go down.
.param start = 1u slot = 200n settle = 100n

* drive bit 0 in the odd slots 1 to 17 and in slot 20
Vbase0 base0 0 pwl(0 0 {ramp} {vdd*side})
Vtrain0 train0 base0 pulse(0 {vdd*(1-2*side)} {start+slot} {rise} {rise} {slot-rise} {2*slot} 9)
Vfull0 d0_source train0 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd0 d0_source d0 100

* drive bit j in slot 2j, in the odd slots 2j+1 to 17 and in slot 20
* The first pulse of each train rises as the slot pulse falls, so the bit stays high.
Vbase1 base1 0 pwl(0 0 {ramp} {vdd*side})
Vonly1 only1 base1 pulse(0 {vdd*(1-2*side)} {start+2*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain1 train1 only1 pulse(0 {vdd*(1-2*side)} {start+3*slot} {rise} {rise} {slot-rise} {2*slot} 8)
Vfull1 d1_source train1 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd1 d1_source d1 100

Vbase2 base2 0 pwl(0 0 {ramp} {vdd*side})
Vonly2 only2 base2 pulse(0 {vdd*(1-2*side)} {start+4*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain2 train2 only2 pulse(0 {vdd*(1-2*side)} {start+5*slot} {rise} {rise} {slot-rise} {2*slot} 7)
Vfull2 d2_source train2 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd2 d2_source d2 100

Vbase3 base3 0 pwl(0 0 {ramp} {vdd*side})
Vonly3 only3 base3 pulse(0 {vdd*(1-2*side)} {start+6*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain3 train3 only3 pulse(0 {vdd*(1-2*side)} {start+7*slot} {rise} {rise} {slot-rise} {2*slot} 6)
Vfull3 d3_source train3 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd3 d3_source d3 100

Vbase4 base4 0 pwl(0 0 {ramp} {vdd*side})
Vonly4 only4 base4 pulse(0 {vdd*(1-2*side)} {start+8*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain4 train4 only4 pulse(0 {vdd*(1-2*side)} {start+9*slot} {rise} {rise} {slot-rise} {2*slot} 5)
Vfull4 d4_source train4 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd4 d4_source d4 100

Vbase5 base5 0 pwl(0 0 {ramp} {vdd*side})
Vonly5 only5 base5 pulse(0 {vdd*(1-2*side)} {start+10*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain5 train5 only5 pulse(0 {vdd*(1-2*side)} {start+11*slot} {rise} {rise} {slot-rise} {2*slot} 4)
Vfull5 d5_source train5 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd5 d5_source d5 100

Vbase6 base6 0 pwl(0 0 {ramp} {vdd*side})
Vonly6 only6 base6 pulse(0 {vdd*(1-2*side)} {start+12*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain6 train6 only6 pulse(0 {vdd*(1-2*side)} {start+13*slot} {rise} {rise} {slot-rise} {2*slot} 3)
Vfull6 d6_source train6 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd6 d6_source d6 100

Vbase7 base7 0 pwl(0 0 {ramp} {vdd*side})
Vonly7 only7 base7 pulse(0 {vdd*(1-2*side)} {start+14*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain7 train7 only7 pulse(0 {vdd*(1-2*side)} {start+15*slot} {rise} {rise} {slot-rise} {2*slot} 2)
Vfull7 d7_source train7 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd7 d7_source d7 100

Vbase8 base8 0 pwl(0 0 {ramp} {vdd*side})
Vonly8 only8 base8 pulse(0 {vdd*(1-2*side)} {start+16*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vtrain8 train8 only8 pulse(0 {vdd*(1-2*side)} {start+17*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vfull8 d8_source train8 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd8 d8_source d8 100

* drive bit 9 in slot 18 and in slot 20
Vbase9 base9 0 pwl(0 0 {ramp} {vdd*side})
Vonly9 only9 base9 pulse(0 {vdd*(1-2*side)} {start+18*slot} {rise} {rise} {slot-rise} {2*slot} 1)
Vfull9 d9_source only9 pwl(0 0 {start+20*slot} 0 {start+20*slot+rise} {vdd*(1-2*side)})
Rd9 d9_source d9 100

* place one side of the DAC
xdac top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 rst subref vref vdda 0 dac

* load TOP with the comparator input, a MIM of about 12 fF
xload top 0 cap_cmim w=2.6u l=2.6u m=1

.csparam start = {start} slot = {slot} settle = {settle} side = {side}

.control
set num_threads=1
save v(top)
let stop = start + 21 * slot
let slot_ns = slot * 1e9
echo "dac_dnl: transient over 21 code slots of $&slot_ns ns"
tran 1n $&stop 0 10n uic

* read the top plate as each slot starts and as it ends
* The reset switches leak charge off SUB while sub bits are set, which moves TOP by up to
* 0.025 LSB/us at ff_hot. So the level that a slot starts from is extrapolated back to its
* edge along the line through a read after the step has settled and the read at its end.
let start_level = vector(21)
let end_level = vector(21)
let k = 0
while k < 21
  let t_settled = start + k * slot + settle
  let t_end = start + (k + 1) * slot - 1n
  meas tran settled_level find v(top) at=$&t_settled > /dev/null
  meas tran late_level find v(top) at=$&t_end > /dev/null
  let drift = (late_level - settled_level) / (t_end - t_settled)
  let start_level[k] = settled_level - drift * settle
  let end_level[k] = late_level
  let k = k + 1
end

* take the code steps from state A to state B, the N side's turned over
let sign = 1 - 2 * side
let step = vector(10)
let step[0] = sign * (start_level[1] - end_level[0])
let j = 1
while j < 10
  let step[j] = sign * (start_level[2 * j] - end_level[2 * j - 1])
  let j = j + 1
end
let lsb = sign * (start_level[20] - end_level[19]) / 1023

* build the weights from the full scale down
* Going down halves a step's error at each bit, where going up from bit 0 would double it.
let below = 1023 * lsb
let weight = vector(10)
let j = 9
while j > 0
  let lower = (below - step[j]) / 2
  let weight[j] = (below - lower) / lsb
  let below = lower
  let j = j - 1
end
let weight[0] = below / lsb

* print the DNL at each bit's step and its largest magnitude
let dnl = step / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let lsb_uv = 1e6 * lsb
print lsb_uv
foreach bit 0 1 2 3 4 5 6 7 8 9
  let weight_d$bit = weight[$bit]
  let dnl_d$bit = dnl[$bit]
end
print weight_d0 weight_d1 weight_d2 weight_d3 weight_d4 weight_d5 weight_d6 weight_d7 weight_d8 weight_d9
print dnl_d0 dnl_d1 dnl_d2 dnl_d3 dnl_d4 dnl_d5 dnl_d6 dnl_d7 dnl_d8 dnl_d9
print dnl_lsb
.endc

.end
