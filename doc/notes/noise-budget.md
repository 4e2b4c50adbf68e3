# SNDR budget from measured figures

The budget adds the error powers in LSB² and sets them against a -0.5 dBFS sine (116,800 LSB²). Every term except quantization comes from a block testbench at its corner, on the schematic.

| Term | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Quantization | 1/12 LSB² | 0.0833 | 0.0833 | 0.0833 |
| Comparator noise | comp_noise estimate from `.noise`: 289, 201 and 419 uV | 0.0271 | 0.0131 | 0.0569 |
| Sampling kT/C | 2kT/C on 1.6 pF a side | 0.0017 | 0.0013 | 0.0020 |
| DAC mismatch | cap_cmim mismatch, 1%/√(area in um²) per instance, 90th percentile of 2000 draws | 0.0140 | 0.0140 | 0.0140 |
| Hold droop | hold testbench, worst of two holds (0.0033, 0.0050 and 0.154 LSB), taken as uniform | 0.0000 | 0.0000 | 0.0079 |
| Total | | 0.1261 | 0.1117 | 0.1642 |
| SNDR | | 59.7 dB | 60.2 dB | 58.5 dB |

The DAC term is the error power of the endpoint-fit INL, weighted by the code histogram of the sine, for both DAC sides drawn independently with every unit, the termination and the bridge as their own instances. Its mean over the draws is 0.0070 LSB², which gives 59.9, 60.5 and 58.7 dB. The 90th percentile stands in for the worst of the 10 mismatch samples that the specification's SNDR row runs.

The comparator noise is the largest term after quantization at ff_hot. With the first-cut integrating capacitors (653 uV at ff_hot) the ff_hot total was 0.245 LSB² and the SNDR 56.8 dB, so C14 and C15 were enlarged (see the note Comparator: input noise over the integration window). The droop term is conservative, because the hold testbench keeps both top plates at 25 mV and 0.875 V for the whole conversion, while in a conversion they move to the common mode after the first decision.

These are budget figures. The SNDR row itself is judged on the real-number model.
