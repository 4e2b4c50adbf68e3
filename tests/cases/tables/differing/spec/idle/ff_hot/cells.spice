* The cells of bench idle
* comparator_core, extracted by Magic
.subckt comparator_core INP INN VDDA VSS
.ends
* sampler
.subckt sampler VIN TOP VDDA VSS
.ends
* dac
.subckt dac TOP VREF VDDA VSS
.ends
.ends
