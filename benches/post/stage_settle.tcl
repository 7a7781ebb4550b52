source [file join [file dirname [info script]] stage.tcl]

namespace eval stage_settle {
    variable band 195.3125e-6        ;# 1 V / 5120
    variable window_limit_ns 45.0
    variable settled_margin 0.5e-9   ;# final value taken this long before p2e falls
}

# Worst overshoot over the given amplify windows, in percent of each step
proc stage_settle::overshoot_pct {times values windows} {
    variable settled_margin
    if {![llength $windows]} {
        error "no amplify window to judge"
    }
    set worst 0.0
    foreach window $windows {
        lassign $window rise early
        set worst [expr {max($worst, [stage::overshoot_pct $times $values $rise [expr {$early - $settled_margin}]])}]
    }
    return $worst
}

# Figures of a run: windows 1 and 2 are the full-scale pair, 3 and 4 the D = 0 pair
proc stage_settle::figures {data} {
    variable band
    variable window_limit_ns
    variable settled_margin

    set times [stage::column $data time]
    set differential [stage::difference [stage::column $data v(voutp)] [stage::column $data v(voutn)]]
    set windows [stage::amplify_windows $data]
    if {[llength $windows] < 5} {
        error "expected a warm-up and four measured conversions, found [llength $windows] amplify phases"
    }

    # SETTLED RESIDUES
    set residues {}
    set ideals {}
    set common_modes {}
    foreach window [lrange $windows 1 4] {
        lassign $window rise early
        set stop [expr {$early - $settled_margin}]
        set conversion [stage::conversion $data $window]
        lappend residues [stage::value_at $times $differential $stop]
        lappend ideals [stage::ideal_residue [dict get $conversion vin] [dict get $conversion vref] [dict get $conversion decision]]
        lappend common_modes [expr {0.5 * ([stage::value_at $times [stage::column $data v(voutp)] $stop]
                                           + [stage::value_at $times [stage::column $data v(voutn)] $stop])}]
    }
    set vcm [lindex [stage::column $data v(vcm)] end]

    # FULL-SCALE STEPS
    set settle_times {}
    set steps {}
    foreach window [lrange $windows 1 2] {
        lassign $window rise early
        set stop [expr {$early - $settled_margin}]
        lappend settle_times [expr {1e9 * [stage::settle_time $times $differential $rise $stop $band]}]
        lappend steps [stage::excursion $times $differential $rise $stop]
    }
    set settle_ns [tcl::mathfunc::max {*}$settle_times]
    set step_v [tcl::mathfunc::min {*}$steps]
    set overshoot [overshoot_pct $times $differential [lrange $windows 1 2]]

    set pairs [list [concat [lrange $residues 0 1] [lrange $ideals 0 1]] \
                   [concat [lrange $residues 2 3] [lrange $ideals 2 3]]]
    set cm_error [stage::worst_magnitude [lmap value $common_modes {expr {$value - $vcm}}]]
    return [dict create \
                settle_ns $settle_ns \
                settle_ok [expr {$settle_ns <= $window_limit_ns ? 1 : 0}] \
                step_v $step_v \
                overshoot_pct $overshoot \
                gain_error_pct [stage::gain_error_pct $pairs] \
                out_cm_error_mv [expr {1e3 * $cm_error}]]
}

if {[info exists ::env(SIGNOFF_DIR)] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set data [wave::read [file join $::env(SIGNOFF_DIR) stage_settle.txt]]
    dict for {name value} [stage_settle::figures $data] {
        wave::figure $name $value
    }
}
