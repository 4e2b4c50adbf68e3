# Layout: GATE pulls HOLD_LATE below VSS

## Failure

The first drawn sampler placed the boosted PMOS well at the left end of the PMOS row, the boost capacitor above the left end, each net's M4 column at the median of its terminals, and the tracks first come, first served. It passed DRC and LVS, but the sampler_layout testbench on the extraction gave a larger junction bias than the schematic with its wire loads:

| junction_fwd_v | tt | ss_cold | ff_hot |
|---|---|---|---|
| Schematic with wire loads | 0.160 V | 0.191 V | 0.159 V |
| First layout | 0.235 V | 0.254 V | 0.207 V |

At ss_cold, HOLD_LATE fell to -0.254 V at the sampling edge. GATE falls by up to 2 V there, while only the long M21 holds HOLD_LATE low, and the extraction coupled the two by 3.4 fF. Their tracks ran side by side in the gate channel below the NMOS row, and HOLD_LATE's column sat at the right, so its tracks crossed the whole cell in two more channels. GATE also carried about 13 fF of wiring against the 3 fF estimate, because its tracks ran from the boosted PMOS at the left end to the switches at the right, and every femtofarad there is charge that the discharge draws from BOOST_TOP while BOOST_BOTTOM floats.

## Fix

GATE and HOLD_LATE are never on neighbouring tracks, the boosted PMOS well moved to the right end of the PMOS row beside GATE's column, the capacitor sits as far right as the top-plate side allows, and each column goes where its net's tracks come out shortest. The extraction now gives GATE 7.3 fF, HOLD_LATE 9.2 fF (from 13.1 fF) and 1.07 fF between them, and HOLD_LATE stays above -8 mV at ss_cold.

| junction_fwd_v | tt | ss_cold | ff_hot |
|---|---|---|---|
| Final layout | 0.184 V | 0.200 V | 0.171 V |

The largest forward bias is again the dip of BOOST_BOTTOM at the sampling edge (sampler-boost-bottom.md), 0.2 V at ss_cold against the 0.3 V row.
