eurysar whole converter, eight DC inputs

.include $ROOT/benches/converter/converter.sp

* Eight differential inputs around 0.45 V, each held for one conversion.
* Conversion 8 is the first with DVALID; each input moves 3 us after the
* previous conversion sampled, so it is settled when the next one samples.
.param vd0=-0.84 vd1=-0.60 vd2=-0.36 vd3=-0.12 vd4=0.12 vd5=0.36 vd6=0.60 vd7=0.84
.param tstep=10u tfirst=87.6875u
vinp_source vinp_bench 0 pwl(0 0 0.5u {0.45+vd0/2}
+ {tfirst} {0.45+vd0/2} {tfirst+1n} {0.45+vd1/2} {tfirst+tstep} {0.45+vd1/2} {tfirst+tstep+1n} {0.45+vd2/2}
+ {tfirst+2*tstep} {0.45+vd2/2} {tfirst+2*tstep+1n} {0.45+vd3/2} {tfirst+3*tstep} {0.45+vd3/2} {tfirst+3*tstep+1n} {0.45+vd4/2}
+ {tfirst+4*tstep} {0.45+vd4/2} {tfirst+4*tstep+1n} {0.45+vd5/2} {tfirst+5*tstep} {0.45+vd5/2} {tfirst+5*tstep+1n} {0.45+vd6/2}
+ {tfirst+6*tstep} {0.45+vd6/2} {tfirst+6*tstep+1n} {0.45+vd7/2})
vinn_source vinn_bench 0 pwl(0 0 0.5u {0.45-vd0/2}
+ {tfirst} {0.45-vd0/2} {tfirst+1n} {0.45-vd1/2} {tfirst+tstep} {0.45-vd1/2} {tfirst+tstep+1n} {0.45-vd2/2}
+ {tfirst+2*tstep} {0.45-vd2/2} {tfirst+2*tstep+1n} {0.45-vd3/2} {tfirst+3*tstep} {0.45-vd3/2} {tfirst+3*tstep+1n} {0.45-vd4/2}
+ {tfirst+4*tstep} {0.45-vd4/2} {tfirst+4*tstep+1n} {0.45-vd5/2} {tfirst+5*tstep} {0.45-vd5/2} {tfirst+5*tstep+1n} {0.45-vd6/2}
+ {tfirst+6*tstep} {0.45-vd6/2} {tfirst+6*tstep+1n} {0.45-vd7/2})

.control
set num_threads=1
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)
+ v(vinp) v(vinn) v(vdda) v(vref_bench) i(vdda) i(vref_source)
* Bound the step at 200 ns only. The clock edges, decisions and DAC moves set
* it elsewhere, and a 1 ns bound gave the same codes in four times the time.
tran 10n 162.5u 0 200n uic

* Read the code after each DVALID, and the input that it sampled 6.875 us before
let supply = v(vdda)[length(v(vdda))-1]
let half = supply/2
let code = (v(dout9)*512 + v(dout8)*256 + v(dout7)*128 + v(dout6)*64 + v(dout5)*32
+ + v(dout4)*16 + v(dout3)*8 + v(dout2)*4 + v(dout1)*2 + v(dout0)) / supply
let input_diff = v(vinp) - v(vinn)
let index = 1
repeat 8
  meas tran valid_at when v(dvalid)=$&half rise=$&index
  let read_at = valid_at + 100n
  let sampled_at = valid_at - 7u
  meas tran code_read find code at=$&read_at
  meas tran input_read find input_diff at=$&sampled_at
  let input_mv = 1000*input_read
  echo "conversion $&index input_mv $&input_mv code $&code_read"
  let index = index + 1
end

* Average the supplies over the eight conversions
meas tran vdda_current avg i(vdda) from=81.6875u to=161.6875u
meas tran vref_current avg i(vref_source) from=81.6875u to=161.6875u
let power_uw = -1e6*vdda_current*supply
let vref_power_uw = -1e6*vref_current*v(vref_bench)[length(v(vref_bench))-1]
print power_uw vref_power_uw
.endc
.end
