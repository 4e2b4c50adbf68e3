# Comparator threshold and kick in the model

The model's comparator now takes its offset from the clocked comparator and adds the charge that each decision leaves on the held top plates. Both come from one block run of the extracted core, `benches/model/model_kick.sp`, which every `adc_model`, `adc_dc` and `sine_model` run makes at its own corner and sample after the array run.

## Kick run

The core is clocked as the controller clocks it, and each input is a capacitor of the top-plate capacitance that the array run measured (1.613 pF at tt), loaded from a bench level through a switch that opens before the clock edge. Each trial is one transient of two decisions. The first, from a preset of 20 mV of one sign, sets the SR latch's previous state, and the second, on a reloaded trial level, is the decision that is read, just before the clock falls, where the controller registers it. Ten trials bisect the threshold within 3 mV of the first stage's balance, once after a high decision and once after a low one. The kick of each trial is the step of the differential input from 2 ns before its clock edge to 2 ns before the next one, so it includes the reset.

The run found two things that a single decision from the operating point hides:

- A decision that repeats the previous one leaves nothing on the plates (below 0.1 uV). A decision that flips the latch leaves 0.341 mV at tt against its own side. The first version of the run, which read the first decision after the operating point, saw half that (0.17 mV) and a threshold of 1.34 mV, because the operating point leaves the SR latch balanced between its states.
- The clocked threshold lies 0.43 to 0.48 mV from the first stage's balance (0.000 mV) on matched devices at tt, and depends a little on the previous decision.

The converter fit of `model-agreement-gain.md` found one kick of 0.22 mV per decision, which is the flip kick averaged over decisions of which about two thirds flip.

## Figures on matched devices

From `signoff sim signoff/eurysar.toml adc_model --corner tt,ss_cold,ff_hot --samples 0 -j 1` (448 CPU-seconds for the three). With `--corner tt --samples 2` (328 CPU-seconds) the two samples read thresholds of 1.296 / 1.343 mV and 1.331 / 1.378 mV after a high / low decision against balances of 0.230 and -0.321 mV, the same flip kick of 0.341 mV, and SNDR 59.96 and 60.04 dB (limit 56).

| Corner | Threshold after high (mV) | Threshold after low (mV) | Kick of a flip (mV) | Balance (mV) | Lag P / N (ns) | SNDR (dB) |
|---|---|---|---|---|---|---|
| tt | 0.434 | 0.480 | 0.341 | 0.000 | 22.5 / 23.0 | 60.17 |
| ss_cold | 0.363 | 0.363 | 0.280 | | 33.9 / 34.6 | 60.58 |
| ff_hot | 0.480 | 0.574 | 0.415 | | 19.7 / 20.0 | 59.34 |

The lag is the sampler's, from the array run (`model-sampler-lag.md`). The terms that `adc_model` prints from the block figures leave the kick out, so at ff_hot they add to 60.22 dB while the spectrum gives 59.34 dB.

## Model

`model/comparator.sv` holds the previous decision, as the SR latch does, and decides on the plates' difference plus the charge of this conversion's decisions, less the threshold for the previous decision. Each decision then adds the kick for the previous decision and this one, and the charge is cleared when SAMPLE rises, because the samplers overwrite it. The first-stage balance run stays for the noise estimate and is printed beside the threshold.

## DC agreement

`signoff sim signoff/eurysar.toml adc_dc --corner tt,ss_cold,ff_hot --samples 0 -j 1` (2,946 CPU-seconds) gives `model_diff_lsb` 1, 0 and 1 (limit 1):

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors, tt | 23 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model, tt | 23 | 162 | 302 | 442 | 581 | 721 | 860 | 999 |
| Transistors, ss_cold | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 999 |
| Model, ss_cold | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 999 |
| Transistors, ff_hot | 22 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Model, ff_hot | 22 | 162 | 301 | 442 | 581 | 721 | 860 | 999 |

The largest difference is 1 LSB, as it was before the change, but at other inputs (-120 and 840 mV at tt, where the model read 163 for -600 mV before). Why the DC inputs keep a 1 LSB difference while the sine below agrees at every code was not looked into.

## Sine record

On the 64-conversion sine at tt of `doc/sine.md` (transistor record from `signoff sim benches/converter/sine.toml sine_transistors --corner tt --samples 0`, model from `tclsh benches/converter/sine.tcl -j 1 --model-only tt`), the model's codes equal the transistors' at all 64 conversions. The same model was then run by hand on that run's parameters with one term at a time set to zero:

| Model | Mean (LSB) | Rms (LSB) | Largest (LSB) | Equal |
|---|---|---|---|---|
| All terms | 0.000 | 0.000 | 0 | 64 |
| No sampler lag | -0.062 | 0.685 | +1 | 34 |
| No kick | -0.047 | 0.280 | -1 | 59 |
| First stage's balance as the offset | +0.281 | 0.530 | +1 | 46 |
| None of the three | +0.234 | 0.696 | +1 | 33 |

A short record of 8 conversions and 3 cycles at ss_cold (`tclsh benches/converter/sine.tcl -j 1 --conversions 8 --cycles 3 ss_cold`) agrees at all 8 codes too. The last row of the table is the model as it was before, which reads 0.2 to 0.3 LSB high on average, as the transistors did against it. Most of the difference came from the sampler's lag, and the rest from the threshold and the kick.

## Cost and traps

The kick run takes about 90 CPU-seconds, so each `adc_model` run now takes about 150. In the control language, `>` is redirection, so a comparison must be written `gt`, and a `meas` result named like a node is read as the node.
