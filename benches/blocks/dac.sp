* eurysar dac bench: sub-node range, settling and bit weights

.param rise = 200p

* The default gmin of 1 pS drains floating top plates by tens of pA at ss_cold, as much as
* the leakage that this bench must tell apart from settling, so it is lowered.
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

* SAMPLE and RST high for four cycles, then the conversion codes
* SAMPLE starts low, so that the boost capacitor charges before the first window. Bits and RST
* that start high follow the supply up.
Vsample sample_source 0 pwl(0 0 0.2u 0 {0.2u+rise} {vdd} 2.5u {vdd} {2.5u+rise} 0)
Rsample sample_source sample 100
Vreset reset_source 0 pwl(0 0 {ramp} {vdd} 2.5u {vdd} {2.5u+rise} 0)
Rreset reset_source rst 100

* P-side bits, the N side mirrors them
Vp9 dp9_source 0 pwl(0 0 {ramp} {vdd} 3.1250u {vdd} {3.1250u+rise} 0 4.3750u 0 {4.3750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 18.7500u {vdd} {18.7500u+rise} 0)
Rp9 dp9_source dp9 100
Vn9 dn9_source 0 pwl(0 0 3.1250u 0 {3.1250u+rise} {vdd} 4.3750u {vdd} {4.3750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 18.7500u 0 {18.7500u+rise} {vdd})
Rn9 dn9_source dn9 100
Vp8 dp8_source 0 pwl(0 0 5.0000u 0 {5.0000u+rise} {vdd} 5.6250u {vdd} {5.6250u+rise} 0 16.8750u 0 {16.8750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp8 dp8_source dp8 100
Vn8 dn8_source 0 pwl(0 0 {ramp} {vdd} 5.0000u {vdd} {5.0000u+rise} 0 5.6250u 0 {5.6250u+rise} {vdd} 16.8750u {vdd} {16.8750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn8 dn8_source dn8 100
Vp7 dp7_source 0 pwl(0 0 6.2500u 0 {6.2500u+rise} {vdd} 6.8750u {vdd} {6.8750u+rise} 0 16.8750u 0 {16.8750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp7 dp7_source dp7 100
Vn7 dn7_source 0 pwl(0 0 {ramp} {vdd} 6.2500u {vdd} {6.2500u+rise} 0 6.8750u 0 {6.8750u+rise} {vdd} 16.8750u {vdd} {16.8750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn7 dn7_source dn7 100
Vp6 dp6_source 0 pwl(0 0 7.5000u 0 {7.5000u+rise} {vdd} 8.1250u {vdd} {8.1250u+rise} 0 16.8750u 0 {16.8750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp6 dp6_source dp6 100
Vn6 dn6_source 0 pwl(0 0 {ramp} {vdd} 7.5000u {vdd} {7.5000u+rise} 0 8.1250u 0 {8.1250u+rise} {vdd} 16.8750u {vdd} {16.8750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn6 dn6_source dn6 100
Vp5 dp5_source 0 pwl(0 0 8.7500u 0 {8.7500u+rise} {vdd} 9.3750u {vdd} {9.3750u+rise} 0 16.8750u 0 {16.8750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp5 dp5_source dp5 100
Vn5 dn5_source 0 pwl(0 0 {ramp} {vdd} 8.7500u {vdd} {8.7500u+rise} 0 9.3750u 0 {9.3750u+rise} {vdd} 16.8750u {vdd} {16.8750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn5 dn5_source dn5 100
Vp4 dp4_source 0 pwl(0 0 10.0000u 0 {10.0000u+rise} {vdd} 10.6250u {vdd} {10.6250u+rise} 0 16.8750u 0 {16.8750u+rise} {vdd} 17.5000u {vdd} {17.5000u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp4 dp4_source dp4 100
Vn4 dn4_source 0 pwl(0 0 {ramp} {vdd} 10.0000u {vdd} {10.0000u+rise} 0 10.6250u 0 {10.6250u+rise} {vdd} 16.8750u {vdd} {16.8750u+rise} 0 17.5000u 0 {17.5000u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn4 dn4_source dn4 100
Vp3 dp3_source 0 pwl(0 0 11.2500u 0 {11.2500u+rise} {vdd} 11.8750u {vdd} {11.8750u+rise} 0 16.2500u 0 {16.2500u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 18.7500u 0 {18.7500u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp3 dp3_source dp3 100
Vn3 dn3_source 0 pwl(0 0 {ramp} {vdd} 11.2500u {vdd} {11.2500u+rise} 0 11.8750u 0 {11.8750u+rise} {vdd} 16.2500u {vdd} {16.2500u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 18.7500u {vdd} {18.7500u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn3 dn3_source dn3 100
Vp2 dp2_source 0 pwl(0 0 12.5000u 0 {12.5000u+rise} {vdd} 13.1250u {vdd} {13.1250u+rise} 0 16.2500u 0 {16.2500u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 18.7500u 0 {18.7500u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp2 dp2_source dp2 100
Vn2 dn2_source 0 pwl(0 0 {ramp} {vdd} 12.5000u {vdd} {12.5000u+rise} 0 13.1250u 0 {13.1250u+rise} {vdd} 16.2500u {vdd} {16.2500u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 18.7500u {vdd} {18.7500u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn2 dn2_source dn2 100
Vp1 dp1_source 0 pwl(0 0 13.7500u 0 {13.7500u+rise} {vdd} 14.3750u {vdd} {14.3750u+rise} 0 16.2500u 0 {16.2500u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 18.7500u 0 {18.7500u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp1 dp1_source dp1 100
Vn1 dn1_source 0 pwl(0 0 {ramp} {vdd} 13.7500u {vdd} {13.7500u+rise} 0 14.3750u 0 {14.3750u+rise} {vdd} 16.2500u {vdd} {16.2500u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 18.7500u {vdd} {18.7500u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn1 dn1_source dn1 100
Vp0 dp0_source 0 pwl(0 0 15.0000u 0 {15.0000u+rise} {vdd} 15.6250u {vdd} {15.6250u+rise} 0 16.2500u 0 {16.2500u+rise} {vdd} 18.1250u {vdd} {18.1250u+rise} 0 18.7500u 0 {18.7500u+rise} {vdd} 19.3750u {vdd} {19.3750u+rise} 0)
Rp0 dp0_source dp0 100
Vn0 dn0_source 0 pwl(0 0 {ramp} {vdd} 15.0000u {vdd} {15.0000u+rise} 0 15.6250u 0 {15.6250u+rise} {vdd} 16.2500u {vdd} {16.2500u+rise} 0 18.1250u 0 {18.1250u+rise} {vdd} 18.7500u {vdd} {18.7500u+rise} 0 19.3750u 0 {19.3750u+rise} {vdd})
Rn0 dn0_source dn0 100

* DACs, P side with SUBREF at VSS, N side with SUBREF at VREF
xdp topp dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 rst 0 vref vdda 0 dac
xdn topn dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 rst vref vref vdda 0 dac

* samplers in hold on the common mode
Vinput input_source 0 pwl(0 0 {ramp} {vref/2})
Rinput input_source input 1k
xsp input topp sample vcm vdda 0 sampler
xsn input topn sample vcm vdda 0 sampler

* comparator input pair as gate load, 2 x 1 um as in the comparator
Vcomparator comparator_source 0 pwl(0 0 {ramp} {vdd-0.37})
xloadp comparator_source topp comparator_source vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xloadn comparator_source topn comparator_source vdda sg13_lv_pmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
let lsb = 0.9 / 512
save v(topp) v(topn) v(xdp.sub) v(xdn.sub)
echo "dac: transient over 27 codes"
tran 1n 20.250u 0 10n uic

* sub-node range over both DACs
meas tran low_p min v(xdp.sub) > /dev/null
meas tran low_n min v(xdn.sub) > /dev/null
meas tran high_p max v(xdp.sub) > /dev/null
meas tran high_n max v(xdn.sub) > /dev/null
let sub_low_v = low_p + (low_n - low_p) * (low_n lt low_p)
let sub_high_v = high_p + (high_n - high_p) * (high_n gt high_p)
print sub_low_v
print sub_high_v

* settling 312 ns after the MSB step
* The settled value is taken back to 312 ns along the drift of the next cycle, so that the gate
* current of the comparator load and the hold leakage do not count as settling error.
meas tran settle_p find v(topp) at=3.4375u > /dev/null
meas tran settle_n find v(topn) at=3.4375u > /dev/null
meas tran early_p find v(topp) at=3.7400u > /dev/null
meas tran early_n find v(topn) at=3.7400u > /dev/null
meas tran final_p find v(topp) at=4.3650u > /dev/null
meas tran final_n find v(topn) at=4.3650u > /dev/null
meas tran mid_p find v(topp) at=4.9900u > /dev/null
meas tran mid_n find v(topn) at=4.9900u > /dev/null
let span = 0.9275 / 0.6250
let error_p = abs(settle_p - (final_p - (final_p - early_p) * span))
let error_n = abs(settle_n - (final_n - (final_n - early_n) * span))
let settle_lsb = (error_p + (error_n - error_p) * (error_n gt error_p)) / lsb
print settle_lsb

* bit weights on the top plates, mean of both sides
let step = ((mid_p - final_p) + (final_n - mid_n)) / 2
let weight_d9 = step / lsb
print weight_d9
meas tran before_p find v(topp) at=4.9900u > /dev/null
meas tran before_n find v(topn) at=4.9900u > /dev/null
meas tran with_p find v(topp) at=5.6150u > /dev/null
meas tran with_n find v(topn) at=5.6150u > /dev/null
meas tran after_p find v(topp) at=6.2400u > /dev/null
meas tran after_n find v(topn) at=6.2400u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d8 = step / lsb
print weight_d8
meas tran before_p find v(topp) at=6.2400u > /dev/null
meas tran before_n find v(topn) at=6.2400u > /dev/null
meas tran with_p find v(topp) at=6.8650u > /dev/null
meas tran with_n find v(topn) at=6.8650u > /dev/null
meas tran after_p find v(topp) at=7.4900u > /dev/null
meas tran after_n find v(topn) at=7.4900u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d7 = step / lsb
print weight_d7
meas tran before_p find v(topp) at=7.4900u > /dev/null
meas tran before_n find v(topn) at=7.4900u > /dev/null
meas tran with_p find v(topp) at=8.1150u > /dev/null
meas tran with_n find v(topn) at=8.1150u > /dev/null
meas tran after_p find v(topp) at=8.7400u > /dev/null
meas tran after_n find v(topn) at=8.7400u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d6 = step / lsb
print weight_d6
meas tran before_p find v(topp) at=8.7400u > /dev/null
meas tran before_n find v(topn) at=8.7400u > /dev/null
meas tran with_p find v(topp) at=9.3650u > /dev/null
meas tran with_n find v(topn) at=9.3650u > /dev/null
meas tran after_p find v(topp) at=9.9900u > /dev/null
meas tran after_n find v(topn) at=9.9900u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d5 = step / lsb
print weight_d5
meas tran before_p find v(topp) at=9.9900u > /dev/null
meas tran before_n find v(topn) at=9.9900u > /dev/null
meas tran with_p find v(topp) at=10.6150u > /dev/null
meas tran with_n find v(topn) at=10.6150u > /dev/null
meas tran after_p find v(topp) at=11.2400u > /dev/null
meas tran after_n find v(topn) at=11.2400u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d4 = step / lsb
print weight_d4
meas tran before_p find v(topp) at=11.2400u > /dev/null
meas tran before_n find v(topn) at=11.2400u > /dev/null
meas tran with_p find v(topp) at=11.8650u > /dev/null
meas tran with_n find v(topn) at=11.8650u > /dev/null
meas tran after_p find v(topp) at=12.4900u > /dev/null
meas tran after_n find v(topn) at=12.4900u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d3 = step / lsb
print weight_d3
meas tran before_p find v(topp) at=12.4900u > /dev/null
meas tran before_n find v(topn) at=12.4900u > /dev/null
meas tran with_p find v(topp) at=13.1150u > /dev/null
meas tran with_n find v(topn) at=13.1150u > /dev/null
meas tran after_p find v(topp) at=13.7400u > /dev/null
meas tran after_n find v(topn) at=13.7400u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d2 = step / lsb
print weight_d2
meas tran before_p find v(topp) at=13.7400u > /dev/null
meas tran before_n find v(topn) at=13.7400u > /dev/null
meas tran with_p find v(topp) at=14.3650u > /dev/null
meas tran with_n find v(topn) at=14.3650u > /dev/null
meas tran after_p find v(topp) at=14.9900u > /dev/null
meas tran after_n find v(topn) at=14.9900u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d1 = step / lsb
print weight_d1
meas tran before_p find v(topp) at=14.9900u > /dev/null
meas tran before_n find v(topn) at=14.9900u > /dev/null
meas tran with_p find v(topp) at=15.6150u > /dev/null
meas tran with_n find v(topn) at=15.6150u > /dev/null
meas tran after_p find v(topp) at=16.2400u > /dev/null
meas tran after_n find v(topn) at=16.2400u > /dev/null
let step = ((with_p - (before_p + after_p) / 2) + ((before_n + after_n) / 2 - with_n)) / 2
let weight_d0 = step / lsb
print weight_d0
let top_parasitic_pct = 100 * (256 / weight_d9 - 1)
print top_parasitic_pct
.endc

.end
