eurysar well loop settling with the test pin selected

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp

.control
* the test pin selected from the start, loaded by 10 MOhm and 20 pF in well_circuit.sp, and
* selected while the points are found too, because its load moves the well by tens of mV
set pinselected
alter @vsel[dc] = $vddv
alter @vsel[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
.endc

.include $ROOT/benches/well/well_points.sp

.control
* one step from EN at 1 us to 80 us, at the three-quarter point, where the well settles slowest
* with the pin selected at each corner (the quarter and half points took 8 to 20 us less)
set stepend = 80
set settlepoints = ( 3 )
.endc

.include $ROOT/benches/well/well_steps.sp

.end
