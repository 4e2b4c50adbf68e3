# Kick run: threshold outside its bounds with mismatch

## Failure

In the CI run at commit a594bbb, two of the 30 SNDR runs of `adc_model` stopped in the kick run (ff_hot samples 3 and 10): "after a high decision the clocked threshold lies outside the search". In sample 10 the first stage balanced at 3.12 mV, yet the clocked comparator still decided low at 6.12 mV, the upper bound of its search. In sample 3 it decided high at the lower bound, 5.26 mV below the balance. The SNDR row then had no value.

## Cause

The kick run bounds each search within 3 mV of the first stage's balance and refuses a search whose bounds do not decide both ways. With mismatch, the latch adds an offset of its own, which put the clocked threshold more than 3 mV from the balance in those two samples. On matched devices the two lie 0.06 to 0.6 mV apart.

## Fix

The SNDR runs, which do not search the threshold, run the bounds alone within 20 mV of the balance, which is wide enough for the latch's offset and still gives a flip and a repeated decision after each previous decision. The searches of `adc_dc` on matched devices keep their 3 mV. `make spread`, which searches the threshold on 30 mismatch samples, can still meet a sample whose threshold lies outside 3 mV, and then stops on it.

The first version of the fix kept the preset decision at 20 mV, so that a trial at the lowest bound started from 20 mV below the balance plus 20 mV, about the balance itself, and every run then stopped because its first decision was not the previous decision that it stood for. The preset now lies 20 mV beyond the search. `signoff sim signoff/eurysar.toml adc_model --corner ff_hot --samples 10` and the same at tt on matched devices were run on that commit (build/sim/ff_samples2 and build/sim/tt_check), and SNDR at tt was unchanged at 60.357 dB.
