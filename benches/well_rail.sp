eurysar well rails

.include $ROOT/benches/well_circuit.sp
.include $ROOT/benches/well_setup.sp
.include $ROOT/benches/well_rails.sp

.end
