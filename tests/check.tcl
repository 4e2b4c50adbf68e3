# Test counters

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        puts "FAIL  $name"
    }
}

# Run a script on one input and return its exit code and its output
proc run_script {script input} {
    set status 0
    if {[catch {exec tclsh $script $input 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}
