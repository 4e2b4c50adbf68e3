* The cells of bench idle
* comparator_core
.subckt comparator_core INP INN VDDA VSS
.ends
* sampler
.subckt sampler VIN TOP VDDA VSS
.ends
* dac
.subckt dac TOP VREF VDDA VSS
.ends
* test_mux
.subckt test_mux NWELL TEST_OUT VDDA VSS
.ends
