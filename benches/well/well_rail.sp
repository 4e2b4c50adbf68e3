eurysar well rails

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp
.include $ROOT/benches/well/well_rails.sp

.end
