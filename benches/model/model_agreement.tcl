# Model codes against transistor codes

namespace eval agreement {}

# Largest code difference between two runs of the same inputs, in LSB
proc agreement::largest_difference {transistor model} {
    if {![llength $transistor]} {
        error "there are no transistor codes"
    }
    if {[llength $transistor] != [llength $model]} {
        error "[llength $transistor] transistor codes against [llength $model] model codes"
    }
    set largest 0
    foreach one $transistor other $model {
        foreach code [list $one $other] {
            if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
                error "'$code' is not a 10-bit code"
            }
        }
        set largest [expr {max($largest, abs($one - $other))}]
    }
    return $largest
}
