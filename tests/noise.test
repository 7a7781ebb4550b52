package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post noise.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases noise]

# Runs the main part at 125 C and returns what it printed
proc capture {folder} {
    set channel [open |[list tclsh << [format {
        source %s
        noise::main %s 125
    } [list [file join $::root benches post noise.tcl]] [list $folder]]] r]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error $message
    }
    return $text
}

# A copy of the known run to be changed by one test
proc variant {name} {
    set folder [makeDirectory $name]
    foreach path [glob [file join $::cases known *]] {
        file copy -force $path $folder
    }
    return $folder
}

proc log_sweep {start stop per_decade formula} {
    set frequency {}
    set spectrum {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10.0 ** (double($k) / $per_decade)}]
        lappend frequency $f
        lappend spectrum [apply [list f $formula] $f]
    }
    list $frequency $spectrum
}

test noise-1 {white noise integrates to density times bandwidth} -body {
    lassign [log_sweep 1e3 1e6 50 {expr {1e-8}}] frequency spectrum
    set total [noise::integrate $frequency $spectrum]
    expr {abs($total / (1e-16 * (1e6 - 1e3)) - 1.0) < 1e-3}
} -result 1

test noise-2 {a first-order roll-off integrates to pi/2 times the corner} -body {
    lassign [log_sweep 1e4 1e12 50 {expr {1e-8 / sqrt(1.0 + ($f / 1e6) ** 2)}}] frequency spectrum
    set total [noise::integrate $frequency $spectrum]
    expr {abs($total / (1e-16 * 1e6 * acos(-1) / 2.0) - 1.0) < 0.01}
} -result 1

test noise-3 {feedback capacitance from the output for a unit current} -body {
    set magnitude [expr {1.0 / (2.0 * acos(-1) * 1e5 * 0.7e-12)}]
    format %.4f [expr {1e12 * [noise::feedback_capacitance 1e5 [expr {0.6 * $magnitude}] [expr {-0.8 * $magnitude}]]}]
} -result 0.7000

test noise-4 {node capacitance from a resistive and capacitive node} -body {
    # Z = 1 / (G + j w C) with G = 1 mS and C = 1.5 pF at 10 MHz
    set g 1e-3
    set b [expr {2.0 * acos(-1) * 1e7 * 1.5e-12}]
    set norm [expr {$g * $g + $b * $b}]
    format %.4f [expr {1e12 * [noise::node_capacitance 1e7 [expr {$g / $norm}] [expr {-$b / $norm}]]}]
} -result 1.5000

test noise-5 {an inductive node fails} -body {
    noise::node_capacitance 1e7 1e3 1e3
} -returnCodes error -match glob -result {*not capacitive*}

test noise-6 {independent parts add with the square of the weight} -body {
    format %.6g [noise::weighted 4e-8 1e-8 5e-8 0.5]
} -result 4.25e-08

test noise-7 {fully correlated parts add as amplitudes} -body {
    format %.6g [noise::weighted 1e-8 1e-8 4e-8 0.5]
} -result 2.25e-08

test noise-8 {anti-correlated parts cancel, so a swapped sign shows} -body {
    format %.6g [noise::weighted 1e-8 0.25e-8 0.25e-8 1.0]
} -result 2.5e-09

test noise-9 {a combination that is not positive fails} -body {
    noise::weighted 1e-8 1e-8 0.0 1.0
} -returnCodes error -match glob -result {*not positive*}

test noise-10 {hand formula per side at 125 C in kelvin} -body {
    format %.4g [noise::hand_formula 125 1.5e-12 0.7e-12]
} -result 1.683e-08

# NOISE SUMMARY OF THE AMPLIFY PHASE

proc summary {name lines} {
    set path [makeFile [join $lines \n] $name]
    return $path
}

test share-1 {devices under the instance count once, their parts and other instances not} -body {
    format %.6g [noise::instance_share [file join $cases known phase2_totals.txt] xload]
} -result 0.25

test share-2 {a device with no parts of its own counts whole} -body {
    set path [summary share_whole.txt {
        {onoise_total = 1e-4}
        {onoise_total.m.xload.xmtp = 5e-5}
    }]
    format %.6g [noise::instance_share $path xload]
} -cleanup {
    removeFile share_whole.txt
} -result 0.25

test share-3 {an instance with no device in the summary fails} -body {
    noise::instance_share [file join $cases known phase2_totals.txt] xnext
} -returnCodes error -match glob -result {*no device under xnext*}

test share-4 {a summary without the total fails} -body {
    set path [summary share_no_total.txt {{onoise_total.m.xload.xmtp = 5e-5}}]
    noise::instance_share $path xload
} -cleanup {
    removeFile share_no_total.txt
} -returnCodes error -match glob -result {*no onoise_total*}

test share-5 {a garbled summary line fails} -body {
    set path [summary share_garbled.txt {{onoise_total = 1e-4} {onoise_total.m.xload.xmtp = }}]
    noise::instance_share $path xload
} -cleanup {
    removeFile share_garbled.txt
} -returnCodes error -match glob -result {*line 2*}

test share-6 {a missing summary fails} -body {
    noise::instance_share [file join $cases no_such_run phase2_totals.txt] xload
} -returnCodes error -match glob -result {*missing*}

test sampled-1 {the hand formula wins when .noise reads low} -body {
    noise::sampled_term 3.3e-8 3.6e-8
} -result 3.6e-8

test sampled-2 {.noise wins when it reads high} -body {
    noise::sampled_term 3.6e-8 3.3e-8
} -result 3.6e-8

test sampled-3 {a sampled term that is not positive fails} -body {
    noise::sampled_term 3.6e-8 0.0
} -returnCodes error -match glob -result {*not positive*}

test noise-11 {a known run gives its parts and total} -body {
    set figures {}
    foreach line [split [string trim [capture [file join $cases known]]] \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    lmap name {cf_pf top_plate_pf cp_pf sampled_side_v2 sampled_noise_v2 sampled_hand_v2 sampled_term_v2
               amplify_whole_v2 next_stage_switches_v2 amplify_noise_v2 amplify_ota_v2 ota_out_noise_v2
               out_noise_v2 ron_flip_ohm} {
        dict get $figures $name
    }
} -result {0.7 1.6 0.2 1.72449e-08 3.44898e-08 3.58991e-08 3.58991e-08 5e-08 1.25e-08 3.75e-08 7e-08 1.05899e-07 7.33991e-08 100}

test noise-12 {a top plate at or below Cs + Cf fails} -setup {
    set folder [variant noise_small_top]
    set channel [open [file join $folder phase1_probe.txt] w]
    puts $channel " frequency top_re top_im"
    puts $channel [format " 1e7 0.0 %.10e" [expr {-1.0 / (2.0 * acos(-1) * 1e7 * 1.3e-12)}]]
    close $channel
} -body {
    capture $folder
} -cleanup {
    removeDirectory noise_small_top
} -returnCodes error -match glob -result {*not above Cs + Cf*}

test noise-13 {an output CM 12 mV from vcm fails} -setup {
    set folder [variant noise_cm]
    set channel [open [file join $folder op.txt] w]
    puts $channel " vdd out_cm"
    puts $channel " 1.8 0.762"
    close $channel
} -body {
    capture $folder
} -cleanup {
    removeDirectory noise_cm
} -returnCodes error -match glob -result {*12.0 mV from vcm*}

test noise-14 {a garbled spectrum fails} -body {
    capture [file join $cases garbled]
} -returnCodes error -match glob -result {*line 3*}

test noise-15 {a missing run fails} -body {
    capture [file join $cases no_such_run]
} -returnCodes error -match glob -result {*missing*}

test noise-16 {a missing differential spectrum fails} -setup {
    set folder [variant noise_no_total]
    file delete [file join $folder total_noise.txt]
} -body {
    capture $folder
} -cleanup {
    removeDirectory noise_no_total
} -returnCodes error -match glob -result {*total_noise.txt is missing*}

test noise-19 {a run without the noise summary fails} -setup {
    set folder [variant noise_no_summary]
    file delete [file join $folder phase2_totals.txt]
} -body {
    capture $folder
} -cleanup {
    removeDirectory noise_no_summary
} -returnCodes error -match glob -result {*phase2_totals.txt is missing*}

test noise-20 {a run without the OTA-output spectrum fails} -setup {
    set folder [variant noise_no_ota]
    file delete [file join $folder ota_noise.txt]
} -body {
    capture $folder
} -cleanup {
    removeDirectory noise_no_ota
} -returnCodes error -match glob -result {*ota_noise.txt is missing*}

test noise-17 {run as the post script it exits non-zero without the temperature} -setup {
    set folder [variant noise_post]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $root benches post noise.tcl]} message options
    dict get $options -code
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory noise_post
} -result 1

test noise-18 {run as the post script it prints the total} -setup {
    set folder [variant noise_post]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 125
    lindex [split [string trim [exec tclsh [file join $root benches post noise.tcl]]] \n] end
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    removeDirectory noise_post
} -result {out_noise_v2 = 7.33991e-08}

cleanupTests
