# Well rail at the skew corners with the test pin selected

## Failure

`make crossings` runs `well_rail` at the skew corners. Three rail cases with the test pin selected and loaded by 10 MOhm and 20 pF leave the well more than the 10 mV of the `well_rail` row from its rail, all at 1.32 V:

| Crossing | IREF | Well | Pin idle (mV) | Pin selected (mV) |
|---|---|---|---|---|
| fs, 90 C, 1.32 V | x 1 | at VDDA, VS - VHT = -55 mV | 6.47 | 10.21 |
| fs, 90 C, 1.32 V | x 0.25 | at VDDA | 1.42 | 10.86 |
| fs, -40 C, 1.32 V | x 0.25 | at VDDA, VS - VHT = -31 mV | 5.14 | 16.88 |
| sf, 90 C, 1.32 V | x 3 | at VDDA, VS - VHT = -54 mV | 8.60 | 10.15 |

Every other rail case of the eight skew crossings stays within 6.8 mV. The figures are from the first run of the skew crossings, at the commit before the comparator's input tracks were moved, and the same cases at sf, 90 C, 1.32 V gave the same figures to 0.01 mV after the move (doc/crossings.md).

## Cause

At these points the replica's common-source node sits only 30 to 55 mV above the headroom target, so the well rests at the supply without the OTA being fully steered. The output NMOS MO2 still carries part of the tail, and the pull-up MO4, in triode a few mV from VDDA, must carry that current beside the test load. The bench reaches some rails by scaling IREF, which scales the OTA's tail with it, so a quartered IREF leaves a quartered pull-up (the case of design review R2).

## Attempt

The OTA tail MOT was raised from 9 to 12 units in a scratch copy, which the drawn core takes without growing (DRC and LVS passed). At fs, 90 C, 1.32 V the selected-pin error with IREF x 1 fell only from 10.21 to 9.83 mV, the quartered case from 10.86 to 8.41 mV, and the idle error rose from 6.47 to 6.93 mV, because the OTA stays half steered at the same VS - VHT. The change was not taken.

## Fix

The rail boost beside the OTA (doc/notes/well_loop-high-supply-rail.md) adds pull-up current once MO1 carries more than 0.44 of the tail, which holds a well that rests at VDDA with the OTA half steered. In `make crossings` at commit f75fba3 the largest rail case of `well_rail` was 3.15 mV at fs, 90 C, 1.32 V, 4.67 mV at fs, -40 C, 1.32 V and 3.69 mV at sf, 90 C, 1.32 V, and no rail case of the eight skew crossings passed 4.67 mV (doc/crossings.md).
