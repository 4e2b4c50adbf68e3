* dac whose top plate has no capacitor
.subckt dac TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RST SUBREF VREF VDDA VSS
X1 TOP plate9 cap_cmim l=4u w=4u
Cw1 sub plate3 5.6e-15
Cw2 sub VSS 1.1e-14
.ends dac
