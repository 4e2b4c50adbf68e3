* dac with known couplings per unit, 0.60 to 0.65 fF on the main bits and 0.70 to 0.73 fF on the sub bits
.subckt dac TOP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 RST SUBREF VREF VDDA VSS
X1 TOP plate9 cap_cmim l=4u w=4u
X2 sub plate0 cap_cmim l=4u w=4u
Cw1 TOP plate9 1.2e-14
Cw2 plate9 TOP 7.2f
Cw3 TOP plate8 9.76e-15
Cw4 TOP__1 plate7 4.96fF
Cw5 TOP plate6
+ 2.52e-15
Cw6 TOP plate5 c=1.28f
Cw7 TOP plate4 6.5e-16
Cw8 sub plate3 5.6e-15
Cw9 sub plate2 2.84e-15
Cw10 SUB plate1 1.44e-15
Cw11 sub plate0 7.3e-16
Cw12 TOP VSS 2.8e-14
Cw13 sub VSS 1.1e-14
Cw14 sub plate9 1e-16
Cw15 sub plate4 9e-16
Cw16 TOP plate2 2e-17
Cw17 TOP sub 7.3e-16
.ends dac
