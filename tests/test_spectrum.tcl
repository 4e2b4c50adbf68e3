# Spectrum figures of the model's sine

source [file join [file dirname [info script]] .. benches converter spectrum.tcl]

source [file join [file dirname [info script]] check.tcl]

proc near {a b tolerance} {expr {abs($a - $b) < $tolerance}}

# Sine of 409 cycles in 4096 samples, with harmonics given as {order relative_amplitude}
proc sine {amplitude {harmonics {}} {quantize 0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < 4096} {incr index} {
        set phase [expr {2 * $pi * 409 * $index / 4096.0 + 0.3}]
        set value [expr {$amplitude * sin($phase)}]
        foreach {order relative} $harmonics {
            set value [expr {$value + $amplitude * $relative * sin($order * $phase)}]
        }
        lappend values [expr {$quantize ? floor(512 + $value) : $value}]
    }
    return $values
}

puts "known signals"
set amplitude [expr {512 * 10 ** (-0.5 / 20)}]
set figures [spectrum::figures [sine $amplitude {} 1] 409]
check "quantized -0.5 dBFS sine has 61.46 dB SNDR" {[near [dict get $figures sndr_db] 61.46 0.25]}
check "quantized sine has an ENOB near 9.92" {[near [dict get $figures enob] 9.92 0.05]}
check "quantized sine leaves 1/12 LSB2 of error" {[near [dict get $figures rest] [expr {1.0 / 12}] 0.005]}
check "signal power is the amplitude squared over 2" {[near [dict get $figures signal] [expr {$amplitude ** 2 / 2}] 1.0]}
set figures [spectrum::figures [sine 500 {3 1e-3}] 409]
check "third harmonic at -60 dBc gives 60 dB SNDR" {[near [dict get $figures sndr_db] 60.0 0.001]}
check "third harmonic at -60 dBc gives 60 dB SFDR" {[near [dict get $figures sfdr_db] 60.0 0.001]}
check "harmonic power is counted as harmonics" {[near [dict get $figures harmonics] [expr {(0.5) ** 2 / 2}] 1e-6]}
check "ENOB follows SNDR" {[near [dict get $figures enob] [expr {(60.0 - 1.76) / 6.02}] 1e-4]}
set figures [spectrum::figures [sine 500 {6 1e-3}] 409]
check "sixth harmonic folds into its own bin" {[near [dict get $figures harmonics] [expr {(0.5) ** 2 / 2}] 1e-6]}
check "bin of the sixth harmonic of 409 is 1642" {[spectrum::harmonic_bin 409 6 4096] == 1642}

puts "largest spur"
set first [spectrum::figures [sine 500 {2 3.1623e-3 3 1e-3}] 409]
set second [spectrum::figures [sine 500 {2 1e-3 3 3.1623e-3}] 409]
check "larger spur first gives 50 dB SFDR" {[near [dict get $first sfdr_db] 50.0 0.001]}
check "larger spur last gives 50 dB SFDR" {[near [dict get $second sfdr_db] 50.0 0.001]}
check "both spurs count in SNDR" {[near [dict get $first sndr_db] 49.586 0.002] && [near [dict get $second sndr_db] 49.586 0.002]}

puts "bad input"
set folder [file join [file dirname [file normalize [info script]]] cases spectrum]
check "garbled code line fails" {[catch {spectrum::read_codes [file join $folder garbled.txt]}]}
check "code above 1023 fails" {[catch {spectrum::read_codes [file join $folder too_large.txt]}]}
check "missing file fails" {[catch {spectrum::read_codes [file join $folder no_such_file.txt]}]}
check "good codes are read" {[spectrum::read_codes [file join $folder good.txt]] eq {0 511 1023}}
check "4095 samples fail" {[catch {spectrum::figures [lrange [sine 500] 0 end-1] 409}]}
check "410 cycles in 4096 are not coherent" {[catch {spectrum::figures [sine 500] 410}]}
check "cycles past half the samples fail" {[catch {spectrum::figures [sine 500] 2049}]}
check "a constant has no signal" {[catch {spectrum::figures [lrepeat 4096 512] 409}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
