# Boost capacitor floats at the start of tracking

## Failure

When SAMPLE rises, M8 releases BOOST_BOTTOM while GATE is still charging from BOOST_TOP through M9. Until GATE turns M13 on, the boost capacitor floats, and the charge that GATE draws pulls both plates down. In the sampler bench at tt, BOOST_BOTTOM fell to -0.24 V and PGATE to -0.23 V at the start of tracking with VIN near 0 V.

A first fix made M6 long (L = 2 um), so that HOLD_LATE falls slowly. Its large gate area then coupled the falling TRACK edge into HOLD_LATE, which dropped to -0.34 V at the sampling edge (tt).

## Fix

M6 is back to minimum size, and a long NMOS (M21, 0.15/4 um, gate at VDDA) below it limits the current that pulls HOLD_LATE down. HOLD_LATE therefore falls over about a nanosecond but still rises quickly at the sampling edge. M8 was widened to 0.6 um so that it holds BOOST_BOTTOM while GATE charges.

| Run, tt | Lowest node |
|---|---|
| Before | BOOST_BOTTOM at -0.24 V |
| Long M6 | HOLD_LATE at -0.34 V |
| M21 below M6, M8 at 0.6 um | BOOST_BOTTOM at -0.14 V |

The remaining dip of BOOST_BOTTOM is still the largest forward bias in the sampler at tt, ss_cold and ff_hot (0.16, 0.20 and 0.15 V with the final sampler).
