* The cells of bench idle
* comparator_core, extracted by Magic
.subckt comparator_core INP INN VDDA VSS
.ends
* sampler, extracted by Magic
.subckt sampler VIN TOP VDDA VSS
.ends
* dac, extracted by Magic
.subckt dac TOP VREF VDDA VSS
.ends
* test_mux, extracted by Magic
.subckt test_mux NWELL TEST_OUT VDDA VSS
.ends
