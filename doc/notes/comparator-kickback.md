# Comparator kickback from the wiring of the input pair

## Failure

The comparator testbench on the extracted core showed every small decision pushing its own inputs toward the other sign. At ff_hot an input of +1.08 mV across the 1.6 pF top plates read +0.70 mV 20 ns after the rising clock edge, +0.36 mV after the decision and +0.70 mV again once the clock fell, so 0.38 mV (0.22 LSB) stayed on the plates for the next input. A -1.06 mV input ended at -0.68 mV in the same way.

The testbench now prints `kick_mv`, the largest differential change of the inputs over the eight small-input cycles of both signs, read 2 ns before the rising edge and again 5 ns before the next input step. The top plates float on 1 GOhm, so a change that is left there is charge moved onto the plates, as it would be in a conversion. The figures before the fix (`signoff sim signoff/eurysar.toml comparator --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/sim/kick_before`):

| Corner | kick_mv, well loop on | kick_mv, EN low |
|---|---|---|
| tt | 0.344 | 0.344 |
| ss_cold | 0.309 | 0.309 |
| ff_hot | 0.378 | 0.378 |

## Cause

The kick was in the wiring and not in the circuit. The same testbench on the schematic (`--schematic`, run `build/sim/kick_schematic`) gives 0.0002 mV at tt and at ff_hot, so the first stage itself, with D1 and D2 reset to VSS, leaves nothing on the inputs.

In the channel below the shared-well row the input pair had tracks 6 and 7, after the pairs LP and LN (tracks 0 and 1) and Q and QB (tracks 3 and 4). Each pair keeps the track below it clear, but nothing kept the track above it clear, so INP saw QB and INN saw CLK at two track pitches (1 um) along 9.3 um. The extraction gave these couplings to the inputs:

| Net | To INP (fF) | To INN (fF) |
|---|---|---|
| QB | 0.527 | 0.097 |
| Q | 0.066 | 0.097 |
| CLK | none extracted | 0.463 |

When a decision flips the SR latch, QB swings 1.2 V and stays there, and the 0.43 fF difference moves about 0.33 mV of differential charge onto the plates. The SR latch flips after every small input of the testbench, because each small input follows a 20 mV input of the other sign. The clock edge on INN moved the inputs by about -0.38 mV at the start of each evaluation and gave it back at the falling edge. It left nothing behind, but it shifted the clocked threshold by that much, which fits the +0.22 to +0.37 mV residues that the ff_hot converter decided low (model-agreement-gain.md).

## Fix

The input pair is now the first entry of the pair table in `layout/comparator_core.tcl`, so it takes the two tracks next to its own gates, with a clear track below them. No other track lies between the pair and its devices. Only the pair's own gate stubs and the mirrored M4 columns of the other pairs cross its tracks. The schematic, the device tables and the rows are unchanged.

In the extraction Q and QB couple to each input alike (0.024 fF each to INP, 0.043 and 0.042 fF to INN), and they swing in opposite directions, so their charge cancels. The clock no longer couples to either input. LP now lies two pitches below INN (0.49 fF). LP falls only after a decision and is reset high with the clock, so it gives its charge back within each cycle.

## Results

`signoff run signoff/eurysar_core.toml -j 2` passed DRC and LVS (120 devices and 18 ports match), `core_current` read 0.488 to 0.511 uA, and the planted fault `layout_pair_finger` was caught by LVS. The comparator testbench and the noise testbench on the extraction (`signoff sim signoff/eurysar.toml comparator comp_noise --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/sim/kick_after`) gave:

| Figure | tt | ss_cold | ff_hot | Before, ff_hot |
|---|---|---|---|---|
| kick_mv | 0.00020 | 0.00023 | 0.00027 | 0.378 |
| kick_mv, EN low | 0.00040 | 0.00035 | 0.00054 | 0.378 |
| i1_ua | 0.504 | 0.490 | 0.511 | 0.512 |
| t_decide_ns | 93.6 | 122.7 | 68.0 | 68.4 |
| wrong_decisions | 0 | 0 | 0 | 0 |
| tail_margin_mv | 266 | 109 | 412 | 412 |
| noise_uv | 228 | 166 | 306 | |

The row `comp_kick` holds the figure to 0.1 mV.

The whole converter at tt (`signoff sim signoff/eurysar.toml adc_dc --corner tt --samples 0 -j 1 --out build/sim/kick_adc_dc`, 13.6 CPU-minutes) converts as before. Two transistor codes moved by one and now equal the model's:

| Input (mV) | -840 | -600 | -360 | -120 | 120 | 360 | 600 | 840 |
|---|---|---|---|---|---|---|---|---|
| Transistors, before | 23 | 162 | 302 | 441 | 581 | 721 | 860 | 1000 |
| Transistors, after | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 1000 |
| Model, after | 23 | 163 | 302 | 442 | 581 | 721 | 860 | 999 |

INL is 0.43 LSB (0.71 before), the VDDA power 2.84 uW as before, and `model_diff_lsb` stays 1, now from the last code.

At ff_hot (`--corner ff_hot`, run `build/sim/kick_adc_dc_ff`, 13.8 CPU-minutes), where the kick was first seen, the transistors read the same eight codes as at tt against 22 162 302 441 581 721 860 1000 before. The gain error fell from 2.33% to 2.23%, the value at tt, so the kick was the error that grew with the input at the hot corner (model-agreement-gain.md). INL is 0.43 LSB (0.57 before), the power 3.94 uW, and `model_diff_lsb` is 1, from the last code (model 999).
