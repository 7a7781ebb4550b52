source [file join [file dirname [info script]] wave.tcl]

namespace eval loop {
    variable vcm 0.75
    variable cm_limit 0.010    ;# V
    variable ron_limit 10.0    ;# % between bench and clocked copy
}

# COMPLEX NUMBERS AS {re im}
proc loop::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
proc loop::double_injection {tv ti} {
    lassign [multiply $tv $ti] pr pi
    lassign $tv vr vi
    lassign $ti ir ii
    divide [list [expr {$pr - 1.0}] $pi] [list [expr {$vr + $ir + 2.0}] [expr {$vi + $ii}]]
}

# Loop gain per frequency from the two runs. The voltage run gives the returned voltage at the OTA side
# over the injected side, Tv = -v_ota/v_load. The current run injects a unit current at the OTA output
# and gives the current into the load through the series source, Ti = -(1 + i_probe)/i_probe.
proc loop::loop_gain {ota_re ota_im load_re load_im probe_re probe_im} {
    set count [llength $ota_re]
    foreach vector [list $ota_im $load_re $load_im $probe_re $probe_im] {
        if {[llength $vector] != $count || !$count} {
            error "loop vectors are empty or of unequal length"
        }
    }
    set gains {}
    foreach or $ota_re oi $ota_im lr $load_re li $load_im pr $probe_re pi $probe_im {
        set tv [divide [list [expr {-$or}] [expr {-$oi}]] [list $lr $li]]
        set ti [divide [list [expr {-1.0 - $pr}] [expr {-$pi}]] [list $pr $pi]]
        lappend gains [double_injection $tv $ti]
    }
    return $gains
}

# Phase margin in degrees at the first fall of |T| through 1; the phase is unwrapped from the first point
proc loop::phase_margin {frequency gains} {
    if {[llength $frequency] != [llength $gains] || [llength $frequency] < 2} {
        error "frequency and gain vectors are short or of unequal length"
    }
    set pi [expr {acos(-1)}]
    set unwrapped {}
    set offset 0.0
    set last {}
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last ne {}} {
            while {$phase + $offset - $last > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $last < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set last [expr {$phase + $offset}]
        lappend unwrapped $last
    }
    lassign [lindex $gains 0] re im
    if {hypot($re, $im) <= 1.0} {
        error "loop gain is below unity at the first frequency"
    }
    for {set k 1} {$k < [llength $gains]} {incr k} {
        lassign [lindex $gains $k-1] r0 i0
        lassign [lindex $gains $k] r1 i1
        set m0 [expr {hypot($r0, $i0)}]
        set m1 [expr {hypot($r1, $i1)}]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $unwrapped $k-1]
            set p1 [lindex $unwrapped $k]
            set f0 [lindex $frequency $k-1]
            set f1 [lindex $frequency $k]
            set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            return [list [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}] $crossing]
        }
    }
    error "loop gain never falls through unity"
}

# BOOTSTRAPPED SWITCHES
# Returns {name bench_ohm stage_ohm} per switch and the worst difference in percent
proc loop::switches {data} {
    variable ron_limit
    if {![dict exists $data supply]} {
        error "switch data have no supply"
    }
    set supply [lindex [dict get $data supply] 0]
    set holds 0
    set rows {}
    set worst 0.0
    foreach name [dict keys $data] {
        set value [lindex [dict get $data $name] 0]
        if {[string match hold_* $name] || [string match sample_* $name]} {
            if {$value < 0.5 * $supply || $value > $supply + 0.02} {
                error [format "boost voltage %s = %.4g V is outside 0.5 vdd to vdd" $name $value]
            }
            incr holds
        } elseif {[string match gds_* $name]} {
            set switch [string range $name 4 end]
            if {![dict exists $data stage_$name]} {
                error "switch $switch has no conductance from the clocked copy"
            }
            set stage [lindex [dict get $data stage_$name] 0]
            if {$value <= 0.0 || $stage <= 0.0} {
                error "switch $switch has no conductance"
            }
            set difference [expr {100.0 * abs($stage / $value - 1.0)}]
            if {$difference > $worst} {
                set worst $difference
            }
            lappend rows [list $switch [expr {1.0 / $value}] [expr {1.0 / $stage}]]
        }
    }
    if {!$holds || ![llength $rows]} {
        error "switch data have no boost voltages or no switches"
    }
    if {$worst > $ron_limit} {
        error [format "a switch differs by %.1f%% from the clocked copy" $worst]
    }
    list $rows $worst
}

proc loop::print_switches {folder} {
    lassign [switches [wave::read [file join $folder switches.txt]]] rows worst
    foreach row $rows {
        lassign $row name bench stage
        wave::figure ron_${name}_ohm $bench
        wave::figure ron_${name}_stage_ohm $stage
    }
    wave::figure ron_difference_pct $worst
}

# Frequencies and loop gains of one mode from its voltage and current runs
proc loop::gains {folder name} {
    set voltage [wave::read [file join $folder ${name}_voltage.txt]]
    set current [wave::read [file join $folder ${name}_current.txt]]
    set frequency [dict get $voltage frequency]
    if {$frequency ne [dict get $current frequency]} {
        error "$name runs have different frequencies"
    }
    list $frequency [loop_gain [dict get $voltage ota_re] [dict get $voltage ota_im] \
        [dict get $voltage load_re] [dict get $voltage load_im] \
        [dict get $current probe_re] [dict get $current probe_im]]
}

proc loop::mode {folder name} {
    phase_margin {*}[gains $folder $name]
}

proc loop::main {folder} {
    variable vcm
    variable cm_limit
    set op [wave::read [file join $folder op.txt]]
    set cm [lindex [dict get $op out_cm] 0]
    wave::figure out_cm_v $cm
    if {abs($cm - $vcm) > $cm_limit} {
        error [format "output CM %.4f V is %.1f mV from vcm" $cm [expr {1e3 * ($cm - $vcm)}]]
    }
    print_switches $folder
    lassign [mode $folder dm] margin crossing
    wave::figure dm_unity_mhz [expr {1e-6 * $crossing}]
    wave::figure dm_pm_deg $margin
    lassign [mode $folder cm] margin crossing
    wave::figure cm_unity_mhz [expr {1e-6 * $crossing}]
    wave::figure cm_pm_deg $margin
}

if {[info exists ::env(SIGNOFF_DIR)] && [info script] eq $::argv0} {
    if {[catch {loop::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
