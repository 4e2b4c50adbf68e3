# OTA output device at the quarter point

## Failure

With the well at VDDA - 0.1 V, the OTA's output PMOS (MO4) has only 0.1 V across it, and PSP puts its vdsat at 0.104 V at tt and 0.126 V at ff_hot. The well_loop bench therefore skips the phase-margin figure at the quarter point at tt (MO4 short of vdsat by 3.7 mV) and at ff_hot (25.6 mV). At ss_cold, at 1.08 V and at 1.32 V, the point is reported. Widening MO3 and MO4 from 2 um to 40 um and 80 um at 1 um length took the shortfall at tt from 50 mV to 3.7 mV but did not clear it.

## Status

Open. Any PMOS that pulls NWELL up from VDDA has the same 0.1 V at this point, so the five-transistor OTA cannot show saturation there at hot corners. The loop still settles at the quarter point (19 to 34 us over the corners), and its margin at the half and three-quarter points is 108 to 116 degrees.
