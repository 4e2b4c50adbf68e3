# Controller timing and power at one corner

set corner $::env(FLOW_CORNER)
puts "corner = $corner"
puts "library = [file tail $::env(FLOW_LIB)]"

# Load the routed netlist with this corner alone
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design sar_ctrl
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef [file join $::env(FLOW_TIMING) $corner.spef]

# Check the constraints
check_setup -verbose

# Report the worst paths, the comparator clock gate and the slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -to $gate -path_delay min_max -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report power from the recorded conversions
if {[info exists ::env(FLOW_VCD)]} {
    read_vcd -scope activity_tb/dut $::env(FLOW_VCD)
    report_activity_annotation
    report_power -digits 4
}
