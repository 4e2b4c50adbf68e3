# Well settling waits for the reference

## Failure

At ss_cold the well needed 38 us from enable to settle within 1 mV with matched devices, and one of five mismatch samples needed 49.9 us, against the 50 us limit. A probe of the enable transient showed that NWELL stayed at VDDA for the first 11 us. The reference amplifier, with a tail of one NMOS bias unit (about 70 nA at ss_cold), slewed REF_DRIVE from VSS to 0.65 V across CREF at about 70 mV/us, and VHT only fell to its level after that. The loop itself then settled with a time constant of about 4.5 us.

## Fix

The reference amplifier's tail MAT is now three bias units. REF_DRIVE is up within about 5 us of EN, and the reference loop keeps 80 deg of margin, because its mirror pole moves up with the current. The cost is about 0.19 uA from VDDA at tt. A smaller NWELL capacitor (56 x 56 um) was tried as well and gained only about 2 us, because the well also carries CCC and the junctions of the comparator, and it would raise the ripple, so CNW stays at 70 x 70 um.

Settling at the three-quarter point over five mismatch samples (well_settle) now takes 25.6 to 29.9 us at tt, 28.7 to 34.2 us at ss_cold and 21.8 to 24.7 us at ff_hot.

## Status on the extracted core

On the extracted core the well settles more slowly, because the drawn NWELL carries more junction and wiring capacitance. well_loop gives 26.2 to 33.4 us at tt, 30.0 to 38.8 us at ss_cold and 22.8 to 29.4 us at ff_hot over the three points, and well_settle at ss_cold gives 37.6 to 40.7 us over five mismatch samples. That meets the 50 us limit but leaves one sample 0.7 us past the 40 us aim. A larger OTA tail would buy the margin back at about 0.1 uA per bias unit.
