eurysar idle supply current of each block after a ramped power-up

.param rise = 200p

* supplies, reference and IREF ramped up in 0.5 us, EN and the logic levels following
* The run starts from every node at 0 V, so that each node comes up as it does on a bench.
Vsupply vdda 0 pwl(0 0 0.5u {vdd})
Vreference reference 0 pwl(0 0 0.5u {vref})
Rreference reference vref 2
Creference vref 0 1n
Iiref iref 0 pwl(0 0 0.5u 0.5u)
Ciref iref 0 2p
Ven en_source 0 pwl(0 0 0.5u {vdd})
Ren en_source en 100
Vtest test_sel 0 0

* controller outputs as after reset with the clock stopped: tracking, mid-code, comparator clock low
Vsample sample_source 0 pwl(0 0 0.5u {vdd})
Rsample sample_source sample 100
Vhigh high_source 0 pwl(0 0 0.5u {vdd})
Rhigh high_source high 100
Vclock comp_clk 0 0

* inputs at the common mode
Vinput input_source 0 pwl(0 0 0.5u {vref/2})
Rinp input_source inp 1k
Rinn input_source inn 1k

* each block's VDDA through its own meter
Vmeter_sampler vdda vdda_sampler 0
Vmeter_dac vdda vdda_dac 0
Vmeter_core vdda vdda_core 0
Vmeter_mux vdda vdda_mux 0

* blocks joined as in the converter
xsp inp topp sample vcm vdda_sampler 0 sampler
xsn inn topn sample vcm vdda_sampler 0 sampler
xdp topp high 0 0 0 0 0 0 0 0 0 sample 0 vref vdda_dac 0 dac
xdn topn 0 high high high high high high high high high sample vref vref vdda_dac 0 dac
xcore topp topn comp_clk comp comp_n vcm vref iref en test_sel nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda_core vdda_core 0 comparator_core
xmux nwell test_out test_sel en vdda_mux 0 test_mux
Ctopp topp 0 10f
Ctopn topn 0 10f
Ccomp comp 0 5f
Ccomp_n comp_n 0 5f
Ctest test_out 0 2p

.control
set num_threads=1
save v(vdda) v(nwell) i(Vmeter_sampler) i(Vmeter_dac) i(Vmeter_core) i(Vmeter_mux)
echo "idle: 0.5 us power-up ramp, then 44.5 us with the clock stopped"
tran 10n 45u 0 100n uic

* average each block's current once the well has settled
let supply = v(vdda)[length(v(vdda)) - 1]
meas tran sampler_current avg i(Vmeter_sampler) from=40u to=45u > /dev/null
meas tran dac_current avg i(Vmeter_dac) from=40u to=45u > /dev/null
meas tran core_current avg i(Vmeter_core) from=40u to=45u > /dev/null
meas tran mux_current avg i(Vmeter_mux) from=40u to=45u > /dev/null
meas tran well find v(nwell) at=45u > /dev/null
echo "well at $&well V after the ramp"
let idle_sampler_ua = 1e6 * sampler_current
let idle_dac_ua = 1e6 * dac_current
let idle_core_ua = 1e6 * core_current
let idle_mux_ua = 1e6 * mux_current
let idle_power_uw = supply * (idle_sampler_ua + idle_dac_ua + idle_core_ua + idle_mux_ua)
print idle_sampler_ua idle_dac_ua idle_core_ua idle_mux_ua idle_power_uw
.endc

.end
