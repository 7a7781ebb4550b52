source [file join [file dirname [info script]] wave.tcl]

namespace eval stage {}

# WAVEFORM ACCESS

proc stage::column {data name} {
    if {![dict exists $data $name]} {
        error "vector $name is missing from the wave file"
    }
    return [dict get $data $name]
}

# Linear interpolation of a sampled waveform at one time
proc stage::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times where a waveform crosses a level in one direction (rise or fall)
proc stage::crossings {times values level direction} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        } elseif {$direction ni {rise fall}} {
            error "direction must be rise or fall, not $direction"
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Element-wise difference of two vectors
proc stage::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "vectors differ in length"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# SETTLING

# Time from start until the waveform last leaves the band around its value at stop
proc stage::settle_time {times values start stop band} {
    if {$stop <= $start} {
        error "settling window is empty"
    }
    set final [stage::value_at $times $values $stop]
    set last_out $start
    set previous_t $start
    set previous_e [expr {abs([stage::value_at $times $values $start] - $final)}]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set error [expr {abs($v - $final)}]
        if {$error > $band} {
            set last_out $t
        } elseif {$previous_e > $band} {
            set last_out [expr {$previous_t + ($previous_e - $band) * ($t - $previous_t) / ($previous_e - $error)}]
        }
        set previous_t $t
        set previous_e $error
    }
    return [expr {$last_out - $start}]
}

# Largest distance from the final value inside the window: the step the amplifier made
proc stage::excursion {times values start stop} {
    set final [stage::value_at $times $values $stop]
    set largest [expr {abs([stage::value_at $times $values $start] - $final)}]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set largest [expr {max($largest, abs($v - $final))}]
    }
    return $largest
}

# Largest swing past the final value, on the side away from the value at start, in percent of the
# excursion; a step that never passes its final value reads 0
proc stage::overshoot_pct {times values start stop} {
    if {$stop <= $start} {
        error "overshoot window is empty"
    }
    set final [stage::value_at $times $values $stop]
    set initial [stage::value_at $times $values $start]
    if {abs($final - $initial) < 1e-6} {
        error "the window holds no step"
    }
    set direction [expr {$final > $initial ? 1.0 : -1.0}]
    set beyond 0.0
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set beyond [expr {max($beyond, $direction * ($v - $final))}]
    }
    return [expr {100.0 * $beyond / [stage::excursion $times $values $start $stop]}]
}

# RESIDUE

# Ideal residue 2*vin - D*vref, with D from the two comparator outputs
proc stage::decision {dhi dlo} {
    if {$dhi && !$dlo} {
        error "thermometer code broken: dhi set with dlo clear"
    }
    return [expr {$dhi ? 1 : ($dlo ? 0 : -1)}]
}

proc stage::ideal_residue {vin vref decision} {
    return [expr {2.0 * $vin - $decision * $vref}]
}

# Worst magnitude of a list, so that an error of either sign counts
proc stage::worst_magnitude {values} {
    if {![llength $values]} {
        error "no values to judge"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Gain error of the stage from pairs of settled residues, in percent
proc stage::gain_error_pct {pairs} {
    set errors {}
    foreach pair $pairs {
        lassign $pair measured_a measured_b ideal_a ideal_b
        set ideal_span [expr {$ideal_a - $ideal_b}]
        if {abs($ideal_span) < 1e-6} {
            error "pair has no ideal span"
        }
        lappend errors [expr {100.0 * (($measured_a - $measured_b) / $ideal_span - 1.0)}]
    }
    return [stage::worst_magnitude $errors]
}

# Average supply power over a window, from the supply current (into the source's positive node)
proc stage::power_mw {times currents supply start stop} {
    set energy 0.0
    set previous_t $start
    set previous_i [stage::value_at $times $currents $start]
    foreach t $times i $currents {
        if {$t <= $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set energy [expr {$energy + 0.5 * ($i + $previous_i) * ($t - $previous_t)}]
        set previous_t $t
        set previous_i $i
    }
    set last_i [stage::value_at $times $currents $stop]
    set energy [expr {$energy + 0.5 * ($last_i + $previous_i) * ($stop - $previous_t)}]
    return [expr {-1e3 * $supply * $energy / ($stop - $start)}]
}

# CONVERSIONS

proc stage::first_after {times time} {
    foreach t [lsort -real $times] {
        if {$t > $time} {
            return $t
        }
    }
    return ""
}

# Amplify windows as {p2 rising, p2e falling, p2 falling}, whole windows only
proc stage::amplify_windows {data} {
    set times [stage::column $data time]
    set half [expr {0.5 * [lindex [stage::column $data v(vdd)] end]}]
    set rising [stage::crossings $times [stage::column $data v(p2)] $half rise]
    set early_falls [stage::crossings $times [stage::column $data v(p2e)] $half fall]
    set falls [stage::crossings $times [stage::column $data v(p2)] $half fall]
    set windows {}
    foreach rise $rising {
        set early [stage::first_after $early_falls $rise]
        set late [stage::first_after $falls $rise]
        if {$early eq "" || $late eq ""} {
            continue
        }
        lappend windows [list $rise $early $late]
    }
    if {![llength $windows]} {
        error "no whole amplify phase found"
    }
    return $windows
}

# Differential and common-mode output, input and decision of one window
proc stage::conversion {data window} {
    lassign $window rise early fall
    set times [stage::column $data time]
    set half [expr {0.5 * [lindex [stage::column $data v(vdd)] end]}]
    set sample [expr {$rise + 0.5 * ($early - $rise)}]
    set dhi [expr {[stage::value_at $times [stage::column $data v(dhi)] $sample] > $half}]
    set dlo [expr {[stage::value_at $times [stage::column $data v(dlo)] $sample] > $half}]
    set vin [expr {[stage::value_at $times [stage::column $data v(sinp)] $rise]
                   - [stage::value_at $times [stage::column $data v(sinn)] $rise]}]
    set vref [expr {[stage::value_at $times [stage::column $data v(vrefp)] $rise]
                    - [stage::value_at $times [stage::column $data v(vrefn)] $rise]}]
    return [dict create vin $vin vref $vref decision [stage::decision $dhi $dlo]]
}

# Expected code of an input against the nominal thresholds at plus and minus vref/4
proc stage::expected_decision {vin vref} {
    set threshold [expr {0.25 * $vref}]
    return [expr {$vin > $threshold ? 1 : ($vin < -$threshold ? -1 : 0)}]
}
