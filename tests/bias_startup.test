package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post bias_startup.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases bias_startup]

# SYNTHETIC SIGNALS
# Exponential approach to final from initial, starting at start, 1 ns steps to stop
proc approach {initial final tau start stop} {
    set time {}
    set values {}
    for {set k 0} {$k * 1e-9 <= $stop} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        if {$t < $start} {
            lappend values $initial
        } else {
            lappend values [expr {$final + ($initial - $final) * exp(-($t - $start) / $tau)}]
        }
    }
    return [list $time $values]
}

test bias_startup-1 {rising current settles to 5% in ln(20) time constants} -body {
    lassign [approach 0.0 10e-6 0.5e-6 1e-6 8e-6] time values
    set settle [bias_startup::settle_time $time $values 1e-6 0.05 1e-6 1e-6]
    expr {abs($settle - 0.5e-6 * log(20.0)) < 2e-9}
} -result 1

test bias_startup-2 {a current falling from three times its final value needs ln(40) time constants} -body {
    lassign [approach 30e-6 10e-6 0.5e-6 1e-6 8e-6] time values
    set settle [bias_startup::settle_time $time $values 1e-6 0.05 1e-6 1e-6]
    expr {abs($settle - 0.5e-6 * log(40.0)) < 2e-9}
} -result 1

test bias_startup-3 {the slower of two currents sets the longer time, in either order} -body {
    lassign [approach 0.0 10e-6 0.2e-6 1e-6 8e-6] time fast
    lassign [approach 0.0 10e-6 0.6e-6 1e-6 8e-6] time slow
    set a [bias_startup::settle_time $time $fast 1e-6 0.05 1e-6 1e-6]
    set b [bias_startup::settle_time $time $slow 1e-6 0.05 1e-6 1e-6]
    list [expr {$b > 2.9 * $a}] [expr {abs($b - 0.6e-6 * log(20.0)) < 2e-9}]
} -result {1 1}

test bias_startup-4 {a current already settled before the ramp ends gives zero} -body {
    lassign [approach 0.0 10e-6 0.1e-6 0.0 4e-6] time values
    bias_startup::settle_time $time $values 2e-6 0.05 1e-6 1e-6
} -result 0.0

test bias_startup-5 {a core that never started gets the whole run after the ramp} -body {
    lassign [approach 0.0 1e-9 0.1e-6 1e-6 4e-6] time values
    format %.3g [bias_startup::settle_time $time $values 1e-6 0.05 1e-6 1e-6]
} -result 3e-06 -errorOutput "*never started*" -match glob

test bias_startup-6 {a current still moving at the end gets the whole run after the ramp} -body {
    lassign [approach 0.0 10e-6 5e-6 1.5e-6 4e-6] time values
    format %.3g [bias_startup::settle_time $time $values 1.5e-6 0.05 1e-6 1e-6]
} -result 2.5e-06 -errorOutput "*outside the band*" -match glob

test bias_startup-7 {period means remove a ripple at the clock rate} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        lappend values [expr {5e-6 + 2e-6 * sin(2.0 * acos(-1) * $t / 100e-9)}]
    }
    lassign [bias_startup::period_average $time $values 100e-9] ends means
    list [llength $ends] [lmap m $means {format %.4g $m}]
} -result {4 {5e-06 5e-06 5e-06 5e-06}}

test bias_startup-8 {period means of a step} -body {
    lassign [bias_startup::period_average {0 50e-9 50.001e-9 200e-9} {0 0 1 1} 100e-9] ends means
    lmap m $means {format %.3f $m}
} -result {0.500 1.000}

test bias_startup-9 {value at the end of the last gated interval} -body {
    bias_startup::last_gated {1 2 3 4 5} {0 1 1 0 0}
} -result 3

test bias_startup-10 {a gate that is never high fails} -body {
    bias_startup::last_gated {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*never high*}

# WHOLE POST ON CASE FILES
# The case currents rise with a 0.3 us time constant, and the first period whose mean is within 5% ends 1 us after the ramp.
test bias_startup-11 {figures from a synthetic run} -body {
    bias_startup::main [file join $cases good]
} -output "bias_us = 1\ncm_us = 0\nstartup_us = 1\nout_cm_v = 0.753\nout_cm_error_mv = 3\n"

test bias_startup-12 {an output CM 15 mV high is reported as 15 mV} -body {
    bias_startup::main [file join $cases cm_off]
} -output "*out_cm_v = 0.765\nout_cm_error_mv = 15\n" -match glob

# The good case with its output CM replaced: 0.3 V low at the ramp's end, closing by a quarter a period
proc slow_cm_case {name} {
    set folder [makeDirectory $name]
    file copy -force [file join $::cases good ramp.txt] $folder
    set input [open [file join $::cases good currents.txt]]
    set output [open [file join $folder currents.txt] w]
    set header [gets $input]
    puts $output $header
    set column [lsearch -exact [regexp -all -inline {\S+} $header] out_cm]
    while {[gets $input line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        set periods [expr {max(0.0, floor(([lindex $fields 0] - 1e-6) / 100e-9))}]
        lset fields $column [format %.6e [expr {0.75 - 0.3 * 0.75 ** $periods}]]
        puts $output [join $fields " "]
    }
    close $input
    close $output
    return $folder
}

test bias_startup-14 {gated ends are the last high sample of each interval} -body {
    bias_startup::gated_ends {0 1 2 3 4 5 6} {10 11 12 13 14 15 16} {0 1 1 0 1 1 0}
} -result {{2 5} {12 15}}

test bias_startup-15 {gated ends of unequal vectors fail} -body {
    bias_startup::gated_ends {0 1 2} {10 11} {0 1 1}
} -returnCodes error -match glob -result {*unequal*}

test bias_startup-16 {band entry after the last sample outside, from below} -body {
    format %.3g [bias_startup::band_entry {1.05e-6 1.15e-6 1.25e-6 1.35e-6 1.45e-6} \
                     {0.5 0.7 0.739 0.748 0.7496} 1e-6 0.75 0.01]
} -result 3.5e-07

test bias_startup-17 {an overshoot that leaves the band again counts until its last exit} -body {
    format %.3g [bias_startup::band_entry {1.05e-6 1.15e-6 1.25e-6 1.35e-6 1.45e-6} \
                     {1.0 0.73 0.755 0.762 0.751} 1e-6 0.75 0.01]
} -result 4.5e-07

test bias_startup-18 {samples before the ramp's end do not count} -body {
    bias_startup::band_entry {0.5e-6 1.05e-6 1.15e-6} {0.0 0.751 0.749} 1e-6 0.75 0.01
} -result 0.0

test bias_startup-19 {a common mode never inside the band gets the whole run after the ramp} -body {
    format %.3g [bias_startup::band_entry {1.05e-6 2e-6 3e-6} {0.70 0.72 0.73} 1e-6 0.75 0.01]
} -result 2e-06 -errorOutput "*still*" -match glob

test bias_startup-20 {a common mode slower than the currents sets the start-up time} -setup {
    set folder [slow_cm_case cm_slow]
} -body {
    bias_startup::main $folder
} -cleanup {
    removeDirectory cm_slow
} -output "bias_us = 1\ncm_us = 1.28\nstartup_us = 1.28\n*" -match glob

test bias_startup-13 {a missing run fails} -body {
    bias_startup::main [file join $cases no_such_run]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
