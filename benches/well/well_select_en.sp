eurysar well loop settling with the test pin selected together with enable

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp

.control
* the points are found with the pin selected, loaded by 10 MOhm and 20 pF in well_circuit.sp, as in
* well_select.sp
set pinselected
alter @vsel[dc] = $vddv
alter @vsel[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
.endc

.include $ROOT/benches/well/well_points.sp

.control
* The step starts from an operating point with EN and TEST_SEL low and raises both at 1 us, so the test
* tail's switch gate starts from rest, as it does for a pin strapped high at power-up with EN soon after.
* One step to 80 us at the three-quarter point, as in well_select.sp.
set pinwithen
set stepend = 80
set settlepoints = ( 3 )
.endc

.include $ROOT/benches/well/well_steps.sp

.end
