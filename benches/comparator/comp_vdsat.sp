eurysar comparator tail saturation voltage, a schematic diagnostic

* supplies, reference and IREF with its pin capacitance
vdda vdda 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
iref iref 0 0.5u
ciref iref 0 2p
ven en 0 {vdd}

* one 20 mV decision after the well has settled from its operating point
vclk clk_src 0 pulse(0 {vdd} 0.3u 200p 200p 312.3n 625n)
rclk clk_src clk 100
vcm cm 0 {vref/2}
vstep step_src cm pwl(0 0 0.1u 0 0.1002u 20m)
rinp step_src inp 1k
rinn cm inn 1k
xdut inp inn clk outp outn vcm vref iref en 0 nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda vdda 0 comparator_core
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save v(vdda) v(xdut.x1.tailb) v(xdut.x1.ts) @n.xdut.x1.xm1.nsg13_lv_pmos[vdss]
tran 0.1n 0.7u
let half = v(vdda)[0] / 2
meas tran t_on when v(xdut.x1.tailb)=$&half fall=1 td=0.25u > /dev/null
meas tran t_off when v(xdut.x1.tailb)=$&half rise=1 td=0.25u > /dev/null
let tail_vds = v(vdda) - v(xdut.x1.ts)
let tail_vdss = abs(@n.xdut.x1.xm1.nsg13_lv_pmos[vdss])
meas tran vds_avg avg tail_vds from=$&t_on to=$&t_off > /dev/null
meas tran vdss_avg avg tail_vdss from=$&t_on to=$&t_off > /dev/null
echo "comp_vdsat: tail drain-source $&vds_avg V, saturation $&vdss_avg V, averaged over the integration"
.endc

.end
