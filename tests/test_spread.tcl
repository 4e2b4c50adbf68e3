# Tests of the comparator spread script

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] .. benches comparator spread.tcl]
set cases [file join [file dirname [info script]] cases spread]

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

puts "known values"
lassign [spread::statistics {1.0 2.0 3.0}] mean sigma count
check "mean of 1, 2 and 3 is 2" {abs($mean - 2.0) < 1e-12}
check "3 sigma of 1, 2 and 3 is 3, from the sample deviation" {abs($sigma - 3.0) < 1e-12}
check "three samples counted" {$count == 3}
lassign [spread::statistics {3.0 1.0 2.0}] mean_again sigma_again
check "the order of the samples does not matter" {$mean_again == $mean && $sigma_again == $sigma}
lassign [spread::statistics {-1.0 -3.0}] mean sigma
check "a negative mean keeps its sign" {abs($mean + 2.0) < 1e-12}
check "3 sigma stays positive" {$sigma > 0}

puts "run folders"
set folder [file join $cases good]
set currents [spread::samples $folder comparator tt run.log spread::current]
check "three currents read" {$currents eq {0.49 0.50 0.51}}
set offsets [spread::samples $folder adc_model tt command.log spread::offset]
check "three offsets read with their signs" {$offsets eq {-1.0 0.5 2.0}}
set table [spread::table $folder $folder {tt}]
check "table gives the current mean and 3 sigma" {[string match "*| tt | 3 | 0.5000 | 0.0300 | 0.500 | 4.500 |*" $table]}

puts "bad input"
check "a missing folder fails" {[fails {spread::samples [file join $cases none] comparator tt run.log spread::current}]}
check "a missing corner fails" {[fails {spread::table $folder $folder {ss_cold}}]}
check "a garbled figure fails" {[fails {spread::samples [file join $cases garbled] comparator tt run.log spread::current}]}
check "a figure printed twice fails" {[fails {spread::samples [file join $cases twice] comparator tt run.log spread::current}]}
check "one sample is too few" {[fails {spread::statistics {0.5}}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
