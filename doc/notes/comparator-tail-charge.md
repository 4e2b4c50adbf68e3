# Comparator: first-stage charge after the decision

The first stage integrates on D1 and D2 until the second stage's input devices (M13, M14) pull one latch node down. In the first cut M2 stayed closed for the whole high phase. After the decision the tail went on charging D1, D2 and the common source VS until all three reached VDDA, which puts the pair into strong inversion and fills its channel.

With the 2 um by 1 um pair of the first cut this cost about 58 nA from VTAIL on average at tt. When the pair grew to 4 um by 2 um to bring the offset sigma from about 3 mV down to about 2 mV, the average from VTAIL rose to 157 nA (0.19 uW), most of it after the decision. The comparator bench at tt, run by hand with the average of i(vtail) over seven cycles, showed it.

M2 is now driven by TAILB, a three-input NAND of CLK, LP and LN. It opens as soon as either latch node falls, so the first stage stops with the decision. The average from VTAIL fell to 22 nA at tt. The first-stage current up to the decision (`i1_ua`) is unchanged, because the window ends at the decision.

The pair has since gone back to 2 um by 1 um, because the gate current of the larger pair discharges the top plates during a conversion (see sampler-comparator-gate-leakage.md). C14 and C15 on D1 and D2 keep the integrated charge, and so the noise, about where the larger pair had them. With the tail enable the comparator draws 21 nA from VTAIL and about 0.1 uA in all from VDDA and VTAIL at tt with the clock at 1.6 MHz.
