# Spectrum of a coherent sine

namespace eval spectrum {}

# Read "code N" lines, one a conversion. Any other line fails.
proc spectrum::read_codes {path} {
    set channel [open $path]
    set codes {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^code (\d+)$} [string trim $line] -> code] || $code > 1023} {
            close $channel
            error "$path: unreadable line '$line'"
        }
        lappend codes [scan $code %d]
    }
    close $channel
    return $codes
}

# Radix-2 FFT of real values, as a list of {re im}
proc spectrum::fft {values} {
    set size [llength $values]
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }
    if {$size < 4 || (1 << $bits) != $size} {
        error "an FFT needs a power of two of at least 4 values, not $size"
    }

    # Place the values in bit-reversed order
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    for {set index 0} {$index < $size} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [expr {double([lindex $values $index])}]
    }

    # Combine the butterflies stage by stage
    set pi [expr {acos(-1)}]
    for {set span 1} {$span < $size} {set span [expr {2 * $span}]} {
        for {set offset 0} {$offset < $span} {incr offset} {
            set angle [expr {-$pi * $offset / $span}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set first $offset} {$first < $size} {incr first [expr {2 * $span}]} {
                set second [expr {$first + $span}]
                set ar [lindex $re $first]
                set ai [lindex $im $first]
                set br [lindex $re $second]
                set bi [lindex $im $second]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $first [expr {$ar + $tr}]
                lset im $first [expr {$ai + $ti}]
                lset re $second [expr {$ar - $tr}]
                lset im $second [expr {$ai - $ti}]
            }
        }
    }
    set result {}
    foreach r $re i $im {
        lappend result [list $r $i]
    }
    return $result
}

# Mean-square power in each bin from 0 to N/2, so that the bins add up to the variance
proc spectrum::powers {values} {
    set size [llength $values]
    set result {}
    set index 0
    foreach bin [lrange [fft $values] 0 [expr {$size / 2}]] {
        lassign $bin re im
        set scale [expr {$index == 0 || $index == $size / 2 ? 1.0 : 2.0}]
        lappend result [expr {$scale * ($re * $re + $im * $im) / double($size) / $size}]
        incr index
    }
    return $result
}

# Bin of the h-th harmonic, folded into 0 to N/2
proc spectrum::harmonic_bin {cycles harmonic size} {
    set bin [expr {($harmonic * $cycles) % $size}]
    return [expr {$bin > $size / 2 ? $size - $bin : $bin}]
}

# SNDR, SFDR and ENOB of a coherent sine of the given number of cycles, with the power of
# its harmonics 2 to 9 and of everything else beside the signal and DC
proc spectrum::figures {values cycles} {
    set size [llength $values]
    set a $cycles
    set b $size
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$cycles <= 0 || 2 * $cycles >= $size || $a != 1} {
        error "$cycles cycles in $size samples is not a coherent sine"
    }
    set bins [powers $values]
    set signal [lindex $bins $cycles]
    if {$signal <= 0} {
        error "the signal bin is empty"
    }
    set total 0.0
    set spur 0.0
    for {set index 1} {$index < [llength $bins]} {incr index} {
        if {$index == $cycles} continue
        set power [lindex $bins $index]
        set total [expr {$total + $power}]
        set spur [expr {max($spur, $power)}]
    }
    set harmonics 0.0
    set seen {}
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set bin [harmonic_bin $cycles $harmonic $size]
        if {$bin == 0 || $bin == $cycles || $bin in $seen} continue
        lappend seen $bin
        set harmonics [expr {$harmonics + [lindex $bins $bin]}]
    }
    if {$total <= 0} {
        error "the spectrum has no error power beside the signal"
    }
    set sndr [expr {10 * log10($signal / $total)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}] signal $signal harmonics $harmonics \
        rest [expr {$total - $harmonics}]]
}
