# P-side sub node below VSS

## Failure

With SUBREF at VSS on the P side, the sub node rests at 0 V while the sub bits are low. The bridge couples about one sixteenth of every top-plate step into the sub node, so when the top plate falls by the full MSB step (D9 from high to low with all sub bits low) the sub node follows it below VSS. The N side mirrors this above VREF, which stays well inside VDDA.

| Corner | sub_low_v | sub_high_v |
|---|---|---|
| tt | -0.029 V | 0.929 V |
| ss_cold | -0.028 V | 0.930 V |
| ff_hot | -0.040 V | 0.929 V |

The same happens in a conversion with a P input at the top of its range, because the P bits then all fall. The 30 to 40 mV of forward bias on the reset switch's drain is far from conduction, but the reset NMOS (M43) then sees a small positive VGS and pulls the sub node back toward VSS. At ff_hot it moved by 0.7 mV in 0.9 us, which shifts the top plate by about 0.01 mV. With the sub bits switched, including all four kept high, the P sub node rises to 0.83 V and the N sub node falls to 0.04 V at tt, both inside the rails.

## Fix

None in the DAC. The excursion is set by the bridge ratio and the reset level, and a reset level at a rail leaves half of the top-plate coupling outside it. Expect `sub_low_v` near -0.03 V at tt and -0.04 V at ff_hot.
