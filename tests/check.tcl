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
