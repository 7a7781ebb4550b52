package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post ota_ac.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases ota_ac]

# SYNTHETIC SIGNALS
proc single_pole {gain pole} {
    set frequency {}
    set real {}
    set imag {}
    for {set k 0} {$k <= 90} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set x [expr {$f / $pole}]
        lappend frequency $f
        lappend real [expr {$gain / (1.0 + $x * $x)}]
        lappend imag [expr {-$gain * $x / (1.0 + $x * $x)}]
    }
    return [list $frequency $real $imag]
}

test ota_ac-1 {dc gain takes the magnitude of the first point} -body {
    format %.4f [ota_ac::dc_gain_db {600.0 1.0} {800.0 0.0}]
} -result 60.0000

test ota_ac-2 {unity frequency of a single pole is gain times pole} -body {
    lassign [single_pole 2000.0 5e4] frequency real imag
    set unity [ota_ac::unity_frequency $frequency $real $imag]
    expr {abs($unity / 1e8 - 1.0) < 0.002}
} -result 1

test ota_ac-3 {a gain that never reaches unity fails} -body {
    ota_ac::unity_frequency {1 10 100} {5.0 4.0 3.0} {0 0 0}
} -returnCodes error -match glob -result {*never falls*}

test ota_ac-4 {chord gain of a linear transfer is its slope} -body {
    set input {}
    set output {}
    for {set k -10} {$k <= 10} {incr k} {
        lappend input [expr {$k * 1e-4}]
        lappend output [expr {2000.0 * $k * 1e-4}]
    }
    format %.3f [ota_ac::chord_gain_db $input $output 0.5]
} -result 66.021

test ota_ac-5 {chord gain of a compressing transfer is below its slope at zero} -body {
    # out = 0.6 tanh(2000 in / 0.6), so the chord ends sit at atanh(0.5 / 0.6) * 0.6 / 2000
    set input {}
    set output {}
    for {set k -4000} {$k <= 4000} {incr k} {
        set x [expr {$k * 1e-7}]
        lappend input $x
        lappend output [expr {0.6 * tanh(2000.0 * $x / 0.6)}]
    }
    set ratio [expr {0.5 / 0.6}]
    set end [expr {0.5 * log((1.0 + $ratio) / (1.0 - $ratio)) * 0.6 / 2000.0}]
    set expected [expr {20.0 * log10(1.0 / (2.0 * $end))}]
    expr {abs([ota_ac::chord_gain_db $input $output $ota_ac::chord_span] - $expected) < 0.01}
} -result 1

test ota_ac-5b {the chord ends sit 0.25 V either side of vcm on each leg} -body {
    set ota_ac::chord_span
} -result 1.0

test ota_ac-6 {an inverting transfer gives the same chord gain} -body {
    format %.3f [ota_ac::chord_gain_db {-1e-3 0 1e-3} {2.0 0 -2.0} 0.5]
} -result 66.021

test ota_ac-7 {a sweep that never reaches the chord end fails} -body {
    ota_ac::chord_gain_db {-1e-3 0 1e-3} {-0.2 0 0.2} 0.5
} -returnCodes error -match glob -result {*never reaches*}

test ota_ac-8 {CM error is signed, in mV} -body {
    list [format %.2f [ota_ac::cm_error_mv 0.755 0.75 0.01]] [format %.2f [ota_ac::cm_error_mv 0.745 0.75 0.01]]
} -result {5.00 -5.00}

test ota_ac-9 {CM error beyond the limit fails, either sign} -body {
    list [catch {ota_ac::cm_error_mv 0.761 0.75 0.01}] [catch {ota_ac::cm_error_mv 0.739 0.75 0.01}]
} -result {1 1}

# SUPPLY CURRENTS
proc operating_point {supply ota bias} {
    dict create out_cm 0.75 supply_v $supply ota_supply $ota bias_supply $bias
}

test supply-1 {1.08 mA and 90 uA from 1.62 V read as such, 1.8954 mW together} -body {
    set figures [ota_ac::supply [operating_point 1.62 1.08e-3 90e-6]]
    list [format %.1f [dict get $figures ota_supply_ua]] [format %.1f [dict get $figures bias_supply_ua]] \
        [format %.4f [dict get $figures ota_bias_power_mw]]
} -result {1080.0 90.0 1.8954}

test supply-2 {a current drawn the wrong way through its sense source fails} -body {
    list [catch {ota_ac::supply [operating_point 1.8 -1.08e-3 90e-6]} message] [string match *ota_supply* $message] \
        [catch {ota_ac::supply [operating_point 1.8 1.08e-3 -90e-6]} message] [string match *bias_supply* $message]
} -result {1 1 1 1}

test supply-3 {an operating point without the sense currents fails} -body {
    ota_ac::supply [dict create out_cm 0.75 supply_v 1.8]
} -returnCodes error -result {operating point has no ota_supply}

# WHOLE POST ON CASE FILES
test ota_ac-10 {figures from a synthetic run} -body {
    ota_ac::main [file join $cases good]
} -match regexp -output {out_cm_v = 0\.752\nout_cm_err_mv = 2\nota_supply_ua = 1080\nbias_supply_ua = 90\nota_bias_power_mw = 2\.106\ndc_gain_db = 66\.02\d*\ngbw_mhz = (99\.9\d*|100)\nchord_gain_db = 66\.02\d*\n}

test ota_ac-13 {an operating point without the supply columns fails} -body {
    ota_ac::main [file join $cases no_supply]
} -returnCodes error -match glob -result {*no supply_v*} -output {*}

test ota_ac-14 {a reversed supply current fails} -body {
    ota_ac::main [file join $cases supply_reversed]
} -returnCodes error -match glob -result {*must be positive*} -output {*}

test ota_ac-11 {a garbled sweep fails} -body {
    ota_ac::main [file join $cases garbled]
} -returnCodes error -match glob -result {*not a number*} -output {*}

test ota_ac-12 {a missing sweep fails} -body {
    ota_ac::main [file join $cases no_dc]
} -returnCodes error -match glob -result {*missing*} -output {*}

cleanupTests
