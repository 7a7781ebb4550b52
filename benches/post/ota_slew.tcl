source [file join [file dirname [info script]] wave.tcl]

namespace eval ota_slew {}

# Transconductance from the output current at two input steps either side of balance
proc ota_slew::gm {inputs currents} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $currents]} {
        error "small-signal sweep needs two or more points of input and current"
    }
    set low_input [lindex $inputs 0]
    set high_input [lindex $inputs end]
    if {$high_input <= $low_input} {
        error "small-signal sweep does not rise"
    }
    return [expr {([lindex $currents end] - [lindex $currents 0]) / ($high_input - $low_input)}]
}

# Slew current: the smaller output current of the two steered ends, which must oppose each other
# and follow the sign of the transconductance
proc ota_slew::slew_current {gm inputs currents} {
    if {[llength $inputs] != 2 || [llength $currents] != 2} {
        error "steered sweep needs exactly its two ends"
    }
    lassign $inputs low_input high_input
    lassign $currents low_current high_current
    if {$high_input <= 0.0 || $low_input >= 0.0} {
        error "steered sweep must drive the pair both ways"
    }
    if {$gm * $high_current <= 0.0 || $gm * $low_current >= 0.0} {
        error "steered currents disagree in sign with the transconductance"
    }
    return [expr {min(abs($low_current), abs($high_current))}]
}

proc ota_slew::main {folder} {
    set small [wave::read [file join $folder small.txt]]
    set steered [wave::read [file join $folder steered.txt]]
    set gm [gm [dict get $small v-sweep] [dict get $small out_current]]
    set slew [slew_current $gm [dict get $steered v-sweep] [dict get $steered out_current]]
    wave::figure gm_ms [expr {1e3 * abs($gm)}]
    wave::figure slew_ua [expr {1e6 * $slew}]
}

if {[info exists ::env(SIGNOFF_DIR)] && [info script] eq $::argv0} {
    if {[catch {ota_slew::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_slew: $message"
        exit 1
    }
}
