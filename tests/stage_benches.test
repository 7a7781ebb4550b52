package require tcltest 2.5
namespace import ::tcltest::*
set post [file join [file dirname [info script]] .. benches post]
source [file join $post stage_settle.tcl]
source [file join $post stage_function.tcl]

# SYNTHETIC STAGE RUN
# Each conversion is {vin residue tau start}: phase 1 for 50 ns, then an amplify phase of amplify seconds
# in which the differential output moves exponentially from start to residue. The thermometer code
# follows vin against thresholds at plus and minus vref/4 unless a code is forced.
proc stage_run {conversions amplify args} {
    set options [dict merge {cm 0.75 early 1e-9 step 0.05e-9 codes {} current -1e-3} $args]
    set period [expr {50e-9 + $amplify}]
    set names {time v(voutp) v(voutn) v(p2) v(p2e) v(dhi) v(dlo) v(sinp) v(sinn) v(vrefp) v(vrefn) v(vcm) v(vdd) i(vdd)}
    foreach name $names {
        dict set data $name {}
    }
    set total [expr {[llength $conversions] * $period + 2e-9}]
    set count [expr {int($total / [dict get $options step])}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * [dict get $options step]}]
        set number [expr {min(int($t / $period), [llength $conversions] - 1)}]
        set local [expr {$t - $number * $period}]
        lassign [lindex $conversions $number] vin residue tau start
        set code [lindex [dict get $options codes] $number]
        if {$code eq ""} {
            set code [expr {$vin > 0.125 ? 1 : ($vin < -0.125 ? -1 : 0)}]
        }
        set amplifying [expr {$local > 50e-9 && $local < $period - 1e-9}]
        set early [expr {$local > 50e-9 && $local < $period - 1e-9 - [dict get $options early]}]
        if {$local > 50e-9} {
            set out [expr {$residue + ($start - $residue) * exp(-($local - 50e-9) / $tau)}]
        } else {
            set out 0.0
        }
        dict lappend data time $t
        dict lappend data v(voutp) [expr {[dict get $options cm] + 0.5 * $out}]
        dict lappend data v(voutn) [expr {[dict get $options cm] - 0.5 * $out}]
        dict lappend data v(p2) [expr {$amplifying ? 1.8 : 0.0}]
        dict lappend data v(p2e) [expr {$early ? 1.8 : 0.0}]
        dict lappend data v(dhi) [expr {$code == 1 ? 1.8 : 0.0}]
        dict lappend data v(dlo) [expr {$code >= 0 ? 1.8 : 0.0}]
        dict lappend data v(sinp) [expr {0.75 + 0.5 * $vin}]
        dict lappend data v(sinn) [expr {0.75 - 0.5 * $vin}]
        dict lappend data v(vrefp) 1.0
        dict lappend data v(vrefn) 0.5
        dict lappend data v(vcm) 0.75
        dict lappend data v(vdd) 1.8
        dict lappend data i(vdd) [dict get $options current]
    }
    return $data
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Warm-up, the full-scale pair and the D = 0 pair, with a 1.05 V and a 1.1 V step
proc settle_conversions {tau_first tau_second {gain 1.0}} {
    list {0.3 0.1 2e-9 0} \
        [list 0.5 [expr {0.5 * $gain}] $tau_first -0.55] \
        [list -0.5 [expr {-0.5 * $gain}] $tau_second 0.6] \
        [list 0.1 [expr {0.2 * $gain}] 2e-9 -0.3] \
        [list -0.1 [expr {-0.2 * $gain}] 2e-9 0.3]
}

test settle-figures-1 {the slower of the two full-scale steps sets settle_ns, in either order} -body {
    set one [stage_settle::figures [stage_run [settle_conversions 2e-9 4e-9] 90e-9]]
    set two [stage_settle::figures [stage_run [settle_conversions 4e-9 2e-9] 90e-9]]
    list [near [dict get $one settle_ns] [expr {4.0 * log(1.1 / 195.3125e-6)}] 0.1] \
        [near [dict get $two settle_ns] [expr {4.0 * log(1.05 / 195.3125e-6)}] 0.1]
} -result {1 1}

test settle-figures-2 {settle_ok is 0 past 45 ns and 1 within} -body {
    set slow [stage_settle::figures [stage_run [settle_conversions 2e-9 6e-9] 90e-9]]
    set fast [stage_settle::figures [stage_run [settle_conversions 2e-9 3e-9] 90e-9]]
    list [dict get $slow settle_ok] [dict get $fast settle_ok]
} -result {0 1}

test settle-figures-3 {step_v is the smaller excursion of the pair} -body {
    set figures [stage_settle::figures [stage_run [settle_conversions 2e-9 2e-9] 90e-9]]
    near [dict get $figures step_v] 1.05 2e-3
} -result 1

test settle-figures-4 {a step of about 0.75 V reads as such} -body {
    set conversions [settle_conversions 2e-9 2e-9]
    lset conversions 1 3 -0.25
    set figures [stage_settle::figures [stage_run $conversions 90e-9]]
    near [dict get $figures step_v] 0.75 2e-3
} -result 1
test settle-figures-5 {a stage gain 0.2% high reads 0.2%} -body {
    set figures [stage_settle::figures [stage_run [settle_conversions 2e-9 2e-9 1.002] 90e-9]]
    near [dict get $figures gain_error_pct] 0.2 0.005
} -result 1

test settle-figures-6 {a Cs/Cf ratio error shows in the D = 0 pair} -body {
    set conversions [settle_conversions 2e-9 2e-9]
    lset conversions 3 1 0.202
    lset conversions 4 1 -0.202
    set figures [stage_settle::figures [stage_run $conversions 90e-9]]
    near [dict get $figures gain_error_pct] 1.0 0.01
} -result 1

test settle-figures-7 {an output common mode 15 mV high or low reads 15 mV} -body {
    set high [stage_settle::figures [stage_run [settle_conversions 2e-9 2e-9] 90e-9 cm 0.765]]
    set low [stage_settle::figures [stage_run [settle_conversions 2e-9 2e-9] 90e-9 cm 0.735]]
    list [near [dict get $high out_cm_error_mv] 15.0 0.01] [near [dict get $low out_cm_error_mv] 15.0 0.01]
} -result {1 1}
test settle-figures-8 {a run cut short fails} -body {
    stage_settle::figures [stage_run [lrange [settle_conversions 2e-9 2e-9] 0 2] 90e-9]
} -returnCodes error -match glob -result {*four measured*}

test settle-figures-9 {steps without ringing read no overshoot} -body {
    dict get [stage_settle::figures [stage_run [settle_conversions 2e-9 4e-9] 90e-9]] overshoot_pct
} -result 0.0

test settle-figures-10 {a run without one of the outputs fails} -body {
    stage_settle::figures [dict remove [stage_run [settle_conversions 2e-9 2e-9] 90e-9] v(voutn)]
} -returnCodes error -match glob -result {*v(voutn) is missing*}

# Two 1 V steps of 40 ns, 50 ns apart, peaking first and second past their final values by the given
# fractions of the step; straight segments between knots, sampled every 10 ps
proc two_steps {first second} {
    set points [dict create 0 -0.5 8e-9 [expr {0.5 + $first}] 16e-9 0.5 40e-9 0.5 \
        50e-9 0.5 58e-9 [expr {-0.5 - $second}] 66e-9 -0.5 90e-9 -0.5]
    set times {}
    set values {}
    for {set index 0} {$index <= 9000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend times $t
        lappend values [stage::value_at [dict keys $points] [dict values $points] $t]
    }
    return [list $times $values]
}

set two_windows {{0 40e-9 41e-9} {50e-9 90e-9 90e-9}}

test overshoot-figures-1 {the larger overshoot of the two steps counts, in either order} -body {
    lassign [two_steps 0.02 0.06] times values
    set one [stage_settle::overshoot_pct $times $values $two_windows]
    lassign [two_steps 0.06 0.02] times values
    set two [stage_settle::overshoot_pct $times $values $two_windows]
    list [format %.2f $one] [format %.2f $two]
} -result {6.00 6.00}

test overshoot-figures-2 {no window to judge fails} -body {
    lassign [two_steps 0.02 0.06] times values
    stage_settle::overshoot_pct $times $values {}
} -returnCodes error -match glob -result {*no amplify window*}

# Warm-up and six conversions at the real clock, residues exact unless changed
proc function_conversions {} {
    set result {{0.3 0.1 1e-9 0}}
    foreach vin {-0.45 -0.19 -0.06 0.06 0.19 0.45} {
        set code [expr {$vin > 0.125 ? 1 : ($vin < -0.125 ? -1 : 0)}]
        lappend result [list $vin [expr {2 * $vin - 0.5 * $code}] 1e-9 0]
    }
    return $result
}

test function-figures-1 {exact residues read near zero error, power from the supply current} -body {
    set figures [stage_function::figures [stage_run [function_conversions] 50e-9]]
    list [expr {[dict get $figures residue_err_mv] < 0.01}] [near [dict get $figures power_mw] 1.8 0.01]
} -result {1 1}

test function-figures-2 {a residue 3 mV low reads 3 mV, at either end of the range} -body {
    set low [function_conversions]
    lset low 1 1 [expr {[lindex $low 1 1] - 0.003}]
    set high [function_conversions]
    lset high 6 1 [expr {[lindex $high 6 1] + 0.003}]
    list [near [dict get [stage_function::figures [stage_run $low 50e-9]] residue_err_mv] 3.0 0.01] \
        [near [dict get [stage_function::figures [stage_run $high 50e-9]] residue_err_mv] 3.0 0.01]
} -result {1 1}

test function-figures-3 {a wrong code near a threshold is counted} -body {
    set wrong [stage_function::figures [stage_run [function_conversions] 50e-9 codes {1 -1 -1 0 1 1 1}]]
    set right [stage_function::figures [stage_run [function_conversions] 50e-9]]
    list [dict get $wrong code_errors] [dict get $right code_errors]
} -result {1 0}
test function-figures-4 {an early phase 4 ns ahead shortens the window to 45 ns} -body {
    set figures [stage_function::figures [stage_run [function_conversions] 50e-9 early 4e-9]]
    near [dict get $figures amplify_window_ns] 45.0 0.1
} -result 1
test function-figures-5 {the amplify window is p2 rising to p2e falling} -body {
    set figures [stage_function::figures [stage_run [function_conversions] 50e-9 early 2e-9]]
    near [dict get $figures amplify_window_ns] 47.0 0.1
} -result 1

cleanupTests
