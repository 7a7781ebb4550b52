package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post loop.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases loop]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# OTA as a current gm into ZA, load ZB; the true loop gain is gm (ZA || ZB)
proc model {gm za zb} {
    set one {1.0 0.0}
    set tv [loop::multiply [list $gm 0.0] $za]
    set tv [lmap a $tv b [loop::divide $za $zb] {expr {$a + $b}}]
    set ti [loop::multiply [list $gm 0.0] $zb]
    set ti [lmap a $ti b [loop::divide $zb $za] {expr {$a + $b}}]
    set parallel [loop::divide [loop::multiply $za $zb] [lmap a $za b $zb {expr {$a + $b}}]]
    list $tv $ti [loop::multiply [list $gm 0.0] $parallel]
}

test loop-1 {double injection recovers gm (ZA || ZB) with a finite OTA output resistance} -body {
    lassign [model 1e-2 {1e5 0.0} {0.0 -1e3}] tv ti expected
    lassign [loop::double_injection $tv $ti] re im
    lassign $expected er ei
    list [near $re $er 1e-6] [near $im $ei 1e-6]
} -result {1 1}

test loop-2 {the voltage ratio alone is wrong when ZA is not much above ZB} -body {
    lassign [model 1e-2 {2e3 0.0} {0.0 -1e3}] tv ti expected
    lassign $tv re im
    lassign $expected er ei
    expr {hypot($re - $er, $im - $ei) > 0.1 * hypot($er, $ei)}
} -result 1

test loop-3 {raw probe data give the model loop gain, signs included} -body {
    lassign [model 1e-2 {1e5 0.0} {0.0 -1e3}] tv ti expected
    # Voltage run with the load side at 1: the OTA side returns -Tv
    lassign $tv vr vi
    # Current run: Ti = -(1 + i)/i, so i = -1/(1 + Ti)
    lassign $ti tr tim
    lassign [loop::divide {-1.0 0.0} [list [expr {1.0 + $tr}] $tim]] pr pi
    set gain [lindex [loop::loop_gain [list [expr {-$vr}]] [list [expr {-$vi}]] {1.0} {0.0} [list $pr] [list $pi]] 0]
    lassign $gain re im
    lassign $expected er ei
    list [near $re $er 1e-6] [near $im $ei 1e-6]
} -result {1 1}

# PHASE MARGIN
proc sweep {formula} {
    set frequency {}
    set gains {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e4 * 10.0 ** ($k / 40.0)}]
        lappend frequency $f
        lappend gains [apply [list f $formula] $f]
    }
    list $frequency $gains
}

test loop-4 {integrator with a pole at the crossing has 45 degrees} -body {
    # T = sqrt(2) fc / (j f (1 + j f / fc)) crosses unity at fc exactly
    lassign [sweep {
        set x [expr {$f / 1e8}]
        loop::divide [list [expr {sqrt(2.0) * 1e8}] 0.0] [list [expr {-$f * $x}] $f]
    }] frequency gains
    lassign [loop::phase_margin $frequency $gains] margin crossing
    list [near $margin 45.0 0.2] [near [expr {$crossing / 1e8}] 1.0 0.01]
} -result {1 1}

test loop-5 {three poles past -180 degrees give a negative margin} -body {
    # T = 1000 / (1 + j f / 1e5)^3 crosses at f = 9.95e5, phase -252.8
    lassign [sweep {
        set x [expr {$f / 1e5}]
        set d [loop::multiply [loop::multiply [list 1.0 $x] [list 1.0 $x]] [list 1.0 $x]]
        loop::divide {1000.0 0.0} $d
    }] frequency gains
    lassign [loop::phase_margin $frequency $gains] margin crossing
    list [near $margin -72.8 0.3] [near [expr {$crossing / 9.95e5}] 1.0 0.01]
} -result {1 1}

test loop-6 {a loop gain below unity at the start fails} -body {
    loop::phase_margin {1 10 100} {{0.5 0.0} {0.2 0.0} {0.1 0.0}}
} -returnCodes error -match glob -result {*below unity*}

test loop-7 {a loop gain that never falls through unity fails} -body {
    loop::phase_margin {1 10 100} {{5.0 0.0} {4.0 0.0} {3.0 0.0}}
} -returnCodes error -match glob -result {*never falls*}

test loop-8 {vectors of unequal length fail} -body {
    loop::loop_gain {1 2} {0 0} {1 1} {0 0} {1} {0}
} -returnCodes error -match glob -result {*unequal*}

test loop-9 {a garbled operating point fails} -body {
    loop::main [file join $cases garbled]
} -returnCodes error -match glob -result {*not a number*}

test loop-10 {a missing run fails} -body {
    loop::main [file join $cases no_such_run]
} -returnCodes error -match glob -result {*missing*}

# BOOTSTRAPPED SWITCHES
proc switch_data {args} {
    dict create supply 1.8 hold_mdac_flipp 1.4 sample_mdac_top 1.2 {*}$args
}

test loop-11 {switch resistance from both conductances, bench against the clocked copy in percent} -body {
    lassign [loop::switches [switch_data gds_flip 0.01 stage_gds_flip 0.0095]] rows worst
    lassign [lindex $rows 0] name bench stage
    list $name [format %.2f $bench] [format %.2f $stage] [format %.2f $worst]
} -result {flip 100.00 105.26 5.00}

test loop-12 {the worst of two switches is found in either order} -body {
    set first [list gds_flip 0.01 stage_gds_flip 0.0103 gds_zero 0.02 stage_gds_zero 0.0186]
    set second [list gds_zero 0.02 stage_gds_zero 0.0186 gds_flip 0.01 stage_gds_flip 0.0103]
    list [format %.2f [lindex [loop::switches [switch_data {*}$first]] 1]] \
        [format %.2f [lindex [loop::switches [switch_data {*}$second]] 1]]
} -result {7.00 7.00}

test loop-13 {a bench switch 12% off its clocked copy fails} -body {
    loop::switches [switch_data gds_flip 0.01 stage_gds_flip 0.0112]
} -returnCodes error -match glob -result {*differs by 12.0%*}

test loop-14 {a boost voltage left at zero by a failed measure fails} -body {
    loop::switches [switch_data hold_load_inp 0 gds_flip 0.01 stage_gds_flip 0.01]
} -returnCodes error -match glob -result {*hold_load_inp*outside*}

test loop-15 {a boost voltage above the supply fails} -body {
    loop::switches [switch_data sample_load_flipp 1.9 gds_flip 0.01 stage_gds_flip 0.01]
} -returnCodes error -match glob -result {*sample_load_flipp*outside*}

test loop-16 {a switch without its clocked copy fails} -body {
    loop::switches [switch_data gds_flip 0.01]
} -returnCodes error -match glob -result {*no conductance from the clocked copy*}

test loop-17 {switch data without switches fail} -body {
    loop::switches [switch_data]
} -returnCodes error -match glob -result {*no switches*}

test loop-18 {a garbled switch file fails} -setup {
    set folder [makeDirectory loop_switches]
    set channel [open [file join $folder switches.txt] w]
    puts $channel " supply hold_mdac_flipp gds_flip stage_gds_flip"
    puts $channel " 1.8 1.4O 0.01 0.01"
    close $channel
} -body {
    loop::print_switches $folder
} -cleanup {
    removeDirectory loop_switches
} -returnCodes error -match glob -result {*not a number*}

test loop-19 {a missing switch file fails} -body {
    loop::print_switches [file join $cases no_such_run]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
