eurysar well rails

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp

.control
set railscales = ( 1 0.25 3 )
.endc

.include $ROOT/benches/well/well_rails.sp

.end
