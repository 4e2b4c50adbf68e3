# Comparator gate current on the held top plates

## Check

The plan estimated the gate current of the comparator's input pair at 220 pA at ff_hot with a top plate at 25 mV, against a 70 pA droop budget (see the note Gate current of the comparator input pair). That figure is an operating point with the tail on. In the converter the tail conducts only from the rising edge of the comparator clock until the decision, after which TAILB opens M2 and VS floats down, so the channel that carries most of the gate current exists for tens of nanoseconds in each 625 ns cycle.

The hold testbench checks it with the blocks joined as in the converter: both samplers, both DACs at the mid-code and the comparator core clocking ten decisions on the held top plates. The inputs are 0.875 V and 25 mV, then mirrored, and both plates stay there for the whole hold because the DAC does not switch, which is the worst case. The droop is taken from reset to reset over 6.25 us.

| Corner | Droop, comparator clocking | Sampler testbench, DAC load only |
|---|---|---|
| tt | 0.0033 LSB | 0.0019 LSB |
| ss_cold | 0.0050 LSB | 0.0030 LSB |
| ff_hot | 0.154 LSB | 0.133 LSB |
| ff, 90 C, 1.08 V | 0.107 LSB | |

The comparator adds about 0.02 LSB at ff_hot, so the row (0.25 LSB) holds with no change to the design.

## Time step

The testbench ramps its supplies and runs with uic, because the held top plates and the sampler's stacks have no operating point that converges. At ss_cold the transient first stopped with "Timestep too small" at vdda or vref, 27 ns after a rising clock edge while the latch resolved. A 2 ns step limit cleared it at 65 s of CPU. Breakpoints every 5 ns from 4 to 39 ns after each rising edge clear it at about 31 s, and those are used, with a 10 ns step limit elsewhere.
