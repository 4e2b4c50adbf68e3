eurysar well loop: stability, start-up and rails

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp
.include $ROOT/benches/well/well_points.sp
.include $ROOT/benches/well/well_margin.sp

.control
* steps from EN at 1 us to stepend, in us
set stepend = 57.5
set settlepoints = ( 1 2 3 )
.endc

.include $ROOT/benches/well/well_steps.sp

.control
set railscales = ( 1 0.25 3 )
.endc

.include $ROOT/benches/well/well_rails.sp

.control
echo "well: done"
.endc

.end
