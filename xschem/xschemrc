# eurysar xschem set-up

# Add this folder through the kit's own hook, because the kit's start-up
# file stops early in batch runs and lines after it are never reached.
set ::env(XSCHEM_USER_LIBRARY_PATH) [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
