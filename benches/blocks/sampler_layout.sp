drawn sampler testbench, tracking, sampling edge, droop and junction bias

.param rise = 200p

* The default gmin of 1 pS drains the held top plate by tens of pA, more than
* the leakage that this bench measures, so it is lowered.
.option gmin=1e-15

* supplies and reference through their source impedances, ramped up in 0.15 us
.param ramp = 0.15u
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdda 1
Csupply vdda 0 1n
Vreference reference 0 pwl(0 0 {ramp} {vref})
Rreference reference vref 2
Creference vref 0 1n

* common mode from a resistor divider, as in the well bias
Rcm_high vref vcm 4Meg
Rcm_low vcm 0 4Meg
Ccm vcm 0 1p

* SAMPLE four cycles high in every 10 us conversion, low at the start
Vsample sample_source 0 pwl(0 0 0.2u 0 {0.2u+rise} {vdd} 2.5u {vdd} {2.5u+rise} 0 10u 0 {10u+rise} {vdd} 12.5u {vdd} {12.5u+rise} 0
+ 20u 0 {20u+rise} {vdd} 22.5u {vdd} {22.5u+rise} 0 30u 0 {30u+rise} {vdd} 32.5u {vdd} {32.5u+rise} 0)
Rsample sample_source sample 100

* input: full-scale step up in the hold before the second window, down to 25 mV
* before the third and up to 0.875 V before the fourth
Vin in_source 0 pwl(0 0 9u 0 {9u+rise} 0.9 19u 0.9 {19u+rise} 0.025 29u 0.025 {29u+rise} 0.875)
Rin in_source in 1k

xsampler in top sample vcm vdda 0 sampler

* top plate of one DAC side as two MIMs of 0.85 pF, near the 1.67 pF that adc_model finds at tt
xtop1 top 0 cap_cmim w=23.77u l=23.77u m=1
xtop2 top 0 cap_cmim w=23.77u l=23.77u m=1

.control
set num_threads=1
let lsb = 0.9 / 512
save v(in) v(top) v(vdda) v(vcm) v(sample)
+ v(xsampler.boost_top) v(xsampler.boost_bottom) v(xsampler.gate) v(xsampler.gate_low)
+ v(xsampler.pgate) v(xsampler.mid) v(xsampler.stack1) v(xsampler.stack2)
+ v(xsampler.hold) v(xsampler.track) v(xsampler.hold_late)
echo "sampler_layout: transient over four conversions"
tran 1n 39u 0 20n uic

* tracking error at the end of the windows after the steps up and down
meas tran top_up find v(top) at=12.49u > /dev/null
meas tran top_down find v(top) at=22.49u > /dev/null
let error_up = abs(top_up - 0.9)
let error_down = abs(top_down - 0.025)
let track_error_lsb = (error_up + (error_down - error_up) * (error_down gt error_up)) / lsb
print track_error_lsb

* step that the sampling edge leaves on the top plate, at each held input
meas tran high_before find v(top) at=12.49u > /dev/null
meas tran high_after find v(top) at=12.65u > /dev/null
meas tran low_before find v(top) at=22.49u > /dev/null
meas tran low_after find v(top) at=22.65u > /dev/null
meas tran upper_before find v(top) at=32.49u > /dev/null
meas tran upper_after find v(top) at=32.65u > /dev/null
let edge_step_mv = 1000 * (high_after - high_before)
print edge_step_mv
let edge_step_mv = 1000 * (low_after - low_before)
print edge_step_mv
let edge_step_mv = 1000 * (upper_after - upper_before)
print edge_step_mv

* droop over the hold, input low then high
meas tran low_start find v(top) at=22.55u > /dev/null
meas tran low_end find v(top) at=28.8u > /dev/null
meas tran high_start find v(top) at=32.55u > /dev/null
meas tran high_end find v(top) at=38.8u > /dev/null
let droop_lsb = abs(low_end - low_start) / lsb
print droop_lsb
let droop_lsb = abs(high_end - high_start) / lsb
print droop_lsb

* forward bias of every junction: boosted well against its PMOS, NMOS nodes against VSS,
* PMOS nodes in the VDDA well against VDDA
let forward = 0
foreach pair xsampler.boost_top,vdda xsampler.boost_top,xsampler.gate
  let bias = vecmax(-v($pair))
  let forward = forward + (bias - forward) * (bias gt forward)
end
foreach node in top vcm xsampler.boost_bottom xsampler.gate xsampler.gate_low xsampler.pgate xsampler.mid xsampler.stack1 xsampler.stack2 xsampler.hold xsampler.track xsampler.hold_late
  let bias = vecmax(-v($node))
  let forward = forward + (bias - forward) * (bias gt forward)
end
foreach node xsampler.pgate xsampler.hold xsampler.track xsampler.hold_late
  let bias = vecmax(v($node) - v(vdda))
  let forward = forward + (bias - forward) * (bias gt forward)
end
let junction_fwd_v = forward
print junction_fwd_v
.endc

.end
