# Sine testbench: timestep too small during power-up

## Failure

The first `make sine` run at tt on the extracted DAC stopped with "Timestep too small" at 8.83 us, inside the ramped power-up, so it gave no record. The sine then started 2 us after power-up, on top of the common mode as it ramped, while the supplies, the reference and the well were still coming up.

## Cause

The DC testbench `adc_dc` runs the same converter through the same power-up with its inputs at rest and completes at every corner. The stop came with the input moving through the power-up, and its exact cause in the step control was not traced.

## Fix

The sine starts 20 us after power-up, once the supplies and the well have come up. It is still long before the first recorded conversion at 91.56 us, so the record stays coherent. The start is one figure of the stimulus (`benches/converter/sine_record.tcl`), which the transistor deck and the model both read.
