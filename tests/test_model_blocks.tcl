# Parameters of the converter model from its block runs

source [file join [file dirname [info script]] .. benches model model_blocks.tcl]

source [file join [file dirname [info script]] check.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model_blocks]
set vref 0.9

proc near {a b tolerance} {expr {abs($a - $b) < $tolerance}}

# Sampler lines of one side from known figures: transfer g, droop rate d, residual r
proc sampler_lines {side gains rates residual} {
    set vcm 0.45
    set lines {}
    set late_before $vcm
    set index 0
    foreach input {0.025 0.875 0.2375 0.6625 0.45} {
        set tracked [expr {$input + $residual * ($late_before - $input)}]
        set x [expr {$tracked - $vcm}]
        lassign $gains g0 g1 g2 g3
        set held [expr {$vcm + $g0 + $g1 * $x + $g2 * $x * $x + $g3 * $x * $x * $x}]
        set y [expr {$held - $vcm}]
        lassign $rates d0 d1 d2
        set drift [expr {($d0 + $d1 * $y + $d2 * $y * $y) * 5.9e-6}]
        lappend lines [format "sample %s %d input %.12g error %.12g injection %.12g droop %.12g time 5.9E-06" \
            $side $index $input [expr {$tracked - $input}] [expr {$held - $tracked}] $drift]
        set late_before [expr {$held + $drift}]
        incr index
    }
    return $lines
}

# Step lines of one side from known weights
proc step_lines {side weights} {
    set sign [expr {$side eq "p" ? -1.0 : 1.0}]
    set lines {}
    set below 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        set weight [lindex $weights $bit]
        set error [expr {$bit == 0 ? $weight : $weight - $below}]
        lappend lines [format "step %s %d %.12g" $side $bit [expr {$sign * $error * 0.9}]]
        set below [expr {$below + $weight}]
    }
    return $lines
}

# Span line value of one side: bits 7 to 0 falling together
proc span_step {side weights} {
    set sign [expr {$side eq "p" ? -1.0 : 1.0}]
    set sum 0.0
    foreach weight [lrange $weights 0 7] {
        set sum [expr {$sum + $weight}]
    }
    return [expr {$sign * $sum * 0.9}]
}

proc binary_weights {} {
    set weights {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend weights [expr {2.0 ** ($bit - 10)}]
    }
    return $weights
}

proc ideal_parameters {} {
    set parameters [dict create temperature_k 0.0 comparator_noise 0.0 \
        comparator_offset_after_high 0.0 comparator_offset_after_low 0.0 \
        comparator_kick_high_high 0.0 comparator_kick_high_low 0.0 comparator_kick_low_high 0.0 comparator_kick_low_low 0.0]
    foreach side {p n} {
        foreach weight [binary_weights] bit {0 1 2 3 4 5 6 7 8 9} {
            dict set parameters dac_${side}_weight_$bit $weight
        }
        foreach k {0 1 2 3} value {0 1 0 0} {
            dict set parameters sampler_${side}_gain_$k $value
        }
        foreach k {0 1 2} {
            dict set parameters sampler_${side}_droop_$k 0.0
        }
        dict set parameters sampler_${side}_capacitance 1.6e-12
        dict set parameters sampler_${side}_lag 0.0
    }
    return $parameters
}

puts "window run"
set window [blocks::window_levels [blocks::read_file [file join $cases window.log]]]
check "window read" {[near [dict get $window window] 8.19207e-08 1e-14]}
check "level read" {[near [dict get $window level] 0.159011 1e-9]}
check "common source and well read apart" {[dict get $window source_level] == 0.620049 && [dict get $window well_level] == 0.956819}
check "log without the window fails" {[catch {blocks::window_levels "integrating nodes at 0.15 V halfway"}]}
check "negative window fails" {[catch {blocks::window_levels "reset levels: common source 0.6 V, well 0.9 V\nintegration window -8e-08 s\nintegrating nodes at 0.15 V halfway"}]}

puts "balance"
set rising {}
set falling {}
for {set step -40} {$step <= 40} {incr step} {
    set input [expr {$step * 0.5e-3}]
    lappend rising [list $input [expr {-5.8e-6 * ($input - 3.05e-3)}]]
    lappend falling [list $input [expr {-5.8e-6 * ($input + 2.2e-3)}]]
}
check "positive offset keeps its sign" {[near [blocks::balance_offset $rising] 3.05e-3 1e-9]}
check "negative offset keeps its sign" {[near [blocks::balance_offset $falling] -2.2e-3 1e-9]}
check "balance of the sample-10 sweep near 3.05 mV" {[near [blocks::balance_offset [blocks::read_rows [file join $cases balance.txt] 2]] 3.05e-3 0.01e-3]}
set twice {}
foreach point $rising {
    lassign $point input difference
    lappend twice [list $input [expr {$difference * ($input - 0.01)}]]
}
check "two crossings fail" {[catch {blocks::balance_offset $twice}]}
check "no crossing fails" {[catch {blocks::balance_offset [lrange $rising 0 20]}]}
check "falling sweep fails" {[catch {blocks::balance_offset [lreverse $rising]}]}
check "garbled sweep file fails" {[catch {blocks::read_rows [file join $cases garbled_balance.txt] 2}]}
check "missing sweep file fails" {[catch {blocks::read_rows [file join $cases no_such_file.txt] 2}]}

puts "kick run"
# Trial lines of one search about its center, by the previous decision, the threshold and
# the step of each outcome
proc kick_lines {previous threshold high_step low_step {center ""} {trials 10}} {
    if {$center eq ""} {
        set center [expr {$threshold + 0.5e-3}]
    }
    set low [expr {$center - 3e-3}]
    set high [expr {$center + 3e-3}]
    set lines {}
    for {set trial 0} {$trial < $trials} {incr trial} {
        set level [expr {$trial == 0 ? $low : $trial == 1 ? $high : ($low + $high) / 2}]
        set decided [expr {$level > $threshold}]
        set step [expr {$decided ? $high_step : $low_step}]
        lappend lines [format "trial %d %d level %.9g first %d decided %d step %.9g" $previous $trial $level $previous $decided $step]
        if {$trial > 1} {
            if {$decided} {set high $level} else {set low $level}
        }
    }
    lappend lines [format "clocked threshold after %d %.9g V" $previous [expr {($low + $high) / 2}]]
    return $lines
}
set text [join [concat [kick_lines 1 0.4e-3 2e-8 0.34e-3] [kick_lines 0 -1.1e-3 -0.30e-3 1e-8]] "\n"]
set kicks [blocks::kick_figures $text]
check "threshold after a high decision kept apart" {[near [dict get $kicks offset_after_high] 0.4e-3 0.01e-3]}
check "negative threshold after a low decision keeps its sign" {[near [dict get $kicks offset_after_low] -1.1e-3 0.01e-3]}
check "kick of a flip to low" {[near [dict get $kicks kick_high_low] 0.34e-3 1e-9]}
check "kick of a flip to high keeps its own size and sign" {[near [dict get $kicks kick_low_high] -0.30e-3 1e-9]}
check "repeated decisions keep their small kicks" {[near [dict get $kicks kick_high_high] 2e-8 1e-12] && [near [dict get $kicks kick_low_low] 1e-8 1e-12]}
set other [blocks::kick_figures [join [concat [kick_lines 0 0.7e-3 -0.2e-3 0.0] [kick_lines 1 -0.5e-3 0.0 0.25e-3]] "\n"]]
check "searches in the other order" {[near [dict get $other offset_after_high] -0.5e-3 0.01e-3] && [near [dict get $other offset_after_low] 0.7e-3 0.01e-3] && [near [dict get $other kick_high_low] 0.25e-3 1e-9]}
set real [blocks::kick_figures [blocks::read_file [file join $cases kick.log]]]
check "tt run: thresholds 0.434 and 0.480 mV" {[near [dict get $real offset_after_high] 0.4336e-3 0.001e-3] && [near [dict get $real offset_after_low] 0.4805e-3 0.001e-3]}
check "tt run: a flip kicks 0.341 mV against its decision" {[near [dict get $real kick_high_low] 0.3409e-3 0.001e-3] && [near [dict get $real kick_low_high] -0.3408e-3 0.001e-3]}
check "threshold above the search fails" {[catch {blocks::kick_figures [join [concat [kick_lines 1 9e-3 0 0.3e-3 0.0] [kick_lines 0 0 -0.3e-3 0]] "\n"]}]}
check "a first decision of the wrong side fails" {[catch {blocks::kick_figures [string map {"trial 1 4 level" "trial 1 4 level" "first 1 decided 1 step 1.7E-08" "first 0 decided 1 step 1.7E-08"} [blocks::read_file [file join $cases kick.log]]]}]}
check "missing threshold line fails" {[catch {blocks::kick_figures [regsub -line {^clocked threshold after 0 .*$} [blocks::read_file [file join $cases kick.log]] ""]}]}
check "garbled trial line fails" {[catch {blocks::kick_figures [string map {"decided 0 step 0.000340875" "decided 0 step x"} [blocks::read_file [file join $cases kick.log]]]}]}
set bounds [blocks::kick_figures [join [concat [kick_lines 1 0.4e-3 2e-8 0.34e-3 -0.1e-3 2] [kick_lines 0 0.4e-3 -0.30e-3 1e-8 -0.1e-3 2]] "\n"]]
check "bounds alone leave the center as the threshold" {[near [dict get $bounds offset_after_high] -0.1e-3 1e-9] && [near [dict get $bounds offset_after_low] -0.1e-3 1e-9]}
check "bounds alone give every kick" {[near [dict get $bounds kick_high_low] 0.34e-3 1e-9] && [near [dict get $bounds kick_low_high] -0.30e-3 1e-9] && [near [dict get $bounds kick_high_high] 2e-8 1e-12] && [near [dict get $bounds kick_low_low] 1e-8 1e-12]}
check "bounds on one side of the threshold fail" {[catch {blocks::kick_figures [join [concat [kick_lines 1 4e-3 0 0.3e-3 0.0 2] [kick_lines 0 0.4e-3 -0.3e-3 0 0.0 2]] "\n"]}]}
check "missing search fails" {[catch {blocks::kick_figures [join [kick_lines 1 0.4e-3 0 0.3e-3] "\n"]}]}

puts "fit"
set points {}
foreach x {-0.4 -0.2 0.0 0.2 0.4} {
    lappend points [list $x [expr {1e-3 - 0.5 * $x + 2.0 * $x * $x - 3.0 * $x ** 3}]]
}
lassign [blocks::fit $points 3] c0 c1 c2 c3
check "cubic recovered" {[near $c0 1e-3 1e-12] && [near $c1 -0.5 1e-10] && [near $c2 2.0 1e-9] && [near $c3 -3.0 1e-9]}
check "too few points fail" {[catch {blocks::fit [lrange $points 0 2] 3}]}

puts "sampler"
set gains {-2.4e-4 0.99996 4.4e-5 -8e-5}
set rates {0.5 -4.0 15.0}
set text [join [concat [sampler_lines p $gains $rates 1e-4] [sampler_lines n $gains {-0.2 3.0 -10.0} 0.0]] "\n"]
set side [blocks::sampler_side [dict get [blocks::array_lines $text sample {input error injection droop time}] p] $vref]
check "transfer offset recovered" {[near [dict get $side gain_0] -2.4e-4 1e-10]}
check "transfer gain recovered" {[near [dict get $side gain_1] 0.99996 1e-8]}
check "transfer cubic recovered" {[near [dict get $side gain_3] -8e-5 1e-7]}
check "droop recovered with its sign" {[near [dict get $side droop_0] 0.5 1e-6] && [near [dict get $side droop_1] -4.0 1e-5]}
check "tracking residual recovered" {[near [dict get $side residual] 1e-4 1e-9]}
check "droop span is the largest held level" {[near [dict get $side droop_span] 0.425 0.001]}
set side [blocks::sampler_side [dict get [blocks::array_lines $text sample {input error injection droop time}] n] $vref]
check "other side keeps its own droop" {[near [dict get $side droop_0] -0.2 1e-6] && [near [dict get $side droop_1] 3.0 1e-5]}
check "four conversions fail" {[catch {blocks::sampler_side [dict remove [dict get [blocks::array_lines $text sample {input error injection droop time}] p] 4] $vref}]}
check "misnamed field fails" {[catch {blocks::array_lines "sample p 0 input 0.1 eror 0 injection 0 droop 0 time 5e-6" sample {input error injection droop time}}]}
check "word for number fails" {[catch {blocks::array_lines "step p 3 nan" step {}}]}
check "repeated line fails" {[catch {blocks::array_lines "step p 3 0.1\nstep p 3 0.1" step {}}]}

puts "DAC"
set weights [binary_weights]
lset weights 9 [expr {[lindex $weights 9] * 1.002}]
lset weights 4 [expr {[lindex $weights 4] * 0.99}]
set text [join [concat [step_lines p $weights] [step_lines n [binary_weights]]] "\n"]
set steps [blocks::array_lines $text step {}]
set side [blocks::dac_side [dict get $steps p] [span_step p $weights] p $vref]
check "bit 9 weight recovered" {[near [dict get $side weight_9] [lindex $weights 9] 1e-12]}
check "bit 4 weight recovered" {[near [dict get $side weight_4] [lindex $weights 4] 1e-12]}
check "bit 0 weight recovered" {[near [dict get $side weight_0] [expr {2.0 ** -10}] 1e-12]}
set side [blocks::dac_side [dict get $steps n] [span_step n [binary_weights]] n $vref]
check "N side binary" {[near [dict get $side weight_9] 0.5 1e-12] && [near [dict get $side weight_3] [expr {2.0 ** -7}] 1e-12]}
check "P steps read as N fail" {[catch {blocks::dac_side [dict get $steps p] [span_step p $weights] n $vref}]}
check "missing bit fails" {[catch {blocks::dac_side [dict remove [dict get $steps p] 5] [span_step p $weights] p $vref}]}

# An error common to every small step, as a drift would add, grows with each bit's weight as
# the bits are built up from bit 0. The span step carries it once, so the scaled weights lose it.
set drift 2e-6
set drifted {}
foreach line [step_lines n [binary_weights]] {
    lassign $line - side bit value
    lappend drifted [format "step n %d %.12g" $bit [expr {$value + $drift}]]
}
set steps [blocks::array_lines [join $drifted "\n"] step {}]
set side [blocks::dac_side [dict get $steps n] [expr {[span_step n [binary_weights]] + $drift}] n $vref]
check "drift of the small steps scaled out of bit 7" {[near [dict get $side weight_7] [expr {2.0 ** -3}] 1e-5]}
# Bit 8 then carries the drift of its own step and of the span, and bit 9 twice as much again.
check "bit 9 carries four drifts" {[near [dict get $side weight_9] [expr {0.5 + 4 * $drift / $vref}] 1e-9]}
set unscaled [expr {2.0 ** -3 + 128 * $drift / $vref}]
check "without the span bit 7 would be 128 drifts heavy" {![near [dict get $side weight_7] $unscaled 1e-5]}
check "span of the wrong sign fails" {[catch {blocks::dac_side [dict get $steps n] [expr {-[span_step n [binary_weights]]}] n $vref}]}
check "span at twice the sum fails" {[catch {blocks::dac_side [dict get $steps n] [expr {2 * [span_step n [binary_weights]]}] n $vref}]}

puts "array run of sample 10"
# The sample-10 log predates the ramps, so its lag lines are added here.
set array_text "[blocks::read_file [file join $cases array.log]]\nlag p 0 2.399E-08\nlag n 0 2.45705E-08"
set figures [blocks::array_figures $array_text $vref]
check "lag of each side read" {[near [dict get $figures sampler_p_lag] 2.399e-8 1e-13] && [near [dict get $figures sampler_n_lag] 2.45705e-8 1e-13]}
check "array run without a lag fails" {[catch {blocks::array_figures [blocks::read_file [file join $cases array.log]] $vref}]}
check "negative lag fails" {[catch {blocks::array_figures [string map {"lag n 0 2.45705E-08" "lag n 0 -2.45705E-08"} $array_text] $vref}]}
check "weights near binary" {[near [dict get $figures dac_p_weight_9] 0.49 0.005] && [near [dict get $figures dac_n_weight_0] 0.00096 0.00002]}
check "capacitance read" {[near [dict get $figures sampler_p_capacitance] 1.607e-12 0.01e-12]}
check "sampler gain near 1" {[near [dict get $figures sampler_n_gain_1] 1.0 0.001]}
check "array run without capacitance fails" {[catch {blocks::array_figures [regsub -all -line {^capacitance.*$} $array_text ""] $vref}]}
check "array run without the N side fails" {[catch {blocks::array_figures [regsub -all -line {^(sample|step) n .*$} $array_text ""] $vref}]}
check "array run without the span step fails" {[catch {blocks::array_figures [regsub -all -line {^span .*$} $array_text ""] $vref}]}

puts "comparator noise"
set text [blocks::read_file [file join $cases balance.log]]
set noise [blocks::comparator_noise $text [file join $cases noise_spectrum.txt] 8.19207e-08 27]
check "noise of sample 10 near 226 uV" {[near $noise 226e-6 5e-6]}
check "a four times longer window about halves the noise" {[near [blocks::comparator_noise $text [file join $cases noise_spectrum.txt] [expr {4 * 8.19207e-08}] 27] [expr {$noise / 2}] [expr {0.2 * $noise / 2}]]}
check "silent resistor fails" {[catch {blocks::comparator_noise [string map {3.31872E-08 1.0E-09} $text] [file join $cases noise_spectrum.txt] 8.19207e-08 27}]}
check "missing resistor check fails" {[catch {blocks::comparator_noise "" [file join $cases noise_spectrum.txt] 8.19207e-08 27}]}

puts "DNL"
set parameters [ideal_parameters]
check "binary DAC has no DNL" {[near [blocks::dac_dnl $parameters] 0.0 1e-9]}
set heavy [dict replace $parameters dac_p_weight_4 [expr {2.0 ** -6 + 2.0 ** -10}]]
check "bit 4 one LSB heavy on one side gives 0.5 LSB DNL" {[near [blocks::dac_dnl $heavy] 0.5 0.002]}
set light [dict replace $parameters dac_n_weight_4 [expr {2.0 ** -6 - 2.0 ** -10}]]
check "bit 4 one LSB light on one side gives 0.5 LSB DNL" {[near [blocks::dac_dnl $light] 0.5 0.002]}
# Bit 1 two LSB of one side heavy is 1.0 LSB at code 2, and with bit 9 one LSB heavy it is
# -0.5 LSB at code 512. The second case has 0.5 LSB early and 1.0 LSB at code 512.
set early [dict replace $parameters dac_p_weight_1 [expr {2.0 ** -9 + 2 * 2.0 ** -10}] dac_p_weight_9 [expr {0.5 + 2.0 ** -10}]]
set late [dict replace $parameters dac_p_weight_1 [expr {2.0 ** -9 + 2.0 ** -10}] dac_p_weight_9 [expr {0.5 + 3 * 2.0 ** -10}]]
check "larger DNL first wins" {[near [blocks::dac_dnl $early] 1.0 0.01]}
check "larger DNL last wins" {[near [blocks::dac_dnl $late] 1.0 0.01]}

puts "terms"
set terms [blocks::terms $parameters $vref [expr {$vref * 10 ** (-0.5 / 20)}] 4096 409 5.9e-6]
check "ideal terms are quantization alone" {[near [dict get $terms quantization] [expr {1.0 / 12}] 1e-12] && [dict get $terms noise] == 0 && [near [dict get $terms mismatch] 0 1e-12] && [near [dict get $terms distortion] 0 1e-12]}
set noisy [dict replace $parameters comparator_noise [expr {2 * $vref / 1024}]]
check "comparator noise of one LSB is 1 LSB2" {[near [dict get [blocks::terms $noisy $vref 0.85 4096 409 5.9e-6] noise] 1.0 1e-9]}
set bent [dict replace $parameters sampler_p_gain_3 0.1 sampler_n_gain_3 0.1]
check "a cubic on both samplers is distortion" {[dict get [blocks::terms $bent $vref 0.85 4096 409 5.9e-6] distortion] > 1.0}
check "a square on both samplers cancels" {[near [dict get [blocks::terms [dict replace $parameters sampler_p_gain_2 0.1 sampler_n_gain_2 0.1] $vref 0.85 4096 409 5.9e-6] distortion] 0 1e-9]}
check "missing parameter fails" {[catch {blocks::terms [dict remove $parameters dac_n_weight_3] $vref 0.85 4096 409 5.9e-6}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
