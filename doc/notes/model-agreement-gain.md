# Model codes against transistor codes at tt

## Failure

The first `adc_dc` run with the model (tt, matched devices, one run) read these codes:

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors | 23 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model | 24 | 164 | 303 | 442 | 581 | 720 | 859 | 998 |

`model_diff_lsb` is 2 against the limit of 1. The offsets agree, and the difference grows toward both ends, so it is a gain error. The transistors span 977 codes and the model 974, which is 2.2% and 1.9% of top-plate parasitic. The model's array run loads each top plate with a 2 x 1 um PMOS for the comparator input, with its channel at the common-source level and its body at the well level of the window run. The extracted core loads the plates with about 5 fF more, about 0.3% of the array.

## Fix

None yet. The array run must see the comparator input as the converter does, for example by taking the input capacitance of the extracted core from an AC run of the window or balance deck and loading the plates with it. The run is not tuned to the transistor codes.
