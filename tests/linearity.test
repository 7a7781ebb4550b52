package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model linearity.tcl]

set cases [file join $here cases records]
set scratch [file join $root build tests linearity]
file mkdir $scratch

# Ramp histogram of an ideal 10-bit converter: 64 hits a code, 100 in each overranged end code
proc ramp_counts {} {
    set counts [lrepeat 1024 64]
    lset counts 0 100
    lset counts 1023 100
    return $counts
}

# Sine histogram of an ideal 10-bit converter, amplitude 520 LSB about mid-scale, as hit fractions
# scaled to 1e9 hits so that rounding stays far below the tolerances
proc sine_counts {} {
    set counts {}
    set lower -1.0
    for {set code 0} {$code < 1024} {incr code} {
        set upper [expr {$code == 1023 ? 1.0 : ($code + 1 - 512) / 520.0}]
        lappend counts [expr {round(1e9 * (asin($upper) - asin($lower)) / acos(-1))}]
        set lower $upper
    }
    return $counts
}

proc write_codes {name counts} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    set code 0
    foreach count $counts {
        for {set k 0} {$k < $count} {incr k} {
            puts $channel $code
        }
        incr code
    }
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# RAMP
test linearity-1 {an even ramp histogram has no DNL and no INL} -body {
    set result [linearity::measure [ramp_counts] ramp]
    list [llength [dict get $result dnl]] [llength [dict get $result inl]] \
        [near [tcl::mathfunc::max {*}[dict get $result dnl]] 0.0 1e-12] \
        [near [tcl::mathfunc::min {*}[dict get $result inl]] 0.0 1e-9] [dict get $result missing]
} -result {1022 1023 1 1 {}}

test linearity-2 {one code doubled reads DNL 2*1022/1023 - 1 there and INL +0.51 above it} -body {
    set counts [ramp_counts]
    lset counts 500 128
    set result [linearity::measure $counts ramp]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [format %.4f [lindex $dnl 499]] [format %.5f [lindex $dnl 0]] \
        [format %.4f [lindex $inl 500]] [format %.4f [lindex $inl 1022]]
} -result {0.9980 -0.00098 0.5103 0.0000}

test linearity-3 {one code halved reads negative DNL and negative INL above it} -body {
    set counts [ramp_counts]
    lset counts 500 32
    set result [linearity::measure $counts ramp]
    list [format %.4f [lindex [dict get $result dnl] 499]] [format %.4f [lindex [dict get $result inl] 500]]
} -result {-0.4998 -0.2555}

test linearity-4 {an empty inner code is a missing code with DNL -1} -body {
    set counts [ramp_counts]
    lset counts 700 0
    set result [linearity::measure $counts ramp]
    list [dict get $result missing] [format %.3f [lindex [dict get $result dnl] 699]]
} -result {700 -1.000}

# SINE
test linearity-5 {an ideal sine histogram has no DNL once its arcsine density is taken out} -body {
    set result [linearity::measure [sine_counts] sine]
    list [near [tcl::mathfunc::max {*}[dict get $result dnl]] 0.0 1e-3] \
        [near [tcl::mathfunc::min {*}[dict get $result dnl]] 0.0 1e-3] \
        [near [tcl::mathfunc::max {*}[lmap value [dict get $result inl] {expr {abs($value)}}]] 0.0 1e-3]
} -result {1 1 1}

test linearity-6 {the same sine histogram read as a ramp shows the arcsine density} -body {
    set result [linearity::measure [sine_counts] ramp]
    list [expr {[tcl::mathfunc::min {*}[dict get $result dnl]] < -0.25}] [expr {[tcl::mathfunc::max {*}[dict get $result dnl]] > 2.0}]
} -result {1 1}

test linearity-7 {a code doubled in a sine histogram reads DNL near +1} -body {
    set counts [sine_counts]
    lset counts 300 [expr {2 * [lindex $counts 300]}]
    format %.2f [lindex [dict get [linearity::measure $counts sine] dnl] 299]
} -result 1.00

# WORST
test linearity-8 {the worst is the largest magnitude, negative first} -body {
    linearity::worst {0.1 -0.8 0.6 0.2}
} -result {1 -0.8}

test linearity-9 {the worst is the largest magnitude, positive first} -body {
    linearity::worst {0.1 0.8 -0.6 0.2}
} -result {1 0.8}

test linearity-10 {the worst is found in either order} -body {
    list [linearity::worst {-0.6 0.1 0.8}] [linearity::worst {0.8 0.1 -0.6}]
} -result {{2 0.8} {0 0.8}}

# FIGURES FROM A CODE FILE
test linearity-11 {figures of a code file name the doubled code} -body {
    set counts [ramp_counts]
    lset counts 321 128
    set path [write_codes doubled.txt $counts]
    set figures [linearity::figures [linearity::read_codes $path 10] ramp 10]
    list [dict get $figures conversions] [format %.4f [dict get $figures dnl_worst]] \
        [dict get $figures dnl_worst_code] [dict get $figures inl_worst_code] [dict get $figures missing_codes]
} -result {65672 0.9980 321 322 0}

test linearity-12 {the command prints its figures and writes the plot table} -body {
    set path [write_codes even.txt [ramp_counts]]
    set table [file join $scratch even.dat]
    set output [exec tclsh [file join $root model linearity.tcl] -input ramp -table $table $path]
    set channel [open $table]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [regexp -line {^dnl_worst = -?0\.0000$} $output] [llength $lines] [lindex $lines 1] [lindex $lines 2]
} -result {1 1025 {0 100 nan nan} {1 64 0.00000 0.00000}}

# BAD INPUT
test linearity-13 {a missing code file fails} -body {
    linearity::read_codes [file join $scratch absent.txt] 10
} -returnCodes error -match glob -result {*missing*}

test linearity-14 {a garbled code line fails} -body {
    linearity::read_codes [file join $cases garbled_codes.txt] 10
} -returnCodes error -match glob -result {*line 3: '51x' is not a code}

test linearity-15 {a code beyond 10 bits fails} -body {
    linearity::read_codes [file join $cases code_out_of_range.txt] 10
} -returnCodes error -match glob -result {*code 1024 is outside 0 to 1023}

test linearity-16 {an empty code file fails} -body {
    set path [file join $scratch empty.txt]
    close [open $path w]
    linearity::read_codes $path 10
} -returnCodes error -match glob -result {*holds no codes}

test linearity-17 {a ramp that does not overrange the top code fails} -body {
    set counts [ramp_counts]
    lset counts 1023 0
    linearity::measure $counts ramp
} -returnCodes error -match glob -result {*does not reach both end codes*}

test linearity-18 {an unknown input kind fails} -body {
    linearity::measure [ramp_counts] triangle
} -returnCodes error -match glob -result {*ramp or sine*}

test linearity-19 {the command fails on a garbled file} -body {
    exec tclsh [file join $root model linearity.tcl] [file join $cases garbled_codes.txt]
} -returnCodes error -match glob -result {linearity: *not a code}

cleanupTests
