eurysar whole converter, eight DC inputs

.include $ROOT/build/xschem/eurysar_top.spice
.include $ROOT/rtl/sar_logic.spice

.param period=625n

* The default gmin of 1 pS drains the held top plates by tens of pA.
* Shunt every node with 1 TOhm instead, at most 1 pA a node, because without it
* Newton fails in the comparator latch's regeneration on some samples.
.option gmin=1e-15 rshunt=1e12

* Supplies and bench references, ramped up in 0.5 us.
* The run starts from all nodes at 0 V, because the operating point of the
* whole converter, with its latches and the logic at reset, does not converge.
vdda vdda 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vdd})
vref_source vref_bench 0 pwl(0 0 0.5u {vref})
rref vref_bench vref 10
cref vref 0 100n
iref iref 0 pwl(0 0 0.5u 0.5u)
riref iref 0 1g
ciref iref 0 2p

* Clock, reset and enable with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 950n 0 950.2n {vdd})
rrst rst_source rst_n 50
ven en_source 0 pwl(0 0 1u 0 1.0002u {vdd})
ren en_source en 50
vtest test_sel 0 0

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
rinp vinp_bench vinp 100
rinn vinn_bench vinn 100

* Converter, test pin idle with its pad capacitance
xtop vinp vinn vref iref clk rst_n en test_sel test_out
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid vdda vddd 0 eurysar
ctest test_out 0 2p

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
