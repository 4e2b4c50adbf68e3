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

The model's differential parasitic at ff_hot is 2.10%, less than the 2.33% gain error of the transistors, yet the model spans three codes fewer. So an error that grows with the input and is not in the model adds to the transistors' gain at the hot corner. The model's sampler run measures the droop with each plate resting at its own sampled level, while in a conversion the DAC pulls both plates to about 0.45 V within a few cycles and the inputs stay where they were, so any leakage across the off switch then grows with the input. That was the next thing to measure, and the third attempt below found a different cause.

## Third attempt: the weights built up from bit 0

The ff_hot converter deck was run once more with its top plates, the comparator clock and its output saved (outside CI, on the deck that `adc_dc` wrote at ff_hot). The differential residue 2 ns before each comparator clock edge, over the 80 decisions of the eight conversions, was fitted with the ten differential bit weights and one kick per decision:

- The kick is 0.22 mV: after each decision the next residue sits 0.22 mV away from the decided side, beyond what the weights give. The fit leaves 0.3 mV at most.
- The weights of bits 5 to 9 are 0.18 to 0.20% below those of the model's array run (bit 9: 879.81 mV against 881.59 mV). The converter's first step, from the mid-code, was 440.05 to 440.08 mV in seven of the eight conversions, against 440.81 mV from the model's weights.
- The residues read 250, 150, 50 and 2 ns before the clock edge give the same weights to 0.001%, so the DAC has settled, and the settling time is not the cause.
- A conversion of the eight inputs with the model's weights scaled by 0.998 reads 22 or 23 at -840 mV and agrees within 1 LSB elsewhere.

Two causes were ruled out by runs of the array deck: holding the comparator clocked, with the plates 20 mV apart so that every decision is the same, moved the differential parasitic from 2.10% to 1.95%, away from the converter; and the droop over the 615 ns of each bit step, taken from the sampler's own hold, moves the differential weights by 0.03%, also the wrong way.

One large step in the array run then showed the cause. Bits 7 to 0 falling together from B of bit 9 moved the plates by 438.26 mV differential, against 438.95 mV from the sum of the weights built up from bit 0, and against 438.37 mV from the converter's fit. The small steps from which the weights are built each carry an error of about 2.7 uV differential (0.69 mV over the 255 steps that make up the sum of bits 0 to 7), whether a drift over the 615 ns of a step or a step that the DAC does not superpose exactly, and building up from bit 0 carries it 2^K times into bit K, the same share of every weight. A drift common to both plates enters the two sides with opposite signs in the same way, which is why the P and N sides alone read 1.2% and 3.3% of parasitic at tt.

## Fix

The array run ends with that span step, and the weights of bits 0 to 7 of each side are scaled so that their sum is the span step; bits 8 and 9 are then built on the scaled sum as before. Each side now reads about the same parasitic (2.19% and 2.23% at tt, 2.21% and 2.31% at ff_hot), and `signoff sim signoff/eurysar.toml adc_dc -j 3 --samples 0` on this change read:

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors, ff_hot | 22 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model, ff_hot | 23 | 162 | 302 | 442 | 581 | 721 | 860 | 1000 |
| Transistors, tt | 23 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model, tt | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 1000 |
| Transistors, ss_cold | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 999 |
| Model, ss_cold | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 999 |

So `model_diff_lsb` is 1, 1 and 0 (limit 1). The 1 LSB left comes from the comparator: at ff_hot on matched devices it decided low at residues of +0.22, +0.27 and +0.37 mV, so its clocked threshold lies about 0.3 mV from the balance that the model takes, and the 0.22 mV kick is not in the model either (the known gap model_latch_offset).

Both are now in the model, from a block run of the clocked core on held inputs, together with the sampler's lag behind a moving input (doc/notes/model-kick-threshold.md, doc/notes/model-sampler-lag.md).
