source [file join [file dirname [info script]] wave.tcl]

namespace eval bias_startup {
    variable tolerance 0.05    ;# of the final value
    variable window 1e-6       ;# s, end of the run that defines the final value
    variable floor 1e-6        ;# A, a final current below this never started
    variable vcm 0.75
    variable cm_band 0.010     ;# V, output CM against vcm at the end of each amplify phase
    variable period 100e-9     ;# s, clock period
    variable currents {core vbn_branch vbp_branch vcp_branch vcn_branch vbcm_branch ota_supply}
}

# Mean over each whole period, trapezoidal on the simulator's own time points; returns {ends means}
proc bias_startup::period_average {time values period} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "time and values are empty or of unequal length"
    }
    set ends {}
    set means {}
    set boundary [expr {[lindex $time 0] + $period}]
    set area 0.0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        while {$t >= $boundary} {
            set vb [expr {$v0 + ($v - $v0) * ($boundary - $t0) / ($t - $t0)}]
            set area [expr {$area + 0.5 * ($v0 + $vb) * ($boundary - $t0)}]
            lappend ends $boundary
            lappend means [expr {$area / $period}]
            set area 0.0
            set t0 $boundary
            set v0 $vb
            set boundary [expr {$boundary + $period}]
        }
        set area [expr {$area + 0.5 * ($v0 + $v) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    if {[llength $ends] < 2} {
        error "run is shorter than two periods"
    }
    return [list $ends $means]
}

# Time after start until the value stays within tolerance of its final value.
# A current that never starts or never settles gets the whole run after start, which is only a lower bound,
# so that a stuck core is a measured miss of the row and not a void run.
proc bias_startup::settle_time {time values start tolerance window floor} {
    if {[llength $time] < 2 || [llength $time] != [llength $values]} {
        error "time and values are empty or of unequal length"
    }
    set end [lindex $time end]
    set sum 0.0
    set count 0
    foreach t $time v $values {
        if {$t >= $end - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    if {abs($final) < $floor} {
        puts stderr [format "final value %.3g is below %.3g, never started" $final $floor]
        return [expr {$end - $start}]
    }
    set band [expr {$tolerance * abs($final)}]

    # Last sample outside the band; the value settles at the sample after it
    set settled [lindex $time 0]
    set outside 0
    foreach t $time v $values {
        if {abs($v - $final) > $band} {
            set outside 1
            set last $t
        } elseif {$outside} {
            set settled $t
            set outside 0
        }
    }
    if {$outside} {
        puts stderr [format "still outside the band at %.3g s" $last]
        return [expr {$end - $start}]
    }
    return [expr {max(0.0, $settled - $start)}]
}

# Value at the last sample where the gate is high
proc bias_startup::last_gated {values gate} {
    set found {}
    foreach v $values g $gate {
        if {$g > 0.5} {
            set found $v
        }
    }
    if {$found eq {}} {
        error "gate is never high"
    }
    return $found
}

# Times and values at the last sample of each interval where the gate is high
proc bias_startup::gated_ends {time values gate} {
    if {[llength $time] != [llength $values] || [llength $time] != [llength $gate]} {
        error "time, values and gate are of unequal length"
    }
    set ends {}
    set kept {}
    set previous {}
    foreach t $time v $values g $gate {
        if {$g > 0.5} {
            set previous [list $t $v]
        } elseif {$previous ne {}} {
            lappend ends [lindex $previous 0]
            lappend kept [lindex $previous 1]
            set previous {}
        }
    }
    if {$previous ne {}} {
        lappend ends [lindex $previous 0]
        lappend kept [lindex $previous 1]
    }
    if {![llength $ends]} {
        error "gate is never high"
    }
    return [list $ends $kept]
}

# Time after start until the samples stay within band of center. A value still outside at the last
# sample gets the whole run after start, a lower bound, as a current that never settles does.
proc bias_startup::band_entry {times values start center band} {
    set settled {}
    set outside 0
    set last {}
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        set last $t
        if {abs($v - $center) > $band} {
            set outside 1
            set settled {}
        } elseif {$settled eq {}} {
            set settled $t
        }
    }
    if {$last eq {}} {
        error "no sample after the ramp"
    }
    if {$settled eq {}} {
        puts stderr [format "still %.3g from %.3g at %.3g s" [expr {$v - $center}] $center $last]
        return [expr {$last - $start}]
    }
    if {!$outside} {
        return 0.0
    }
    return [expr {$settled - $start}]
}

proc bias_startup::read_ramp_end {path} {
    if {![file exists $path]} {
        error "ramp file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {ramp_end\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
        error "ramp file $path has no ramp_end"
    }
    return $value
}

proc bias_startup::main {folder} {
    variable currents
    variable tolerance
    variable window
    variable floor
    variable vcm
    variable cm_band
    variable period
    set start [read_ramp_end [file join $folder ramp.txt]]
    set data [wave::read [file join $folder currents.txt]]
    set time [dict get $data time]
    set worst 0.0
    foreach name $currents {
        lassign [period_average $time [dict get $data $name] $period] ends means
        set settle [settle_time $ends $means $start $tolerance $window $floor]
        set worst [expr {max($worst, $settle)}]
    }

    # OUTPUT COMMON MODE AT THE END OF EACH AMPLIFY PHASE
    lassign [gated_ends $time [dict get $data out_cm] [dict get $data phase2]] ends levels
    set cm_settle [band_entry $ends $levels $start $vcm $cm_band]
    wave::figure bias_us [expr {1e6 * $worst}]
    wave::figure cm_us [expr {1e6 * $cm_settle}]
    wave::figure startup_us [expr {1e6 * max($worst, $cm_settle)}]
    set cm [last_gated [dict get $data out_cm] [dict get $data phase2]]
    wave::figure out_cm_v $cm
    wave::figure out_cm_error_mv [expr {1e3 * abs($cm - $vcm)}]
}

if {[info exists ::env(SIGNOFF_DIR)] && [info script] eq $::argv0} {
    if {[catch {bias_startup::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "bias_startup: $message"
        exit 1
    }
}
