# Model codes against transistor codes

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model model_agreement.tcl]
source [file join $here .. benches model model_blocks.tcl]
source [file join $here .. benches converter spectrum.tcl]
source [file join $here .. benches converter linearity.tcl]

source [file join $here check.tcl]

puts "largest difference"
check "equal codes differ by 0" {[agreement::largest_difference {10 500 1000} {10 500 1000}] == 0}
check "one code 2 high gives 2" {[agreement::largest_difference {10 500 1000} {10 502 1000}] == 2}
check "one code 2 low gives 2" {[agreement::largest_difference {10 500 1000} {10 498 1000}] == 2}
check "larger difference first wins" {[agreement::largest_difference {10 500 1000} {13 501 1000}] == 3}
check "larger difference last wins" {[agreement::largest_difference {10 500 1000} {11 500 997}] == 3}
check "unequal counts fail" {[catch {agreement::largest_difference {10 500 1000} {10 500}}]}
check "no codes fail" {[catch {agreement::largest_difference {} {}}]}
check "code above 1023 fails" {[catch {agreement::largest_difference {10 500 1024} {10 500 1000}}]}
check "word for a code fails" {[catch {agreement::largest_difference {10 500 x} {10 500 1000}}]}

# Run the model on the eight inputs of a log, with the given parameters or none
set folder [file join $here .. build tests model_agreement]
file mkdir $folder
proc model_codes {log parameters} {
    set points [linearity::parse [blocks::read_file $log]]
    set channel [open [file join $::folder inputs.txt] w]
    foreach point $points {
        puts $channel [expr {[lindex $point 0] / 1000.0}]
    }
    close $channel
    set path [file join $::folder model.params]
    file delete $path [file join $::folder model_codes.txt]
    if {[dict size $parameters]} {
        blocks::write_parameters $path $parameters
    }
    blocks::run_model $::folder benches/model/model_dc.sv "+parameters=$path +inputs=inputs.txt"
    return [spectrum::read_codes [file join $::folder model_codes.txt]]
}

proc ideal_parameters {} {
    set parameters [dict create vref 0.9 temperature_k 0.0 seed 1 comparator_noise 0.0 \
        comparator_offset_after_high 0.0 comparator_offset_after_low 0.0 \
        comparator_kick_high_high 0.0 comparator_kick_high_low 0.0 comparator_kick_low_high 0.0 comparator_kick_low_low 0.0]
    foreach side {p n} {
        for {set bit 0} {$bit < 10} {incr bit} {
            dict set parameters dac_${side}_weight_$bit [expr {2.0 ** ($bit - 10)}]
        }
        foreach k {0 1 2 3} value {0 1 0 0} {
            dict set parameters sampler_${side}_gain_$k $value
        }
        foreach k {0 1 2} {
            dict set parameters sampler_${side}_droop_$k 0.0
        }
        dict set parameters sampler_${side}_residual 0.0
        dict set parameters sampler_${side}_capacitance 1.6e-12
        dict set parameters sampler_${side}_droop_span 0.45
        dict set parameters sampler_${side}_lag 0.0
    }
    return $parameters
}

puts "model on the inputs of an ideal log"
set log [file join $here cases adc_dc_ideal run.log]
set ideal {}
foreach point [linearity::parse [blocks::read_file $log]] {
    lappend ideal [expr {int([lindex $point 1])}]
}
puts "  running the model without a parameter file"
check "model with no file gives the ideal codes" {[agreement::largest_difference $ideal [model_codes $log {}]] == 0}
puts "  running the model with ideal parameters"
check "model with ideal parameters gives the ideal codes" {[agreement::largest_difference $ideal [model_codes $log [ideal_parameters]]] == 0}
puts "  running the model with a comparator offset of +10 LSB"
set shifted [model_codes $log [dict replace [ideal_parameters] comparator_offset_after_high [expr {10 * 1.8 / 1024}] comparator_offset_after_low [expr {10 * 1.8 / 1024}]]]
check "positive offset lowers every code by 10" {[lindex $shifted 3] == [lindex $ideal 3] - 10 && [agreement::largest_difference $ideal $shifted] == 10}
puts "  running the model with both MSB weights 1% low"
set weak [dict replace [ideal_parameters] dac_p_weight_9 0.495 dac_n_weight_9 0.495]
set codes [model_codes $log $weak]
check "a light MSB lifts the codes above mid-scale" {[lindex $codes 7] > [lindex $ideal 7] && [lindex $codes 0] == [lindex $ideal 0]}
puts "  running the model with a parameter left out"
check "a parameter file that lacks a figure fails" {[catch {model_codes $log [dict remove [ideal_parameters] comparator_noise]}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
