# Layout: Via4 at the end of the DAC's bottom-plate lines

## Failure

The first GDS of the DAC failed the kit's DRC deck with 33 errors of V4.c1 (Metal4 endcap enclosure of Via4). Each bottom-plate line came up from its track in Metal4 and ended flush with the Via4 under the tab of its topmost unit, so the line had no endcap there.

## Fix

Every line now ends 0.05 um past its last Via4, as the comparator core's columns do. DRC then reported no error.
