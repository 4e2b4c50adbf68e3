drawn test mux testbench, pin error with NWELL at the clamp level

.param rise = 200p

* supply ramped up in 0.5 us, EN following, every node from 0 V
Vsupply vdda 0 pwl(0 0 0.5u {vdd})
Ven en_source 0 pwl(0 0 0.5u {vdd})
Ren en_source en 100

* NWELL at its lowest level, the clamp's VDDA - 0.40 V, where M1 has the least drive
Vwell well_source 0 pwl(0 0 0.5u {vdd-0.4})
Rwell well_source nwell 100
Cwell nwell 0 1n

* select the pin 5 us after power-up and hold it
.param tsel = 5u
Vsel sel_source 0 pwl(0 0 {tsel} 0 {tsel+rise} {vdd})
Rsel sel_source test_sel 100

xdut nwell test_out test_sel en vdda 0 test_mux

* load the pin as the tester does
Rload test_out 0 10meg
Cload test_out 0 20p

.control
set num_threads=1
save v(nwell) v(test_out)
echo "test_mux_layout: 0.5 us power-up ramp, pin selected at 5 us, 160 us in all"
tran 20n 160u 0 200n uic

* settled error at the end
let gap = abs(v(test_out) - v(nwell))
meas tran gap_end max gap from=150u to=160u > /dev/null
let error_mv = 1000 * gap_end
echo "error_mv = $&error_mv"
.endc

.end
