eurysar hold droop with the comparator clocking on the top plates

.param rise = 200p period = 625n

* The default gmin of 1 pS drains the held top plates by tens of pA, more than
* the leakage that this bench measures, so it is lowered.
.option gmin=1e-15

* supplies, reference and IREF ramped up in 0.5 us, EN at 1 us
* The run starts from every node at 0 V, because the held top plates and the sampler's
* stacks have no operating point that converges. The well settles before the first sample.
.param tstart = 40u
Vsupply vdda 0 pwl(0 0 0.5u {vdd})
Vreference reference 0 pwl(0 0 0.5u {vref})
Rreference reference vref 2
Creference vref 0 1n
Iiref iref 0 pwl(0 0 0.5u 0.5u)
Ciref iref 0 2p
Ven en_source 0 pwl(0 0 1u 0 {1u+rise} {vdd})
Ren en_source en 100

* SAMPLE and RST high for four cycles, then a hold of ten decisions and two spare cycles
* RST follows the supply up, so that the sub nodes start defined.
.param tfirst = {tstart+0.2u} thold1 = {tstart+2.7u} thold2 = {tstart+12.7u}
Vsample sample_source 0 pwl(0 0 {tfirst} 0 {tfirst+rise} {vdd} {thold1} {vdd} {thold1+rise} 0
+ {thold2-2.5u} 0 {thold2-2.5u+rise} {vdd} {thold2} {vdd} {thold2+rise} 0)
Rsample sample_source sample 100
Vreset reset_source 0 pwl(0 0 0.5u {vdd} {thold1} {vdd} {thold1+rise} 0
+ {thold2-2.5u} 0 {thold2-2.5u+rise} {vdd} {thold2} {vdd} {thold2+rise} 0)
Rreset reset_source rst 100

* comparator clock, its rising edges half a cycle after each hold starts
* It runs on through the sampling windows, so that each 6.25 us hold sees exactly ten decisions.
Vclock clock_source 0 pulse(0 {vdd} {thold1-3.5*period} {rise} {rise} {period/2-rise} {period})
Rclock clock_source comp_clk 100

* breakpoints through each decision
* The latch resolving after a rising edge can collapse the time step. These edges, every 5 ns
* from 4 to 79 ns after each rising edge, restart the step there at little cost. The slow
* decisions at ss_cold resolve later than 39 ns, where a step once collapsed.
Vbreak0 break0 0 pulse(0 1 {thold1-3.5*period+4n} 1.25n 1.25n 1.25n {period})
Rbreak0 break0 0 1k
Vbreak1 break1 0 pulse(0 1 {thold1-3.5*period+9n} 1.25n 1.25n 1.25n {period})
Rbreak1 break1 0 1k
Vbreak2 break2 0 pulse(0 1 {thold1-3.5*period+14n} 1.25n 1.25n 1.25n {period})
Rbreak2 break2 0 1k
Vbreak3 break3 0 pulse(0 1 {thold1-3.5*period+19n} 1.25n 1.25n 1.25n {period})
Rbreak3 break3 0 1k
Vbreak4 break4 0 pulse(0 1 {thold1-3.5*period+24n} 1.25n 1.25n 1.25n {period})
Rbreak4 break4 0 1k
Vbreak5 break5 0 pulse(0 1 {thold1-3.5*period+29n} 1.25n 1.25n 1.25n {period})
Rbreak5 break5 0 1k
Vbreak6 break6 0 pulse(0 1 {thold1-3.5*period+34n} 1.25n 1.25n 1.25n {period})
Rbreak6 break6 0 1k
Vbreak7 break7 0 pulse(0 1 {thold1-3.5*period+39n} 1.25n 1.25n 1.25n {period})
Rbreak7 break7 0 1k
Vbreak8 break8 0 pulse(0 1 {thold1-3.5*period+44n} 1.25n 1.25n 1.25n {period})
Rbreak8 break8 0 1k
Vbreak9 break9 0 pulse(0 1 {thold1-3.5*period+49n} 1.25n 1.25n 1.25n {period})
Rbreak9 break9 0 1k
Vbreak10 break10 0 pulse(0 1 {thold1-3.5*period+54n} 1.25n 1.25n 1.25n {period})
Rbreak10 break10 0 1k
Vbreak11 break11 0 pulse(0 1 {thold1-3.5*period+59n} 1.25n 1.25n 1.25n {period})
Rbreak11 break11 0 1k
Vbreak12 break12 0 pulse(0 1 {thold1-3.5*period+64n} 1.25n 1.25n 1.25n {period})
Rbreak12 break12 0 1k
Vbreak13 break13 0 pulse(0 1 {thold1-3.5*period+69n} 1.25n 1.25n 1.25n {period})
Rbreak13 break13 0 1k
Vbreak14 break14 0 pulse(0 1 {thold1-3.5*period+74n} 1.25n 1.25n 1.25n {period})
Rbreak14 break14 0 1k
Vbreak15 break15 0 pulse(0 1 {thold1-3.5*period+79n} 1.25n 1.25n 1.25n {period})
Rbreak15 break15 0 1k

* inputs at the droop case, 25 mV and 0.875 V, then mirrored for the second hold
Vinp inp_source 0 pwl(0 0 0.5u 0.875 {thold1+7.5u} 0.875 {thold1+7.5u+rise} 0.025)
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 0 0.5u 0.025 {thold1+7.5u} 0.025 {thold1+7.5u+rise} 0.875)
Rinn inn_source inn 1k

* samplers, DACs at the mid-code and the comparator core, joined as in the converter
xsp inp topp sample vcm vdda 0 sampler
xsn inn topn sample vcm vdda 0 sampler
xdp topp vdda 0 0 0 0 0 0 0 0 0 rst 0 vref vdda 0 dac
xdn topn 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda rst vref vref vdda 0 dac
xcore topp topn comp_clk outp outn vcm vref iref en 0 nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda vdda 0 comparator_core
Ctopp topp 0 10f
Ctopn topn 0 10f
Coutp outp 0 5f
Coutn outn 0 5f

.control
set num_threads=1
let lsb = 0.9 / 512
save v(topp) v(topn) v(outp) v(nwell) v(comp_clk) v(sample)
echo "hold: two conversions of ten decisions on held top plates"
tran 1n 59.3u 0 10n uic

* droop of the held difference over ten decisions, from reset to reset
let difference = v(topp) - v(topn)
let worst = 0
foreach start 43.0u 53.0u
  let finish = $start + 6.25u
  meas tran held_start find difference at=$start > /dev/null
  meas tran held_end find difference at=$&finish > /dev/null
  let droop = abs(held_end - held_start) / lsb
  echo "hold from $start s: $&droop LSB"
  let worst = worst + (droop - worst) * (droop gt worst)
end
meas tran well_early find v(nwell) at=42u > /dev/null
meas tran well_late find v(nwell) at=59u > /dev/null
let drift = 1000 * (well_late - well_early)
echo "well moved by $&drift mV over both holds"
let reached = time[length(time) - 1]
if reached > 59.2u
  let droop_lsb = worst
  print droop_lsb
else
  echo "hold: a hold was not simulated to its end, so no droop figure"
end
.endc

.end
