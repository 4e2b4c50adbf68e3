eurysar whole converter, coherent sine

.include $ROOT/benches/converter/converter.sp

* Sine of the bench's conversions and cycles at its level in dBFS
* The sine starts from zero at the stimulus's start, 20 us after power-up, once the supplies
* and the well have come up, because a sine through the power-up stopped the tt run with a
* timestep too small. The first DVALID rises at 91.56 us, so the run stops 0.9 us
* after the last one.
.param frequency={cycles/(conversions*16*period)} amplitude={vref*pwr(10, level_dbfs/20)}
.param tstop={92.5u+(conversions-1)*16*period}
vcm_p cm_p 0 pwl(0 0 0.5u 0.45)
vinp_source vinp_bench cm_p sin(0 {amplitude/2} {frequency} {start})
vcm_n cm_n 0 pwl(0 0 0.5u 0.45)
vinn_source vinn_bench cm_n sin(0 {-amplitude/2} {frequency} {start})

.csparam conversions={conversions} tstop={tstop} frequency={frequency} amplitude={amplitude} start={start}

.control
set num_threads=1
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)
+ v(vinp_bench) v(vinn_bench) v(vdda)
echo "sine: frequency $&frequency Hz, amplitude $&amplitude V, start $&start s"
* Bound the step at 200 ns, as in the DC deck
tran 10n $&tstop 0 200n uic

* Report where the transient ended, because a run that stops early keeps old measures
let end_time = time[length(time)-1]
echo "transient end $&end_time s of $&tstop s"

* Read the code after each DVALID, and the source's input at the edge that sampled it 11
* cycles before: the source and not the pins, which the sampler's switch kicks as it opens
let supply = v(vdda)[length(v(vdda))-1]
let half = supply/2
let code = (v(dout9)*512 + v(dout8)*256 + v(dout7)*128 + v(dout6)*64 + v(dout5)*32
+ + v(dout4)*16 + v(dout3)*8 + v(dout2)*4 + v(dout1)*2 + v(dout0)) / supply
let input_diff = v(vinp_bench) - v(vinn_bench)
let index = 1
while index <= conversions
  meas tran valid_at when v(dvalid)=$&half rise=$&index
  let read_at = valid_at + 100n
  let sampled_at = valid_at - 6.875u
  meas tran code_read find code at=$&read_at
  meas tran input_read find input_diff at=$&sampled_at
  let valid_ns = 1e9*valid_at
  let input_mv = 1000*input_read
  echo "conversion $&index valid_ns $&valid_ns input_mv $&input_mv code $&code_read"
  let index = index + 1
end
.endc
.end
