# Parasitics of the routed controller at each corner

read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 nominal

# Scale the wires toward each corner, because the platform's rules hold one nominal corner
foreach {corner factor} {slow 1.1 fast 0.9 typical 1.0} {
    puts "extract: $corner, wires scaled by $factor"
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef [file join $::env(FLOW_TIMING) $corner.spef]
}
