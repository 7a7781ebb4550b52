source [file join [file dirname [info script]] stage.tcl]

namespace eval stage_function {}

# Figures of a run: every amplify phase after the first is a measured conversion
proc stage_function::figures {data} {
    set times [stage::column $data time]
    set outp [stage::column $data v(voutp)]
    set outn [stage::column $data v(voutn)]
    set windows [lrange [stage::amplify_windows $data] 1 end]
    if {[llength $windows] < 6} {
        error "expected six measured conversions, found [llength $windows]"
    }

    # RESIDUES AT THE NEXT STAGE'S SAMPLING EDGE
    set errors {}
    set code_errors 0
    set amplify_windows {}
    set common_modes {}
    foreach window $windows {
        lassign $window rise early
        set conversion [stage::conversion $data $window]
        set vin [dict get $conversion vin]
        set vref [dict get $conversion vref]
        set decision [dict get $conversion decision]
        set expected [stage::expected_decision $vin $vref]
        if {$decision != $expected} {
            puts stderr [format "input %.3f V gave code %d, expected %d" $vin $decision $expected]
            incr code_errors
        }
        set residue [expr {[stage::value_at $times $outp $early] - [stage::value_at $times $outn $early]}]
        lappend errors [expr {$residue - [stage::ideal_residue $vin $vref $decision]}]
        lappend amplify_windows [expr {1e9 * ($early - $rise)}]
        lappend common_modes [expr {0.5 * ([stage::value_at $times $outp $early] + [stage::value_at $times $outn $early])}]
    }
    set vcm [lindex [stage::column $data v(vcm)] end]
    set amplify_ns [tcl::mathfunc::min {*}$amplify_windows]

    # POWER OVER WHOLE PERIODS
    set supply [lindex [stage::column $data v(vdd)] end]
    set start [lindex $windows 0 0]
    set stop [lindex $windows end 0]
    set power [stage::power_mw $times [stage::column $data i(vdd)] $supply $start $stop]

    set cm_error [stage::worst_magnitude [lmap value $common_modes {expr {$value - $vcm}}]]
    return [dict create \
                residue_err_mv [expr {1e3 * [stage::worst_magnitude $errors]}] \
                power_mw $power \
                amplify_window_ns $amplify_ns \
                code_errors $code_errors \
                out_cm_error_mv [expr {1e3 * $cm_error}]]
}

if {[info exists ::env(SIGNOFF_DIR)] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set data [wave::read [file join $::env(SIGNOFF_DIR) stage_function.txt]]
    dict for {name value} [stage_function::figures $data] {
        wave::figure $name $value
    }
}
