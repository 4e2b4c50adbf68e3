* eurysar sampler bench: hold droop, junction bias and tracking

.param rise = 200p

* The default gmin of 1 pS drains the held top plates by tens of pA at ss_cold,
* more than the leakage that this bench measures, so it is lowered.
.option gmin=1e-15

* supplies and reference, ramped up in 0.15 us before the first sample
* The run starts from every node at 0 V with uic, because the held top plates and the
* sampler's stacks have no operating point that converges.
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

* static logic high for the mid-code bits
Vhigh high_source 0 pwl(0 0 {ramp} {vdd})
Rhigh high_source high 100

* SAMPLE and RST, four cycles high in every 10 us conversion
* SAMPLE starts low, so that the boost capacitor charges before the first window. RST follows
* the supply up, so that the sub nodes start defined.
Vsample sample_source 0 pwl(0 0 0.2u 0 {0.2u+rise} {vdd} 2.5u {vdd} {2.5u+rise} 0 10u 0 {10u+rise} {vdd} 12.5u {vdd} {12.5u+rise} 0
+ 20u 0 {20u+rise} {vdd} 22.5u {vdd} {22.5u+rise} 0 30u 0 {30u+rise} {vdd} 32.5u {vdd} {32.5u+rise} 0)
Rsample sample_source sample 100
Vreset reset_source 0 pwl(0 0 {ramp} {vdd} 2.5u {vdd} {2.5u+rise} 0 10u 0 {10u+rise} {vdd} 12.5u {vdd} {12.5u+rise} 0
+ 20u 0 {20u+rise} {vdd} 22.5u {vdd} {22.5u+rise} 0 30u 0 {30u+rise} {vdd} 32.5u {vdd} {32.5u+rise} 0)
Rreset reset_source rst 100

* inputs: full scale, full-scale step in the hold before the second window, then the droop case and its mirror
Vinp inp_source 0 pwl(0 0 9u 0 {9u+rise} 0.9 19u 0.9 {19u+rise} 0.025 29u 0.025 {29u+rise} 0.875)
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 0 {ramp} 0.9 9u 0.9 {9u+rise} 0 19u 0 {19u+rise} 0.875 29u 0.875 {29u+rise} 0.025)
Rinn inn_source inn 1k

* samplers
xsp inp topp sample vcm vdda 0 sampler
xsn inn topn sample vcm vdda 0 sampler

* next stage: DACs at the mid-code with the sub node reset while sampling
xdp topp high 0 0 0 0 0 0 0 0 0 rst 0 vref vdda 0 dac
xdn topn 0 high high high high high high high high high rst vref vref vdda 0 dac

.control
set num_threads=1
let lsb = 0.9 / 512
save v(vdda) v(inp) v(inn) v(topp) v(topn) v(vcm)
+ v(xsp.boost_top) v(xsp.boost_bottom) v(xsp.gate) v(xsp.gate_low) v(xsp.pgate) v(xsp.mid)
+ v(xsp.stack1) v(xsp.stack2) v(xsp.hold) v(xsp.track) v(xsp.hold_late)
+ v(xsn.boost_top) v(xsn.boost_bottom) v(xsn.gate) v(xsn.gate_low) v(xsn.pgate) v(xsn.mid)
+ v(xsn.stack1) v(xsn.stack2) v(xsn.hold) v(xsn.track) v(xsn.hold_late)
echo "sampler: transient over four conversions"
tran 1n 39u 0 20n uic

* tracking error at the end of the window after the full-scale step
meas tran top_p_end find v(topp) at=12.5u > /dev/null
meas tran top_n_end find v(topn) at=12.5u > /dev/null
let error_p = abs(top_p_end - 0.9)
let error_n = abs(top_n_end)
let track_error_lsb = (error_p + (error_n - error_p) * (error_n gt error_p)) / lsb
print track_error_lsb

* droop of the held difference, VINP low then high
let difference = v(topp) - v(topn)
meas tran diff_a_start find difference at=22.55u > /dev/null
meas tran diff_a_end find difference at=28.8u > /dev/null
meas tran diff_b_start find difference at=32.55u > /dev/null
meas tran diff_b_end find difference at=38.8u > /dev/null
let droop_lsb = abs(diff_a_end - diff_a_start) / lsb
print droop_lsb
let droop_lsb = abs(diff_b_end - diff_b_start) / lsb
print droop_lsb

* forward bias of every junction: boosted well against its PMOS, NMOS nodes against VSS
let forward = 0
foreach pair xsp.boost_top,vdda xsp.boost_top,xsp.gate xsn.boost_top,vdda xsn.boost_top,xsn.gate
  let bias = vecmax(-v($pair))
  let forward = forward + (bias - forward) * (bias gt forward)
end
foreach node inp inn topp topn vcm xsp.boost_bottom xsp.gate xsp.gate_low xsp.pgate xsp.mid xsp.stack1 xsp.stack2 xsp.hold xsp.track xsp.hold_late xsn.boost_bottom xsn.gate xsn.gate_low xsn.pgate xsn.mid xsn.stack1 xsn.stack2 xsn.hold xsn.track xsn.hold_late
  let bias = vecmax(-v($node))
  let forward = forward + (bias - forward) * (bias gt forward)
end
foreach node xsp.pgate xsp.hold xsp.track xsp.hold_late xsn.pgate xsn.hold xsn.track xsn.hold_late
  let bias = vecmax(v($node) - v(vdda))
  let forward = forward + (bias - forward) * (bias gt forward)
end
let junction_fwd_v = forward
print junction_fwd_v
.endc

.end
