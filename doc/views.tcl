# Views of the blocks that a run held

namespace eval views {}

# Blocks named by the headings of a run's cells.spice, each as name and whether it was
# extracted, in the order of the file
proc views::held {text} {
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^\* (\w+)(, extracted by \w+)?$} $line -> name extracted]} {
            lappend cells [list $name [expr {$extracted ne ""}]]
        }
    }
    return $cells
}
