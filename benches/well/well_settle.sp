eurysar well loop settling at the three-quarter point

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp
.include $ROOT/benches/well/well_points.sp

.control
* steps from EN at 1 us to stepend, in us
set stepend = 57.5
set settlepoints = ( 3 )
.endc

.include $ROOT/benches/well/well_steps.sp

.end
