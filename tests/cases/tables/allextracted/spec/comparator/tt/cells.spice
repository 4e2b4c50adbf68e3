* The cells of bench comparator
* comparator_core, extracted by Magic
.subckt comparator_core INP INN VDDA VSS
.ends
