# Gate current of the comparator input pair

## Failure

The first sampler bench loaded each top plate with a 4 x 0.5 um PMOS standing in for the comparator input, with its source at VDDA - 0.37 V. At tt the droop came out at 0.072 LSB, nearly all of it the gate tunnelling current of that device (38 pA with the top plate at 25 mV). The comparator's own input devices are 4 x 2 um, and their gate current under the same bias is larger:

| Corner | Top plate at 25 mV | Top plate at 0.45 V |
|---|---|---|
| tt | 130 pA | 4.6 pA |
| ss_cold | 17 pA | 0.1 pA |
| ff_hot | 870 pA | 86 pA |

These are operating-point values for one 4 x 2 um PMOS with source, drain and body at VDDA - 0.37 V. The hold droop budget is 70 pA net at ff_hot, so the pair alone can exceed it while the tail conducts and a top plate is far below VCM.

## Fix

The sampler bench now loads each sampler with the DAC alone, so that `droop_lsb` is the sampler's own leakage. The dac bench keeps a 4 x 2 um PMOS on each top plate, and it removes the resulting drift from `settle_lsb` by extrapolating the next cycle's slope back to 312 ns. The droop that the comparator adds during a conversion is not covered by either bench and needs a check with the comparator in place.

## Check with the comparator in place

The hold testbench now joins the comparator core to the held top plates and clocks ten decisions. The comparator adds about 0.02 LSB to the droop at ff_hot (see the note Comparator gate current on the held top plates), far less than the operating-point values above suggest, because the pair's channel exists only while the tail conducts.
