* The cells of bench idle
.subckt comparator_core INP INN VDDA VSS
.ends
