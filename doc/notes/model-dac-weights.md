# DAC weights of the model taken from full steps

## Failure

The first array run of `adc_model` moved each bit of both DACs by a full VREF step and took the top-plate step as the bit's weight. The P top plate then walked from 0.45 V down to 13 mV and back, and the N one up to 0.89 V, so each large bit was measured at another level of the comparator's gate load, whose capacitance bends as its channel inverts. The bend went into the weights as DNL. At tt the mismatch term came out at 0.04 to 0.10 LSB² over ten samples and the SNDR at 57.8 to 59.3 dB, while at ss_cold, where the load stays out of inversion, the same samples gave 0.0025 LSB² and 61 dB.

## Fix

Each bit K is now stepped from its state A (bit K set, the bits below clear) to its state B (the other way round), with bit 9 as in the mid-code above them. The top plate then moves by about an LSB, and the step is the bit's error against the bits below it. The weights are built up from bit 0, which is stepped on its own. With three samples at each corner the mismatch term is 0.0027 to 0.0034 LSB² and the SNDR 59.9 to 61.0 dB. The bend of the gate load still acts on the input, as in the converter, and the model does not carry it.
