# Bridge capacitor sized against the sub node

## Failure

The bridge sets the sub-array weights to one sixteenth of the main array when it equals the sub node's total capacitance over 15, including its parasitic. A first bridge of 4.165 x 4.165 um, sized for an estimated 6 fF on the sub node, gave sub-bit weights 0.6% high in the dac bench at tt (weight_d3 3.951 against 3.927 from weight_d9).

## Fix

The bridge is 4.150 x 4.150 um. At tt weight_d3 then came out 0.07% low against the same reference.
