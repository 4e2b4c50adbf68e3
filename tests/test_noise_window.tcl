# Comparator noise over the integration window

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model noise_window.tcl]
set cases [file join $here cases noise_window]

source [file join [file dirname [info script]] check.tcl]

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# Build a log-spaced spectrum from an output density and a gain, each a function of f
proc spectrum {output gain} {
    set rows {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10 * pow(10, $k / 20.0)}]
        set out [apply $output $f]
        lappend rows [list $f $out [expr {$out / [apply $gain $f]}]]
    }
    return $rows
}

# Run the script as signoff does and return its exit code and output
proc run_script {folder} {
    set script [file join $::here .. benches model noise_window.tcl]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 tclsh $script 2>@1} output]
    return [list $code $output]
}

puts "white noise through the window"
set white [spectrum {f {expr {1e-12}}} {f {expr {1e-5}}}]
set noise [input_noise $white 20e-9]
check "white 0.1 uV/rtHz over 20 ns is 0.5 mV" {[within $noise 5e-4 0.02]}
check "doubling the window divides by the root of two" {[within [input_noise $white 40e-9] [expr {5e-4 / sqrt(2)}] 0.02]}
check "half the gain doubles the input noise" {[within [input_noise [spectrum {f {expr {1e-12}}} {f {expr {0.5e-5}}}] 20e-9] 1e-3 0.02]}

puts "gain and flicker"
set rolling [spectrum {f {expr {1e-12}}} {f {expr {1e-5 / sqrt(1 + pow($f / 1e8, 2))}}}]
check "gain is taken at the lowest frequency" {[within [input_noise $rolling 20e-9] 5e-4 0.02]}
set flicker [spectrum {f {expr {1e-12 * sqrt(1 + 1e6 / $f)}}} {f {expr {1e-5}}}]
set ratio [expr {[input_noise $flicker 20e-9] / $noise}]
check "a 1 MHz flicker corner adds about a quarter" {$ratio > 1.15 && $ratio < 1.35}

puts "resistor check"
set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1e5)}]
check "4kTR gives a ratio of one" {[within [resistor_ratio $expected 1e5 27] 1 1e-6]}
check "a silent resistor gives a ratio near zero" {[resistor_ratio [expr {$expected / 100}] 1e5 27] < 0.02}

puts "inputs that must fail"
check "zero window is refused" {[catch {window_power [lrange $white 0 20] 0}]}
check "falling frequencies are refused" {[catch {window_power [lreverse [lrange $white 0 20]] 20e-9}]}
check "missing spectrum is refused" {[catch {read_spectrum [file join $cases missing.txt]}]}
check "garbled spectrum row is refused" {[catch {read_spectrum [file join $cases garbled noise_spectrum.txt]}]}

puts "whole script on files"
lassign [run_script [file join $cases white]] code output
check "white case exits 0" {$code == 0}
check "white case prints the figure near 500 uV" {[regexp {noise_uv = ([0-9.]+)} $output -> figure] && [within $figure 500 0.02]}
lassign [run_script [file join $cases garbled]] code output
check "garbled case exits 1 without a figure" {$code != 0 && ![string match "*noise_uv =*" $output]}
lassign [run_script [file join $cases no_window]] code output
check "log without a window exits 1 without a figure" {$code != 0 && ![string match "*noise_uv =*" $output]}
lassign [run_script [file join $cases missing]] code output
check "missing folder exits 1 without a figure" {$code != 0 && ![string match "*noise_uv =*" $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
