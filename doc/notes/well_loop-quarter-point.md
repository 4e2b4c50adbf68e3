# OTA output device at the quarter point

## Failure

With the well a quarter of the span below VDDA (72 mV at ss_cold, 96 mV at tt, 124 mV at ff_hot), the OTA's output PMOS (MO4) has only VDDA - NWELL across it, at or below its saturation voltage of 104 to 126 mV. The first well_loop testbench printed no phase margin wherever a loop device left saturation, so the quarter point had no figure at tt and ff_hot although the loop regulated there. Widening MO3 and MO4 to 40 um and 80 um at 1 um length narrowed the shortfall but could not clear it. Any device that pulls NWELL up from VDDA has the same 0.1 V.

## Resolution

A point now counts as regulating when the well settles at its target inside the span with the OTA inputs near their usual offset (VS - VHT between -10 and +60 mV) and the clamp amplifier resting at VDDA. Every regulating point prints `pm_deg`, and the testbench logs each loop device whose drain-source voltage, taken from labelled nodes, is short of its saturation voltage. MO4 out of saturation lowers the OTA's gain (the loop gain at the quarter point is about 6 dB against 10 dB at the half point), and Tian's method measures the loop as it is, so the margin stays a true figure. The quarter point gives 117 to 123 deg with the pin idle and 110 to 113 deg with it selected.

The saturation voltages are the largest of tt, ss_cold and ff_hot at the half point, read from device probes by well_devices with `--schematic`.
