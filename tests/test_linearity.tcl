# Linearity figures

source [file join [file dirname [info script]] .. benches converter linearity.tcl]

source [file join [file dirname [info script]] check.tcl]

proc near {a b} {expr {abs($a - $b) < 1e-9}}

# Build eight points on a line, with optional deviations by index
proc line_points {offset slope {deviations {}}} {
    set points {}
    set index 0
    foreach input {-400 -300 -200 -100 100 200 300 400} {
        set code [expr {$offset + $slope * $input}]
        if {[dict exists $deviations $index]} {
            set code [expr {$code + [dict get $deviations $index]}]
        }
        lappend points [list $input $code]
        incr index
    }
    return $points
}

puts "known lines"
set figures [linearity::figures [line_points 512 1] 1.0]
check "ideal line has no INL" {[near [dict get $figures inl_lsb] 0]}
check "ideal line has half an LSB of offset" {[near [dict get $figures offset_lsb] 0.5]}
check "ideal line has no gain error" {[near [dict get $figures gain_error_pct] 0]}
set figures [linearity::figures [line_points 512 2] 1.0]
check "double slope is +100 % gain error" {[near [dict get $figures gain_error_pct] 100]}
set figures [linearity::figures [line_points 512 1] 2.0]
check "LSB of 2 mV doubles the gain" {[near [dict get $figures gain_error_pct] 100]}
set figures [linearity::figures [line_points 512 0.5] 1.0]
check "half slope is -50 % gain error" {[near [dict get $figures gain_error_pct] -50]}
set figures [linearity::figures [line_points 520 1] 1.0]
check "positive offset keeps its sign" {[near [dict get $figures offset_lsb] 8.5]}
set figures [linearity::figures [line_points 500 1] 1.0]
check "negative offset keeps its sign" {[near [dict get $figures offset_lsb] -11.5]}

puts "worst deviation"
set figures [linearity::figures [line_points 512 1 {3 2.0}] 1.0]
check "one high point gives its INL" {[near [dict get $figures inl_lsb] 2]}
set figures [linearity::figures [line_points 512 1 {4 -3.0}] 1.0]
check "one low point gives its INL" {[near [dict get $figures inl_lsb] 3]}
set figures [linearity::figures [line_points 512 1 {2 -5.0 5 3.0}] 1.0]
check "larger deviation first wins" {[near [dict get $figures inl_lsb] 5]}
set figures [linearity::figures [line_points 512 1 {2 3.0 5 -5.0}] 1.0]
check "larger deviation last wins" {[near [dict get $figures inl_lsb] 5]}
set figures [linearity::figures [lreverse [line_points 512 1 {2 3.0 5 -5.0}]] 1.0]
check "points in reverse order give the same INL" {[near [dict get $figures inl_lsb] 5]}
set figures [linearity::figures [lreverse [line_points 520 1]] 1.0]
check "points in reverse order give the same offset" {[near [dict get $figures offset_lsb] 8.5]}

set deviations [linearity::deviations [lreverse [line_points 512 1 {2 3.0}]] 1.0]
check "deviations come sorted by input" {[lindex $deviations 0 0] == -400}
check "deviations give each point's distance" {[near [lindex $deviations 2 2] 3] && [near [lindex $deviations 3 2] 0]}

puts "bad input"
check "seven points fail" {[catch {linearity::figures [lrange [line_points 512 1] 0 6] 1.0}]}
check "no points fail" {[catch {linearity::figures {} 1.0}]}
check "zero LSB fails" {[catch {linearity::figures [line_points 512 1] 0]}]}
check "garbled line fails" {[catch {linearity::parse "conversion 1 input_mv -400 code"}]}
check "word for number fails" {[catch {linearity::parse "conversion 1 input_mv nan code 112"}]}
check "code between codes fails" {[catch {linearity::parse "conversion 1 input_mv -400 code 112.5"}]}
check "code above 1023 fails" {[catch {linearity::parse "conversion 1 input_mv 400 code 1024"}]}
check "other lines are skipped" {[llength [linearity::parse "power_uw = 3\nconversion 1 input_mv -400 code 112"]] == 1}

puts "post script on logs"
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches converter adc_dc_post.tcl]
proc run_post {folder vref} {
    set command [list env -u SIGNOFF_VREF SIGNOFF_DIR=$folder]
    if {$vref ne ""} {lappend command SIGNOFF_VREF=$vref}
    set status [catch {exec {*}$command tclsh $::post 2>@1} output]
    return [list $status $output]
}
lassign [run_post [file join $here cases adc_dc_ideal] 0.9] status output
check "ideal log runs" {$status == 0}
check "ideal log prints no INL" {[regexp {inl_lsb = 0\.0000} $output]}
check "ideal log prints no offset" {[regexp {offset_lsb = 0\.0000} $output]}
check "ideal log prints no gain error" {[regexp {gain_error_pct = -?0\.000\d} $output]}
lassign [run_post [file join $here cases adc_dc_ideal] 1.8] status output
check "twice the reference doubles the gain" {$status == 0 && [regexp {gain_error_pct = 100\.00\d\d} $output]}
lassign [run_post [file join $here cases adc_dc_short] 0.9] status output
check "short log fails" {$status != 0}
lassign [run_post [file join $here cases no_such_folder] 0.9] status output
check "missing log fails" {$status != 0}
lassign [run_post [file join $here cases adc_dc_ideal] ""] status output
check "missing reference fails" {$status != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
