eurysar model block run: sampler transfer, hold droop and DAC bit weights

.param rise = 200p bit_rise = 5n

* The default gmin of 1 pS drains the held top plates by tens of pA, more than
* the leakage that this run measures, so it is lowered.
.option gmin=1e-15

* supplies and reference, ramped up in 0.15 us before the first window
* The transient starts from every node at 0 V with uic, because the held top plates and
* the sampler's stacks have no operating point that converges.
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

* five conversions, each a 2.5 us window and a 6.25 us hold
* SAMPLE also resets the sub nodes, as at the top level. It starts low, so that the boost
* capacitor charges before the first window. The last hold is longer, for the bit steps.
.param frame = 8.75u window = 2.5u
.param w0 = 0.2u w1 = {w0+frame} w2 = {w0+2*frame} w3 = {w0+3*frame} w4 = {w0+4*frame}
Vsample sample_source 0 pwl(0 0 {w0} 0 {w0+rise} {vdd} {w0+window} {vdd} {w0+window+rise} 0
+ {w1} 0 {w1+rise} {vdd} {w1+window} {vdd} {w1+window+rise} 0
+ {w2} 0 {w2+rise} {vdd} {w2+window} {vdd} {w2+window+rise} 0
+ {w3} 0 {w3+rise} {vdd} {w3+window} {vdd} {w3+window+rise} 0
+ {w4} 0 {w4+rise} {vdd} {w4+window} {vdd} {w4+window+rise} 0)
Rsample sample_source sample 100

* input levels, each set 30 ns before its window, after the droop of the hold before it is read
* The first two make a full-scale step for the tracking error, and the last is the
* common mode, at which the bit weights are taken.
.param level0 = 0.025 level1 = 0.875 level2 = 0.2375 level3 = 0.6625 level4 = 0.45
.param move = {frame-30n}
Vinp inp_source 0 pwl(0 0 {ramp} {level0}
+ {w0+move} {level0} {w0+move+rise} {level1} {w1+move} {level1} {w1+move+rise} {level2}
+ {w2+move} {level2} {w2+move+rise} {level3} {w3+move} {level3} {w3+move+rise} {level4})
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 0 {ramp} {vref-level0}
+ {w0+move} {vref-level0} {w0+move+rise} {vref-level1} {w1+move} {vref-level1} {w1+move+rise} {vref-level2}
+ {w2+move} {vref-level2} {w2+move+rise} {vref-level3} {w3+move} {vref-level3} {w3+move+rise} {vref-level4})
Rinn inn_source inn 1k

* bit steps after the last droop window, one bit a 0.625 us step in the order of a conversion
* Bit 9 leaves the mid-code first and every other bit then joins it, so that the top plates walk
* as in a conversion. The N side mirrors the P side.
.param bits = {w4+frame} slot = 625n
.param tbit9 = {bits} tbit8 = {bits+slot} tbit7 = {bits+2*slot} tbit6 = {bits+3*slot} tbit5 = {bits+4*slot}
.param tbit4 = {bits+5*slot} tbit3 = {bits+6*slot} tbit2 = {bits+7*slot} tbit1 = {bits+8*slot} tbit0 = {bits+9*slot}
Vp9 dp9_source 0 pwl(0 0 {ramp} {vdd} {tbit9} {vdd} {tbit9+bit_rise} 0)
Rp9 dp9_source dp9 100
Vn9 dn9_source 0 pwl(0 0 {tbit9} 0 {tbit9+bit_rise} {vdd})
Rn9 dn9_source dn9 100
Vp8 dp8_source 0 pwl(0 0 {tbit8} 0 {tbit8+bit_rise} {vdd})
Rp8 dp8_source dp8 100
Vn8 dn8_source 0 pwl(0 0 {ramp} {vdd} {tbit8} {vdd} {tbit8+bit_rise} 0)
Rn8 dn8_source dn8 100
Vp7 dp7_source 0 pwl(0 0 {tbit7} 0 {tbit7+bit_rise} {vdd})
Rp7 dp7_source dp7 100
Vn7 dn7_source 0 pwl(0 0 {ramp} {vdd} {tbit7} {vdd} {tbit7+bit_rise} 0)
Rn7 dn7_source dn7 100
Vp6 dp6_source 0 pwl(0 0 {tbit6} 0 {tbit6+bit_rise} {vdd})
Rp6 dp6_source dp6 100
Vn6 dn6_source 0 pwl(0 0 {ramp} {vdd} {tbit6} {vdd} {tbit6+bit_rise} 0)
Rn6 dn6_source dn6 100
Vp5 dp5_source 0 pwl(0 0 {tbit5} 0 {tbit5+bit_rise} {vdd})
Rp5 dp5_source dp5 100
Vn5 dn5_source 0 pwl(0 0 {ramp} {vdd} {tbit5} {vdd} {tbit5+bit_rise} 0)
Rn5 dn5_source dn5 100
Vp4 dp4_source 0 pwl(0 0 {tbit4} 0 {tbit4+bit_rise} {vdd})
Rp4 dp4_source dp4 100
Vn4 dn4_source 0 pwl(0 0 {ramp} {vdd} {tbit4} {vdd} {tbit4+bit_rise} 0)
Rn4 dn4_source dn4 100
Vp3 dp3_source 0 pwl(0 0 {tbit3} 0 {tbit3+bit_rise} {vdd})
Rp3 dp3_source dp3 100
Vn3 dn3_source 0 pwl(0 0 {ramp} {vdd} {tbit3} {vdd} {tbit3+bit_rise} 0)
Rn3 dn3_source dn3 100
Vp2 dp2_source 0 pwl(0 0 {tbit2} 0 {tbit2+bit_rise} {vdd})
Rp2 dp2_source dp2 100
Vn2 dn2_source 0 pwl(0 0 {ramp} {vdd} {tbit2} {vdd} {tbit2+bit_rise} 0)
Rn2 dn2_source dn2 100
Vp1 dp1_source 0 pwl(0 0 {tbit1} 0 {tbit1+bit_rise} {vdd})
Rp1 dp1_source dp1 100
Vn1 dn1_source 0 pwl(0 0 {ramp} {vdd} {tbit1} {vdd} {tbit1+bit_rise} 0)
Rn1 dn1_source dn1 100
Vp0 dp0_source 0 pwl(0 0 {tbit0} 0 {tbit0+bit_rise} {vdd})
Rp0 dp0_source dp0 100
Vn0 dn0_source 0 pwl(0 0 {ramp} {vdd} {tbit0} {vdd} {tbit0+bit_rise} 0)
Rn0 dn0_source dn0 100

* charge of 5 fC into each top plate after the bit steps, for the capacitance
.param charge_at = {tbit0+slot}
Iprobep 0 topp pulse(0 10n {charge_at} 1n 1n 499n 1)
Iproben 0 topn pulse(0 10n {charge_at} 1n 1n 499n 1)

* samplers and DACs as at the top level, P side with SUBREF at VSS and N side at VREF
xsp inp topp sample vcm vdda 0 sampler
xsn inn topn sample vcm vdda 0 sampler
xdp topp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 sample 0 vref vdda 0 dac
xdn topn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 sample vref vref vdda 0 dac

* top-plate wire load of the top schematic
xwirep topp 0 cparasitic C=10f
xwiren topn 0 cparasitic C=10f

* comparator input pair as gate load, 2 x 1 um as in the comparator
* Its channel sits at the common-source level and its body at the well level that the
* window run found in reset, because its gate current drains the held plates.
Vcomparator comparator_source 0 pwl(0 0 {ramp} {comparator_source})
Vwell comparator_well 0 pwl(0 0 {ramp} {comparator_well})
xloadp comparator_source topp comparator_source comparator_well sg13_lv_pmos w=2u l=1u ng=1 m=1
xloadn comparator_source topn comparator_source comparator_well sg13_lv_pmos w=2u l=1u ng=1 m=1

.csparam w0 = {w0} w1 = {w1} w2 = {w2} w3 = {w3} w4 = {w4} frame = {frame} window = {window}
.csparam tbit9 = {tbit9} tbit8 = {tbit8} tbit7 = {tbit7} tbit6 = {tbit6} tbit5 = {tbit5}
.csparam tbit4 = {tbit4} tbit3 = {tbit3} tbit2 = {tbit2} tbit1 = {tbit1} tbit0 = {tbit0}
.csparam charge_at = {charge_at}

.control
set num_threads=1
save v(inp) v(inn) v(topp) v(topn)
echo "model_array: transient over five conversions, ten bit steps and a probe charge"
let stop = charge_at + 0.62u
tran 2n $&stop 0 250n uic

* window end, held level after 0.3 us and at the end of each hold
* Differences are printed, because echo gives six digits.
foreach k 0 1 2 3 4
  let start = w$k
  let t_track = start + window - 1n
  let t_held = start + window + 0.3u
  let t_late = start + frame - 50n
  foreach side p n
    meas tran input find v(in$side) at=$&t_track > /dev/null
    meas tran tracked find v(top$side) at=$&t_track > /dev/null
    meas tran held find v(top$side) at=$&t_held > /dev/null
    meas tran late find v(top$side) at=$&t_late > /dev/null
    let track_error = tracked - input
    let injection = held - tracked
    let droop = late - held
    let hold_time = t_late - t_held
    echo "sample $side $k input $&input error $&track_error injection $&injection droop $&droop time $&hold_time"
  end
end

* each bit's step on each side, with its bottom plate moving by VREF
foreach bit 9 8 7 6 5 4 3 2 1 0
  let t_bit = tbit$bit
  let t_before = t_bit - 10n
  let t_with = t_bit + 615n
  foreach side p n
    meas tran before find v(top$side) at=$&t_before > /dev/null
    meas tran with find v(top$side) at=$&t_with > /dev/null
    let step = with - before
    echo "step $side $bit $&step"
  end
end

* top-plate capacitance from the probe charge
let t_before = charge_at - 10n
let t_with = charge_at + 0.6u
foreach side p n
  meas tran before find v(top$side) at=$&t_before > /dev/null
  meas tran with find v(top$side) at=$&t_with > /dev/null
  let capacitance = 5e-15 / (with - before)
  echo "capacitance $side $&capacitance"
end
.endc

.end
