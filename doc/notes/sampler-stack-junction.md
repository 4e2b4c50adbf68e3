# Stack nodes below VSS at the sampling edge

## Failure

The switch next to the top plate is a stack of three minimum NMOS devices (M17 to M19), so that its hold leakage stays near 50 pA at ff_hot. When GATE falls, the channel charge of the stack is dumped into the two inner nodes STACK1 and STACK2, which have well under 1 fF each. With VIN near 0 V these nodes were kicked below VSS until their junctions clamped them.

| Run | junction_fwd_v |
|---|---|
| sampler bench, tt | 0.257 V (STACK1) |
| sampler bench, ss_cold | 0.335 V (STACK1) |

The sampler bench's `junction_fwd_v` must stay below 0.3 V.

## Fix

Each inner node has a dummy NMOS of the stack's own size (M22, M23) with drain and source on the node and its gate on HOLD_LATE. The dummy forms its channel as the stack turns off and takes back the dumped charge, and it gives the charge back at the start of tracking only after GATE has risen. A 2 x 2 um cap_cmim on each node also cured the kick, but it stored the sampled voltage and leaked it into the top plate during a conversion (see sampler-stack-capacitors.md).

| Corner | junction_fwd_v after the fix |
|---|---|
| tt | 0.161 V |
| ss_cold | 0.196 V |
| ff_hot | 0.154 V |
