eurysar model block run: sampler transfer, hold droop and DAC bit weights

.param rise = 200p bit_rise = 5n

* The default gmin of 1 pS drains the held top plates by tens of pA, more than
* the leakage that this run measures, so it is lowered.
.option gmin=1e-15 rshunt=1e12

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
+ {w4} 0 {w4+rise} {vdd} {w4+window} {vdd} {w4+window+rise} 0
+ {w5} 0 {w5+rise} {vdd} {w5+window} {vdd} {w5+window+rise} 0
+ {w6} 0 {w6+rise} {vdd} {w6+window} {vdd} {w6+window+rise} 0)
Rsample sample_source sample 100

* input levels, each set 30 ns before its window, after the droop of the hold before it is read
* The first two make a full-scale step for the tracking error, and the last is the
* common mode, at which the bit weights are taken.
.param level0 = 0.025 level1 = 0.875 level2 = 0.2375 level3 = 0.6625 level4 = 0.45
.param move = {frame-30n}
Vinp inp_source 0 pwl(0 0 {ramp} {level0}
+ {w0+move} {level0} {w0+move+rise} {level1} {w1+move} {level1} {w1+move+rise} {level2}
+ {w2+move} {level2} {w2+move+rise} {level3} {w3+move} {level3} {w3+move+rise} {level4}
+ {w5-lead-rise} {level4} {w5-lead} {level4-slope*(window+lead)} {w5+window} {level4} {w5+window+50n} {level4+slope*50n}
+ {w6-lead-rise} {level4+slope*50n} {w6-lead} {level4+slope*(window+lead)} {w6+window} {level4} {w6+window+50n} {level4-slope*50n})
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 0 {ramp} {vref-level0}
+ {w0+move} {vref-level0} {w0+move+rise} {vref-level1} {w1+move} {vref-level1} {w1+move+rise} {vref-level2}
+ {w2+move} {vref-level2} {w2+move+rise} {vref-level3} {w3+move} {vref-level3} {w3+move+rise} {vref-level4}
+ {w5-lead-rise} {vref-level4} {w5-lead} {vref-level4+slope*(window+lead)} {w5+window} {vref-level4} {w5+window+50n} {vref-level4-slope*50n}
+ {w6-lead-rise} {vref-level4-slope*50n} {w6-lead} {vref-level4-slope*(window+lead)} {w6+window} {vref-level4} {w6+window+50n} {vref-level4+slope*50n})
Rinn inn_source inn 1k

* bit weights after the last droop window, from small steps at the top plates' own level
* State A of bit K has bit K set and the bits below it clear, state B the other way round,
* with bit 9 as in the mid-code above them, so that the step from A to B is the bit's error
* against the bits below it and the top plate hardly moves. Bit 0 is stepped on its own. This
* keeps the top-plate parasitic, whose gate capacitance bends with the level, out of the weights.
* The N side mirrors the P side. The states are, one a slot: A and B of bits 1 to 8, bit 0
* set over the mid-code, the mid-code (A of bit 9) and B of bit 9.
.param bits = {w4+frame} slot = 625n

* After the probe charge below, one large step: bits 7 to 0 fall together from B of bit 9, a
* quarter of full scale. The weights built up from bit 0 carry any error of the small steps
* 255 times into the sum of bits 7 to 0, so this step sets that sum's scale.
.param span_at = {bits+19*slot+1.2u}

* Last, two windows on ramps of 0.1 V/us through the common mode, rising on the P side and
* then falling, for the sampler's lag behind a moving input. Each ramp starts 0.1 us before
* its window and passes the common mode as SAMPLE falls.
.param w5 = {span_at+1u} w6 = {w5+window+1u} slope = 0.1e6 lead = 0.1u
Vp9 dp9_source 0 pwl(0 0 {ramp} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0)
Rp9 dp9_source dp9 100
Vn9 dn9_source 0 pwl(0 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd})
Rn9 dn9_source dn9 100
Vp8 dp8_source 0 pwl(0 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd})
Rp8 dp8_source dp8 100
Vn8 dn8_source 0 pwl(0 0 {ramp} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0)
Rn8 dn8_source dn8 100
Vp7 dp7_source 0 pwl(0 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp7 dp7_source dp7 100
Vn7 dn7_source 0 pwl(0 0 {ramp} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn7 dn7_source dn7 100
Vp6 dp6_source 0 pwl(0 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp6 dp6_source dp6 100
Vn6 dn6_source 0 pwl(0 0 {ramp} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn6 dn6_source dn6 100
Vp5 dp5_source 0 pwl(0 0 {bits+8*slot} 0 {bits+8*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp5 dp5_source dp5 100
Vn5 dn5_source 0 pwl(0 0 {ramp} {vdd} {bits+8*slot} {vdd} {bits+8*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn5 dn5_source dn5 100
Vp4 dp4_source 0 pwl(0 0 {bits+6*slot} 0 {bits+6*slot+bit_rise} {vdd} {bits+7*slot} {vdd} {bits+7*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp4 dp4_source dp4 100
Vn4 dn4_source 0 pwl(0 0 {ramp} {vdd} {bits+6*slot} {vdd} {bits+6*slot+bit_rise} 0 {bits+7*slot} 0 {bits+7*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn4 dn4_source dn4 100
Vp3 dp3_source 0 pwl(0 0 {bits+4*slot} 0 {bits+4*slot+bit_rise} {vdd} {bits+5*slot} {vdd} {bits+5*slot+bit_rise} 0 {bits+7*slot} 0 {bits+7*slot+bit_rise} {vdd} {bits+8*slot} {vdd} {bits+8*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp3 dp3_source dp3 100
Vn3 dn3_source 0 pwl(0 0 {ramp} {vdd} {bits+4*slot} {vdd} {bits+4*slot+bit_rise} 0 {bits+5*slot} 0 {bits+5*slot+bit_rise} {vdd} {bits+7*slot} {vdd} {bits+7*slot+bit_rise} 0 {bits+8*slot} 0 {bits+8*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn3 dn3_source dn3 100
Vp2 dp2_source 0 pwl(0 0 {bits+2*slot} 0 {bits+2*slot+bit_rise} {vdd} {bits+3*slot} {vdd} {bits+3*slot+bit_rise} 0 {bits+5*slot} 0 {bits+5*slot+bit_rise} {vdd} {bits+6*slot} {vdd} {bits+6*slot+bit_rise} 0 {bits+7*slot} 0 {bits+7*slot+bit_rise} {vdd} {bits+8*slot} {vdd} {bits+8*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp2 dp2_source dp2 100
Vn2 dn2_source 0 pwl(0 0 {ramp} {vdd} {bits+2*slot} {vdd} {bits+2*slot+bit_rise} 0 {bits+3*slot} 0 {bits+3*slot+bit_rise} {vdd} {bits+5*slot} {vdd} {bits+5*slot+bit_rise} 0 {bits+6*slot} 0 {bits+6*slot+bit_rise} {vdd} {bits+7*slot} {vdd} {bits+7*slot+bit_rise} 0 {bits+8*slot} 0 {bits+8*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn2 dn2_source dn2 100
Vp1 dp1_source 0 pwl(0 0 {bits} 0 {bits+bit_rise} {vdd} {bits+1*slot} {vdd} {bits+1*slot+bit_rise} 0 {bits+3*slot} 0 {bits+3*slot+bit_rise} {vdd} {bits+4*slot} {vdd} {bits+4*slot+bit_rise} 0 {bits+5*slot} 0 {bits+5*slot+bit_rise} {vdd} {bits+6*slot} {vdd} {bits+6*slot+bit_rise} 0 {bits+7*slot} 0 {bits+7*slot+bit_rise} {vdd} {bits+8*slot} {vdd} {bits+8*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+16*slot} {vdd} {bits+16*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp1 dp1_source dp1 100
Vn1 dn1_source 0 pwl(0 0 {ramp} {vdd} {bits} {vdd} {bits+bit_rise} 0 {bits+1*slot} 0 {bits+1*slot+bit_rise} {vdd} {bits+3*slot} {vdd} {bits+3*slot+bit_rise} 0 {bits+4*slot} 0 {bits+4*slot+bit_rise} {vdd} {bits+5*slot} {vdd} {bits+5*slot+bit_rise} 0 {bits+6*slot} 0 {bits+6*slot+bit_rise} {vdd} {bits+7*slot} {vdd} {bits+7*slot+bit_rise} 0 {bits+8*slot} 0 {bits+8*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+16*slot} 0 {bits+16*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn1 dn1_source dn1 100
Vp0 dp0_source 0 pwl(0 0 {bits+1*slot} 0 {bits+1*slot+bit_rise} {vdd} {bits+2*slot} {vdd} {bits+2*slot+bit_rise} 0 {bits+3*slot} 0 {bits+3*slot+bit_rise} {vdd} {bits+4*slot} {vdd} {bits+4*slot+bit_rise} 0 {bits+5*slot} 0 {bits+5*slot+bit_rise} {vdd} {bits+6*slot} {vdd} {bits+6*slot+bit_rise} 0 {bits+7*slot} 0 {bits+7*slot+bit_rise} {vdd} {bits+8*slot} {vdd} {bits+8*slot+bit_rise} 0 {bits+9*slot} 0 {bits+9*slot+bit_rise} {vdd} {bits+10*slot} {vdd} {bits+10*slot+bit_rise} 0 {bits+11*slot} 0 {bits+11*slot+bit_rise} {vdd} {bits+12*slot} {vdd} {bits+12*slot+bit_rise} 0 {bits+13*slot} 0 {bits+13*slot+bit_rise} {vdd} {bits+14*slot} {vdd} {bits+14*slot+bit_rise} 0 {bits+15*slot} 0 {bits+15*slot+bit_rise} {vdd} {bits+17*slot} {vdd} {bits+17*slot+bit_rise} 0 {bits+18*slot} 0 {bits+18*slot+bit_rise} {vdd} {span_at} {vdd} {span_at+bit_rise} 0)
Rp0 dp0_source dp0 100
Vn0 dn0_source 0 pwl(0 0 {ramp} {vdd} {bits+1*slot} {vdd} {bits+1*slot+bit_rise} 0 {bits+2*slot} 0 {bits+2*slot+bit_rise} {vdd} {bits+3*slot} {vdd} {bits+3*slot+bit_rise} 0 {bits+4*slot} 0 {bits+4*slot+bit_rise} {vdd} {bits+5*slot} {vdd} {bits+5*slot+bit_rise} 0 {bits+6*slot} 0 {bits+6*slot+bit_rise} {vdd} {bits+7*slot} {vdd} {bits+7*slot+bit_rise} 0 {bits+8*slot} 0 {bits+8*slot+bit_rise} {vdd} {bits+9*slot} {vdd} {bits+9*slot+bit_rise} 0 {bits+10*slot} 0 {bits+10*slot+bit_rise} {vdd} {bits+11*slot} {vdd} {bits+11*slot+bit_rise} 0 {bits+12*slot} 0 {bits+12*slot+bit_rise} {vdd} {bits+13*slot} {vdd} {bits+13*slot+bit_rise} 0 {bits+14*slot} 0 {bits+14*slot+bit_rise} {vdd} {bits+15*slot} {vdd} {bits+15*slot+bit_rise} 0 {bits+17*slot} 0 {bits+17*slot+bit_rise} {vdd} {bits+18*slot} {vdd} {bits+18*slot+bit_rise} 0 {span_at} 0 {span_at+bit_rise} {vdd})
Rn0 dn0_source dn0 100

* charge of 5 fC into each top plate after the bit steps, for the capacitance
.param charge_at = {bits+19*slot}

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

* comparator core on both top plates, in reset with the clock low
* The DAC moves and settles while the comparator is in reset, so the plates see the pair's
* gates and the drawn input wiring in that state. A core held in integration instead left its
* latch balanced, and its flips coupled into the plates.
Iiref iref 0 pwl(0 0 {ramp} 0.5u)
Ciref iref 0 2p
Ven en 0 pwl(0 0 {ramp} {vdd})
Vclock clk 0 0
xdut topp topn clk outp outn vcm_core vref iref en 0 nwell nwell
+ ref_gate ref_gate clamp_gate clamp_gate vdda vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f
Cvcm_core vcm_core 0 50f

.csparam w0 = {w0} w1 = {w1} w2 = {w2} w3 = {w3} w4 = {w4} frame = {frame} window = {window}
.csparam bits = {bits} slot = {slot}
.csparam charge_at = {charge_at} span_at = {span_at}
.csparam w5 = {w5} w6 = {w6} slope = {slope} rise = {rise}

.control
set num_threads=1
save v(inp) v(inn) v(topp) v(topn)
echo "model_array: transient over five conversions, ten bit steps, a probe charge, a span step and two ramps"
let stop = w6 + window + 0.35u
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

* step from A to B of each bit, and of bit 0 as it falls back to the mid-code
foreach bit 1 2 3 4 5 6 7 8 0 9
  if $bit = 0
    let slot_index = 17
  else
    let slot_index = 2 * $bit - 1
  end
  if $bit = 9
    let slot_index = 18
  end
  let t_step = bits + slot_index * slot
  let t_before = t_step - 10n
  let t_with = t_step + 615n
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

* lower bits' sum from the span step, over the same 615 ns as the bit steps
let t_before = span_at - 10n
let t_with = span_at + 615n
foreach side p n
  meas tran before find v(top$side) at=$&t_before > /dev/null
  meas tran with find v(top$side) at=$&t_with > /dev/null
  let step = with - before
  echo "span $side 8 $&step"
end

* lag of each side behind its own input pin, from the held levels 0.3 us after each window
* and the pin as SAMPLE falls, so that the 1 kOhm source of this run does not count
let t_rise = w5 + window + 0.3u
let t_fall = w6 + window + 0.3u
let t_rise_pin = w5 + window + rise / 2
let t_fall_pin = w6 + window + rise / 2
meas tran p_rise find v(topp) at=$&t_rise > /dev/null
meas tran p_fall find v(topp) at=$&t_fall > /dev/null
meas tran n_rise find v(topn) at=$&t_fall > /dev/null
meas tran n_fall find v(topn) at=$&t_rise > /dev/null
meas tran p_rise_pin find v(inp) at=$&t_rise_pin > /dev/null
meas tran p_fall_pin find v(inp) at=$&t_fall_pin > /dev/null
meas tran n_rise_pin find v(inn) at=$&t_fall_pin > /dev/null
meas tran n_fall_pin find v(inn) at=$&t_rise_pin > /dev/null
let lag_p = (p_fall - p_rise - (p_fall_pin - p_rise_pin)) / (2 * slope)
let lag_n = (n_fall - n_rise - (n_fall_pin - n_rise_pin)) / (2 * slope)
echo "lag p 0 $&lag_p"
echo "lag n 0 $&lag_n"
.endc

.end
