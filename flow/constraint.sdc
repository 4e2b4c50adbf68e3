# sar_ctrl constraints

current_design sar_ctrl

# Clock
create_clock -name clk -period 625.0 [get_ports clk]
set half_period [expr {[get_property [get_clocks clk] period] / 2.0}]
# Find the gate that drives COMP_CLK, behind any port buffer
proc comp_clk_gate {} {
    set net [get_nets comp_clk]
    while {1} {
        set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
        if {[llength $driver] != 1} {
            error "comp_clk has [llength $driver] drivers"
        }
        set gate [get_cells -of_objects $driver]
        if {![string match sg13g2_buf_* [get_property $gate ref_name]]} {
            return $gate
        }
        set net [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == input"]]
    }
}

set gate [comp_clk_gate]
set gate_cell [get_property $gate ref_name]
set gate_clock {}
set gate_enable {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "comp_clk gate $gate_cell needs one clock and one enable input"
}
if {[regexp {^sg13g2_n?and2_} $gate_cell]} {
    set opening rise
    set closing fall
} elseif {[regexp {^sg13g2_n?or2_} $gate_cell]} {
    set opening fall
    set closing rise
} else {
    error "comp_clk gate $gate_cell is neither an AND nor an OR"
}

# Without a combinational clock on the gate's output, OpenSTA traces the
# comparator clock's latency through the enable register.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational \
    [get_pins -of_objects $gate -filter "direction == output"]

# Hold the enable still while the gate is open. OpenSTA infers no gating
# check on a gate that drives only a port, so check it as data. A data
# check pairs edges of one cycle, so setup moves to the next opening edge
# and hold to the closing edge that launches the enable.
set_data_check -${opening}_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -${closing}_from $gate_clock -to $gate_enable -hold 0.0
set_multicycle_path -setup 1 -to $gate
set_multicycle_path -hold -1 -to $gate

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk en rst_n}]
set_input_transition 2.0 [get_ports comp]
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports {sample comp_clk}]

# The SR latch holds the decision from the comparator's rising edge to the
# next one, and the decision takes up to 300 ns of the 312.5 ns high phase.
set_input_delay -clock clk -max 300.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

# Every output moves on the falling edge and must settle within 12.5 ns.
# The DACs and the sampler use the rest of the low phase, and the chip
# reads DOUT and DVALID on the rising edge.
set outputs [get_ports {sample dac_p[*] dac_n[*] dout[*] dvalid}]
set_output_delay -clock clk -max [expr {$half_period - 12.5}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# EN passes a two-register synchroniser, and every register behind it keeps
# its reset value until EN has passed, so RST_N may also rise at any time.
# Both keep a bound on their wires and lose only the hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
