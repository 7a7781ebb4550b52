package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post stage.tcl]

# SYNTHETIC WAVEFORMS

# Exponential step from start to final with time constant tau, sampled every step seconds
proc exponential {start final tau step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr {$final + ($start - $final) * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test settle-1 {first-order step settles at tau times ln(step/band)} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    set measured [stage::settle_time $times $values 0 100e-9 195e-6]
    near $measured [expr {3e-9 * log(1.0 / 195e-6)}] 0.05e-9
} -result 1

test settle-2 {a faster step settles in proportion to its time constant} -body {
    lassign [exponential 0.5 -0.5 1.5e-9 10e-12 100e-9] times values
    set measured [stage::settle_time $times $values 0 100e-9 195e-6]
    near $measured [expr {1.5e-9 * log(1.0 / 195e-6)}] 0.05e-9
} -result 1

test settle-3 {time counts from the start of the window, not from zero} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    set shifted {}
    foreach t $times {
        lappend shifted [expr {$t + 40e-9}]
    }
    set measured [stage::settle_time $shifted $values 40e-9 139e-9 195e-6]
    near $measured [expr {3e-9 * log(1.0 / 195e-6)}] 0.05e-9
} -result 1

# Straight segments between knots, sampled every 10 ps, so each band crossing falls on a knot
proc knots {points step stop} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [stage::value_at [dict keys $points] [dict values $points] $t]
    }
    return [list $times $values]
}

# The tt waveform's shape: in the band at 15.5 ns, 0.7 mV past the final value at 18 ns, back at 21.2 ns
proc underdamped {sign} {
    set band 195e-6
    set final [expr {$sign * 0.5}]
    knots [dict create 0 [expr {-$final}] 15.5e-9 [expr {$final - $sign * $band}] \
               18e-9 [expr {$final + $sign * 0.7e-3}] 21.2e-9 [expr {$final + $sign * $band}] \
               30e-9 $final 60e-9 $final] 10e-12 60e-9
}

test settle-5 {an overshoot counts until its last exit from the band, not the first entry} -body {
    lassign [underdamped 1] times values
    format %.2f [expr {1e9 * [stage::settle_time $times $values 0 60e-9 195e-6]}]
} -result 21.20

test settle-6 {a falling step with an undershoot gives the same last exit} -body {
    lassign [underdamped -1] times values
    format %.2f [expr {1e9 * [stage::settle_time $times $values 0 60e-9 195e-6]}]
} -result 21.20

test settle-7 {an overshoot that stays inside the band settles at the first entry} -body {
    lassign [knots [dict create 0 -0.5 15.5e-9 0.499805 18e-9 0.5001 30e-9 0.5 60e-9 0.5] 10e-12 60e-9] times values
    format %.2f [expr {1e9 * [stage::settle_time $times $values 0 60e-9 195e-6]}]
} -result 15.50

test settle-4 {an empty window fails} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    stage::settle_time $times $values 50e-9 50e-9 195e-6
} -returnCodes error -match glob -result {*empty*}

test excursion-1 {a step from -0.5 V to +0.5 V is a 1 V excursion} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    near [stage::excursion $times $values 0 100e-9] 1.0 1e-6
} -result 1

test overshoot-1 {a 1 V rising step that peaks 50 mV past its final value reads 5%} -body {
    lassign [knots [dict create 0 -0.5 10e-9 0.55 20e-9 0.5 60e-9 0.5] 10e-12 60e-9] times values
    format %.3f [stage::overshoot_pct $times $values 0 60e-9]
} -result 5.000

test overshoot-2 {a falling step that dips 50 mV below its final value reads 5% too} -body {
    lassign [knots [dict create 0 0.5 10e-9 -0.55 20e-9 -0.5 60e-9 -0.5] 10e-12 60e-9] times values
    format %.3f [stage::overshoot_pct $times $values 0 60e-9]
} -result 5.000

test overshoot-3 {a kick away from the final value at the start is no overshoot} -body {
    lassign [knots [dict create 0 -0.5 1e-9 -0.6 20e-9 0.5 60e-9 0.5] 10e-12 60e-9] times values
    lassign [knots [dict create 0 0.5 1e-9 0.6 20e-9 -0.5 60e-9 -0.5] 10e-12 60e-9] falling_times falling
    list [stage::overshoot_pct $times $values 0 60e-9] [stage::overshoot_pct $falling_times $falling 0 60e-9]
} -result {0.0 0.0}

test overshoot-4 {an overshoot counts against the whole excursion, kick included} -body {
    lassign [knots [dict create 0 -0.5 1e-9 -0.6 10e-9 0.511 20e-9 0.5 60e-9 0.5] 10e-12 60e-9] times values
    format %.3f [stage::overshoot_pct $times $values 0 60e-9]
} -result 1.000

test overshoot-5 {a first-order step reads no overshoot} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    stage::overshoot_pct $times $values 0 100e-9
} -result 0.0

test overshoot-6 {an empty window or one without a step fails} -body {
    lassign [exponential -0.5 0.5 3e-9 10e-12 100e-9] times values
    list [catch {stage::overshoot_pct $times $values 50e-9 50e-9} message] [string match *empty* $message] \
        [catch {stage::overshoot_pct $times [lrepeat [llength $times] 0.2] 0 100e-9} message] \
        [string match *no\ step* $message]
} -result {1 1 1 1}

test crossings-1 {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 0}
    list [stage::crossings $times $values 0.9 rise] [stage::crossings $times $values 0.9 fall]
} -result {1.5 3.5}

test value-1 {interpolation between samples} -body {
    stage::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-2 {a time outside the waveform fails} -body {
    stage::value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside*}

test decision-1 {thermometer codes map to +1, 0 and -1} -body {
    list [stage::decision 1 1] [stage::decision 0 1] [stage::decision 0 0]
} -result {1 0 -1}

test decision-2 {a broken thermometer code fails} -body {
    stage::decision 1 0
} -returnCodes error -match glob -result {*broken*}

test residue-1 {residue is 2*vin - D*vref} -body {
    list [stage::ideal_residue 0.5 0.5 1] [stage::ideal_residue -0.5 0.5 -1] [stage::ideal_residue 0.1 0.5 0]
} -result {0.5 -0.5 0.2}

test gain-1 {a stage gain 0.1% low reads 0.1%} -body {
    near [stage::gain_error_pct {{0.4995 -0.4995 0.5 -0.5}}] 0.1 1e-9
} -result 1

test gain-2 {the worse pair counts, in either order} -body {
    set small {0.4999 -0.4999 0.5 -0.5}
    set large {0.201 -0.201 0.2 -0.2}
    list [near [stage::gain_error_pct [list $small $large]] 0.5 1e-9] \
        [near [stage::gain_error_pct [list $large $small]] 0.5 1e-9]
} -result {1 1}

test gain-3 {a gain too high and a gain too low count alike} -body {
    list [near [stage::gain_error_pct {{0.501 -0.501 0.5 -0.5}}] 0.2 1e-9] \
        [near [stage::gain_error_pct {{0.499 -0.499 0.5 -0.5}}] 0.2 1e-9]
} -result {1 1}

test gain-4 {a pair with no span fails} -body {
    stage::gain_error_pct {{0.1 0.1 0.2 0.2}}
} -returnCodes error -match glob -result {*span*}

test power-1 {1 mA drawn from 1.8 V is 1.8 mW} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set currents {-1e-3 -1e-3 -1e-3 -1e-3 -1e-3}
    near [stage::power_mw $times $currents 1.8 0.5e-9 3.5e-9] 1.8 1e-9
} -result 1

test power-2 {power averages a pulsed current over the window} -body {
    set times {0 1e-9 1.001e-9 2e-9 2.001e-9 4e-9}
    set currents {-2e-3 -2e-3 0 0 -2e-3 -2e-3}
    near [stage::power_mw $times $currents 1.0 0 4e-9] 1.5 0.01
} -result 1

test worst-1 {the worst magnitude is found in either order and sign} -body {
    list [stage::worst_magnitude {0.001 -0.004}] [stage::worst_magnitude {-0.004 0.001}]
} -result {0.004 0.004}

test worst-2 {no values fail} -body {
    stage::worst_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test column-1 {a missing vector fails} -body {
    stage::column [dict create time {0 1}] v(voutp)
} -returnCodes error -match glob -result {*missing*}

# Three amplify windows of a 100 ns clock, p2e falling 1 ns before p2
proc phases {} {
    set times {}
    set p2 {}
    set p2e {}
    for {set index 0} {$index <= 3000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        set phase [expr {fmod($t, 100e-9)}]
        lappend times $t
        lappend p2 [expr {$phase > 51e-9 && $phase < 99e-9 ? 1.8 : 0.0}]
        lappend p2e [expr {$phase > 51e-9 && $phase < 98e-9 ? 1.8 : 0.0}]
    }
    set supply [lrepeat [llength $times] 1.8]
    return [dict create time $times v(p2) $p2 v(p2e) $p2e v(vdd) $supply]
}

test windows-1 {each amplify window runs from p2 rising to p2e and p2 falling} -body {
    set windows [stage::amplify_windows [phases]]
    set first [lindex $windows 0]
    list [llength $windows] [near [lindex $first 0] 51.05e-9 0.1e-9] \
        [near [expr {[lindex $first 1] - [lindex $first 0]}] 47e-9 0.2e-9] \
        [near [expr {[lindex $first 2] - [lindex $first 0]}] 48e-9 0.2e-9]
} -result {3 1 1 1}

test windows-2 {a run with no amplify phase fails} -body {
    set data [phases]
    dict set data v(p2) [lrepeat [llength [dict get $data time]] 0.0]
    stage::amplify_windows $data
} -returnCodes error -match glob -result {*no whole amplify*}

test expected-1 {codes against thresholds at plus and minus 125 mV} -body {
    list [stage::expected_decision 0.19 0.5] [stage::expected_decision 0.06 0.5] \
        [stage::expected_decision -0.06 0.5] [stage::expected_decision -0.19 0.5]
} -result {1 0 0 -1}

cleanupTests
