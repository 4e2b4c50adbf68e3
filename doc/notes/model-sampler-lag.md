# Sampler lag in the model

## Failure

The first short sine record of `make sine` (`tclsh benches/converter/sine.tcl --model-only --conversions 8 --cycles 3 tt`, 37.5 kHz at -0.5 dBFS, on the transistor record of `signoff sim benches/converter/sine.toml sine_transistors --corner tt --samples 0 --at conversions=8 --at cycles=3`) read these codes:

| Conversion | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Transistors | 802 | 589 | 112 | 999 | 221 | 434 | 911 | 23 |
| Model, no lag | 804 | 586 | 113 | 1000 | 219 | 437 | 909 | 23 |

The model's DC codes agree with the transistors within 1 LSB, yet on the sine they differed by up to 3 LSB. The transistors read low wherever the input was rising and high wherever it was falling, so they held the input of an earlier instant.

## Cause

The bootstrapped switch and the 1.6 pF top plate form a low-pass filter, and the held level follows a moving input with a lag of about 22 ns. A step settles to 1e-6 in the 2.5 us window, so the array run's tracking residual does not show it, and the model held the input of the instant at which SAMPLE fell. The error is the lag times the input's slope, 1.3 mV (0.7 LSB) at the peak slope of a full-scale 10.9 kHz sine. A lag is a phase shift, so it leaves SNDR alone and shows only in a comparison code by code.

## Fix

The array run ends with two more windows, on ramps of 0.1 V/us through the common mode, rising on the P side and then falling. The lag of each side is the difference of the two held levels, less the difference of the sampler's input pin at the two falling edges of SAMPLE, divided by twice the slope, so that the run's 1 kOhm source does not count. At tt it reads 22.5 ns (P) and 23.0 ns (N). The sampler model takes the input one lag before SAMPLE falls, using the slope between the input's last two updates when both lie within 1 us. A DC testbench moves its input long before the window, so it sees no slope. On the 64-conversion record at tt of `doc/sine.md` the model with its lag agrees with the transistors at every code. With the lag set to zero by hand in the same run's parameters, 34 of 64 codes agree and the rms difference is 0.69 LSB.
