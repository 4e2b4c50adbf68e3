eurysar well rails at nominal IREF

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp

.control
set railscales = ( 1 )
.endc

.include $ROOT/benches/well/well_rails.sp

.end
