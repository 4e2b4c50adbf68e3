# Model codes against transistor codes at tt

## Failure

The first `adc_dc` run with the model (tt, matched devices, one run) read these codes:

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors | 23 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model | 24 | 164 | 303 | 442 | 581 | 720 | 859 | 998 |

`model_diff_lsb` was 2 against the limit of 1. The offsets agree, and the difference grows toward both ends, so it is a gain error. The transistors span 977 codes and the model 974, which is 2.2% and 1.9% of top-plate parasitic.

## Cause

The model's array run loaded each top plate with a 2 x 1 um PMOS in place of the comparator input. The drawn core adds its input wiring and the gates of the pair in the state that they are in while the DAC settles.

## Fix

The array run now places the extracted comparator core on both top plates, with its bias running and the clock held low, because the DAC moves and settles while the comparator is in reset. A first attempt held the core in integration, with the tail on and both integrating nodes forced to their halfway level. That left the latch balanced, and the plates moved with it. With the core in reset, each side's bit steps also carry a drift common to both plates (1.2% and 3.3% of parasitic read on the P and N sides alone at tt), which cancels in the differential weights. The differential parasitic is 2.2%, as the transistors show.

The same `adc_dc` run at tt then read model codes 23 163 302 442 581 721 860 1000, so `model_diff_lsb` is 1 (limit 1). With the core in the array run, its relaxed reltol of 1e-3 stopped at ss_cold with a timestep too small during the supply ramp, so the run keeps the configuration's 1e-4. One adc_model run now takes about 15 to 20 CPU-seconds.

## Still missed at ff_hot

`signoff sim signoff/eurysar.toml adc_dc --corner ss_cold,ff_hot --samples 0` with the core in the array run gave `model_diff_lsb` 0 at ss_cold and 2 at ff_hot:

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors, ff_hot | 22 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model, ff_hot | 24 | 163 | 303 | 442 | 581 | 721 | 860 | 999 |

The model's differential parasitic at ff_hot is 2.10%, less than the 2.33% gain error of the transistors, yet the model spans three codes fewer. So an error that grows with the input and is not in the model adds to the transistors' gain at the hot corner. The model's sampler run measures the droop with each plate resting at its own sampled level, while in a conversion the DAC pulls both plates to about 0.45 V within a few cycles and the inputs stay where they were, so any leakage across the off switch then grows with the input. That is the next thing to measure: a hold in the array run with the DAC at the code of the sampled input. Two attempts are recorded here, and the row stays in signoff/pending.
