# Top-plate parasitic above 4% with the comparator input

## Failure

The dac bench loads each top plate with a 4 x 2 um PMOS, the size of the comparator's input devices, with its source, drain and body at VDDA - 0.37 V. The parasitic referred from the bit 9 step (`top_parasitic_pct`, 100 x (256 / weight_d9 - 1)) then exceeds the 4% that keeps a -0.5 dBFS sine inside the convertible range:

| Corner | top_parasitic_pct, 4 x 2 um load | 4 x 0.5 um load |
|---|---|---|
| tt | 4.20 | 1.84 |
| ss_cold | 2.94 | 1.54 |
| ff_hot | 5.93 | 2.25 |

The pair's gate capacitance grows as its channel inverts, so the parasitic is largest at ff_hot and with the top plate low. From the difference between the two loads, the comparator input accounts for about 3.1% at tt. The DAC's own top-plate wire estimate (12 fF) adds 0.8%, and the sampler's output about 0.15%.

## Fix

None in the DAC or the sampler. The input pair's gate area must shrink, or the DAC must grow to keep the ratio. Note that the pair's gate capacitance also depends on the top-plate voltage, which bends the bit weights with the input.
