drawn dac testbench, MSB weight and top-plate parasitic

.param rise = 200p
.option gmin=1e-15

* supplies and reference through their source impedances, ramped up in 0.15 us
.param ramp = 0.15u
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdda 1
Csupply vdda 0 1n
Vreference reference 0 pwl(0 0 {ramp} {vref})
Rreference reference vref 2
Creference vref 0 1n

* RST high until 0.5 us, then D9 high from 1.25 us to 2.5 us, every other bit low
Vreset reset_source 0 pwl(0 0 {ramp} {vdd} 0.5u {vdd} {0.5u+rise} 0)
Rreset reset_source rst 100
Vmsb msb_source 0 pwl(0 0 1.25u 0 {1.25u+rise} {vdd} 2.5u {vdd} {2.5u+rise} 0)
Rmsb msb_source d9 100
Vlow low_source 0 0
Rlow low_source dlow 100

* one side, SUBREF at VSS as on the P side
xdac top d9 dlow dlow dlow dlow dlow dlow dlow dlow dlow rst 0 vref vdda 0 dac

* comparator input as a MIM load of about 12 fF
xload top 0 cap_cmim w=2.6u l=2.6u m=1

.control
set num_threads=1
let lsb = 0.9 / 512
save v(top)
echo "dac_layout: transient over one MSB step"
tran 1n 3.5u 0 10n uic
meas tran before find v(top) at=1.2u > /dev/null
meas tran with find v(top) at=2.45u > /dev/null
meas tran after find v(top) at=3.45u > /dev/null
let weight_d9 = (with - (before + after) / 2) / lsb
print weight_d9
let top_parasitic_pct = 100 * (256 / weight_d9 - 1)
print top_parasitic_pct
.endc

.end
