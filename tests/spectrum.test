package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model spectrum.tcl]

set cases [file join $here cases records]
set scratch [file join $root build tests spectrum]
file mkdir $scratch

# Coherent sine about mid-code: amplitude in codes, then {order dBc} pairs for its harmonics
proc tone {points cycles amplitude harmonics} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        set phase [expr {2.0 * $pi * $cycles * $n / $points + 0.3}]
        set value [expr {511.5 + $amplitude * sin($phase)}]
        foreach {order dbc} $harmonics {
            set value [expr {$value + $amplitude * 10.0 ** ($dbc / 20.0) * sin($order * $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc write_samples {name samples} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $samples \n]
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# FFT
test spectrum-1 {the FFT matches a direct DFT of an uneven sequence} -body {
    set values {0.3 -1.2 2.5 0.0 0.7 -0.4 1.1 3.0}
    lassign [spectrum::fft $values [lrepeat 8 0.0]] real imag
    set worst 0.0
    for {set k 0} {$k < 8} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $values {
            set re [expr {$re + $value * cos(-2.0 * acos(-1) * $k * $n / 8)}]
            set im [expr {$im + $value * sin(-2.0 * acos(-1) * $k * $n / 8)}]
            incr n
        }
        set worst [expr {max($worst, abs($re - [lindex $real $k]), abs($im - [lindex $imag $k]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test spectrum-2 {a sine of amplitude A puts A^2/2 in its own bin} -body {
    set powers [spectrum::power [tone 256 17 100.0 {}]]
    list [format %.6f [lindex $powers 17]] [expr {[lindex $powers 16] < 1e-12}] [format %.4f [lindex $powers 0]]
} -result {5000.000000 1 261632.2500}

test spectrum-3 {an FFT length that is not a power of two fails} -body {
    spectrum::fft {1 2 3 4 5 6} {0 0 0 0 0 0}
} -returnCodes error -match glob -result {*not a power of two*}

# KNOWN ANSWERS
test spectrum-4 {a sine 2.14 dB below full scale with its third harmonic at -60 dBc} -body {
    set figures [spectrum::figures [tone 4096 1031 400.0 {3 -60}] 1031 512]
    list [dict get $figures signal_bin] [near [dict get $figures signal_dbfs] -2.144 0.01] \
        [near [dict get $figures sfdr_db] 60.0 0.1] [near [dict get $figures sndr_db] 60.0 0.1] \
        [near [dict get $figures enob] 9.674 0.02] [dict get $figures spur_bin] [dict get $figures spur_harmonic]
} -result {1031 1 1 1 1 1003 3}

test spectrum-5 {half the amplitude reads 6.02 dB lower against full scale} -body {
    set figures [spectrum::figures [tone 4096 1031 200.0 {3 -60}] 1031 512]
    list [near [dict get $figures signal_dbfs] -8.165 0.01] [near [dict get $figures sfdr_db] 60.0 0.1]
} -result {1 1}

test spectrum-6 {SFDR takes the larger harmonic and SNDR sums both, second harmonic larger} -body {
    set figures [spectrum::figures [tone 4096 1031 400.0 {2 -50 3 -56}] 1031 512]
    list [near [dict get $figures sfdr_db] 50.0 0.1] [near [dict get $figures sndr_db] 49.03 0.1] \
        [dict get $figures spur_bin] [dict get $figures spur_harmonic]
} -result {1 1 2034 2}

test spectrum-7 {SFDR takes the larger harmonic and SNDR sums both, third harmonic larger} -body {
    set figures [spectrum::figures [tone 4096 1031 400.0 {2 -56 3 -50}] 1031 512]
    list [near [dict get $figures sfdr_db] 50.0 0.1] [near [dict get $figures sndr_db] 49.03 0.1] \
        [dict get $figures spur_bin] [dict get $figures spur_harmonic]
} -result {1 1 1003 3}

test spectrum-8 {a 10-bit quantized sine at 480 LSB shows the quantization noise of 61.4 dB} -body {
    set samples [lmap value [tone 4096 1031 480.0 {}] {expr {int(floor($value))}}]
    set figures [spectrum::figures $samples 1031 512]
    list [near [dict get $figures sndr_db] 61.41 0.3] [near [dict get $figures enob] 9.91 0.05]
} -result {1 1}

test spectrum-9 {a signal in another bin than the one asked for fails} -body {
    spectrum::figures [tone 4096 1033 400.0 {}] 1031 512
} -returnCodes error -match glob -result {*largest bin is 1033, not the signal's 1031}

# SPREAD
test spectrum-10 {min, median and max of an even count, in two orders} -body {
    list [spectrum::summary {3.0 1.0 5.0 2.0}] [spectrum::summary {5.0 2.0 1.0 3.0}]
} -result {{1.0 2.5 5.0} {1.0 2.5 5.0}}

test spectrum-11 {min, median and max of an odd count} -body {
    spectrum::summary {60.2 58.1 61.0}
} -result {58.1 60.2 61.0}

test spectrum-12 {the command prints a row per record and the spread} -body {
    set first [write_samples first.txt [tone 1024 127 400.0 {3 -60}]]
    set second [write_samples second.txt [tone 1024 127 400.0 {3 -50}]]
    set output [exec tclsh [file join $root model spectrum.tcl] -cycles 127 $first $second]
    list [regexp -line {^first\s+60\.00\s+60\.00\s+9\.67} $output] \
        [regexp -line {^sfdr_db\s+50\.00\s+55\.00\s+60\.00$} $output]
} -result {1 1}

# BAD INPUT
test spectrum-13 {a missing sample file fails} -body {
    spectrum::read_samples [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*missing*}

test spectrum-14 {a garbled sample line fails} -body {
    spectrum::read_samples [file join $cases garbled_samples.txt]
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test spectrum-15 {a record that is not a power of two long fails} -body {
    spectrum::read_samples [write_samples odd.txt {1 2 3 4 5}]
} -returnCodes error -match glob -result {*5 samples, not a power of two*}

test spectrum-16 {an empty record fails} -body {
    spectrum::read_samples [write_samples empty.txt {}]
} -returnCodes error -match glob -result {*0 samples*}

test spectrum-17 {the command fails on a garbled file} -body {
    exec tclsh [file join $root model spectrum.tcl] [file join $cases garbled_samples.txt]
} -returnCodes error -match glob -result {spectrum: *not a number}

cleanupTests
