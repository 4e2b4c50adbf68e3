# Bridge fault without the layout

## Failure

The planted fault dac_bridge_unit shrank the bridge in the schematic only, and was built with `make netlists`. Once the DAC has its layout key in signoff/eurysar.toml, every bench simulates the extracted layout, which still had the full bridge, so the fault would have left the model's DNL row untouched and gone uncaught.

## Fix

The patch now shrinks the bridge in layout/dac.tcl too, and the fault is built with `make netlists gds`. The layout's own fault (tests/faults/dac_unit_bit.patch, in signoff/eurysar_dac.toml) is caught by LVS in `signoff run signoff/eurysar_dac.toml`.
