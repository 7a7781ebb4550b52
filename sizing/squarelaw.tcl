namespace eval squarelaw {
    variable output [file join $::sizing_dir ota_sizes_squarelaw.txt]

    # Strong inversion as the square law takes it: measured gm/ID of 10 /V or less, so the pair's
    # overdrive floor is 2/10 = 0.2 V. The fit runs down to device::fit_min (4 /V).
    variable strong_max 10.0           ;# 1/V
    variable overdrive_floor 0.2       ;# V
    variable current_step 1e-6         ;# A at tt in the input device
    variable current_max 5e-3          ;# A
}

# DEVICE FIT

# Points from the gm/ID peak towards strong inversion with gm/ID between fit_min and strong_max
proc squarelaw::fit_points {sweep} {
    variable strong_max
    set ratios [lmap current [dict get $sweep id] conductance [dict get $sweep gm] {
        expr {$current > 0 ? $conductance / $current : 0.0}
    }]
    set peak 0
    for {set index 1} {$index < [llength $ratios]} {incr index} {
        if {[lindex $ratios $index] > [lindex $ratios $peak]} {
            set peak $index
        }
    }
    set points {}
    for {set index $peak} {$index < [llength $ratios]} {incr index} {
        set ratio [lindex $ratios $index]
        if {$ratio <= $strong_max && $ratio >= $device::fit_min} {
            lappend points $index
        }
    }
    return $points
}

# k' (A/V^2) and Vt (V) of I = (k'/2)(W/L)(Vgs - Vt)^2, from a straight line through sqrt(I/W)
# against Vgs over the strong-inversion points; error is the worst relative error of I there
proc squarelaw::fit {sweep length} {
    set points [fit_points $sweep]
    if {[llength $points] < 8} {
        error "sweep has [llength $points] points in strong inversion, at least 8 wanted"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach index $points {
        set x [lindex [dict get $sweep vgs] $index]
        set y [expr {sqrt([lindex [dict get $sweep id] $index] / $device::sweep_width)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope <= 0.0} {
        error "sweep current does not rise with the gate voltage in strong inversion"
    }
    set threshold [expr {-($sy - $slope * $sx) / $n / $slope}]
    set law [dict create kprime [expr {2.0 * $length * $slope * $slope}] vt $threshold]
    set worst 0.0
    foreach index $points {
        set measured [expr {[lindex [dict get $sweep id] $index] / $device::sweep_width}]
        set model [current $law $length [lindex [dict get $sweep vgs] $index]]
        set worst [expr {max($worst, abs($model - $measured) / $measured)}]
    }
    dict set law error $worst
    dict set law points $n
    return $law
}

# Current per um of W at a gate voltage
proc squarelaw::current {law length vgs} {
    set overdrive [expr {max(0.0, $vgs - [dict get $law vt])}]
    return [expr {0.5 * [dict get $law kprime] / $length * $overdrive * $overdrive}]
}

proc squarelaw::overdrive {law width length current} {
    return [expr {sqrt(2.0 * $current * $length / ([dict get $law kprime] * $width))}]
}

proc squarelaw::width_for {law length current overdrive} {
    return [expr {2.0 * $current * $length / ([dict get $law kprime] * $overdrive * $overdrive)}]
}

# Adds the square-law fit of every type and length to each corner as laws
proc squarelaw::fit_corners {fits} {
    dict for {name corner} $fits {
        dict for {type by_length} [dict get $corner sweeps] {
            dict for {length sweep} $by_length {
                dict set fits $name laws $type $length [fit $sweep $length]
            }
        }
    }
    return $fits
}

# CURRENTS AND SIZES

# tt currents at an input current, in the charge-sheet design's proportions
proc squarelaw::currents {input} {
    set scale [expr {$input / [dict get $sizing::currents M1]}]
    return [dict map {name current} $sizing::currents {expr {$current * $scale}}]
}

# Every device but the pair and the sinks at its overdrive rule, at the sizing corner
proc squarelaw::size_sources {corner currents} {
    set sizes {}
    set branch [ota::branch_currents $corner [dict replace $currents M10 0.0]]
    dict for {name target} $sizing::vdsat_targets {
        set type [dict get $sizing::types $name]
        set length [dict get $sizing::lengths $name]
        set width [width_for [dict get $corner laws $type $length] $length [dict get $branch $name] $target]
        lassign [sizing::fingers $name $width [dict get $sizing::finger_steps $name]] width count
        dict set sizes $name [list $type $width $length $count]
    }
    dict set sizes M10 [sizing::size_fixed_sink $sizes]
    set count [expr {round([lindex [dict get $sizes M10] 3] * $sizing::cmfb_ratio)}]
    lassign [sizing::fingers M12 [expr {$count * [dict get $sizing::finger_widths M12]}]] width count
    dict set sizes M12 [list [dict get $sizing::types M12] $width [dict get $sizing::lengths M12] $count]
    return $sizes
}

# Widest pair that keeps the overdrive floor at the settling corners, and narrowest that keeps the tail
# margin at every corner
proc squarelaw::pair_bounds {sizes fits currents} {
    variable overdrive_floor
    set length [dict get $sizing::lengths M1]
    lassign [dict get $sizes M3] type tail_width tail_length
    set widest Inf
    set narrowest 0.0
    dict for {name corner} $fits {
        set branch [ota::branch_currents $corner $currents]
        set input [dict get $branch M1]
        set law [dict get $corner laws nfet $length]
        if {$name in {ss_hot ss_cold}} {
            set widest [expr {min($widest, [width_for $law $length $input $overdrive_floor])}]
        }
        set tail_overdrive [overdrive [dict get $corner laws $type $tail_length] $tail_width $tail_length \
            [dict get $branch M3]]
        set room [expr {$ota::vcmi - $ota::body_shift - [dict get $law vt] - $tail_overdrive - $sizing::tail_margin_min}]
        if {$room <= 0.0} {
            error [format "at %s the pair's threshold leaves no overdrive above the tail (%.3f V)" $name $room]
        }
        set narrowest [expr {max($narrowest, [width_for $law $length $input $room])}]
    }
    return [list $widest $narrowest]
}

# Pair fingers under a rule. floor: the widest pair at the overdrive floor, the tail left out.
# headroom: the same where the tail margin allows it, else the narrowest pair that keeps the margin,
# which is the pair nearest strong inversion.
proc squarelaw::pair_fingers {sizes fits currents rule} {
    lassign [pair_bounds $sizes $fits $currents] widest narrowest
    set finger [dict get $sizing::finger_widths M1]
    set most [expr {max(4, int(floor($widest / $finger / 4 + 1e-9)) * 4)}]
    if {$rule eq "floor"} {
        return [list $most floor]
    }
    set least [expr {max(4, int(ceil($narrowest / $finger / 4 - 1e-9)) * 4)}]
    if {$most >= $least} {
        return [list $most floor]
    }
    return [list $least tail]
}

proc squarelaw::size_at {input fits rule} {
    set currents [currents $input]
    set sizes [size_sources [dict get $fits $sizing::sizing_corner] $currents]
    set currents [sizing::model_currents $sizes $currents]
    lassign [pair_fingers $sizes $fits $currents $rule] count bound
    set width [format %.2f [expr {$count * [dict get $sizing::finger_widths M1]}]]
    dict set sizes M1 [list nfet $width [dict get $sizing::lengths M1] $count]
    return [list $sizes $currents $bound]
}

# The least input current whose sizes settle within sizing::settle_max at ss_hot and ss_cold in the
# square-law model. Under headroom every corner keeps the tail margin; under floor the pair keeps its
# overdrive floor at ss_hot and ss_cold.
proc squarelaw::size {fits {rule headroom}} {
    variable current_step
    variable current_max
    variable overdrive_floor
    for {set step 20} {$step * $current_step <= $current_max} {incr step} {
        set input [expr {$step * $current_step}]
        lassign [size_at $input $fits $rule] sizes currents bound
        sizing::check_split $sizes $fits $currents
        set good 1
        dict for {name corner} $fits {
            set figures [evaluate $sizes $corner $currents]
            if {$rule eq "headroom" && [dict get $figures tail_margin_v] < $sizing::tail_margin_min} {
                set good 0
            }
            if {$name in {ss_hot ss_cold}} {
                if {[dict get $figures settle_ns] > $sizing::settle_max} {
                    set good 0
                }
                if {$rule eq "floor" && [dict get $figures pair_overdrive_v] < $overdrive_floor - 1e-9} {
                    set good 0
                }
            }
        }
        if {$good} {
            return [dict create sizes $sizes currents $currents rule $bound]
        }
    }
    error [format "no input current up to %.1f mA settles within %.1f ns in the square-law model" \
        [expr {$current_max * 1e3}] $sizing::settle_max]
}

# CORNER FIGURES

# First-order settling: slewing on the tail, then tau ln(dV_lin/eps) with tau = 1/omega_u
proc squarelaw::evaluate {sizes corner currents} {
    set branch [ota::branch_currents $corner $currents]
    set overdrives {}
    foreach name {M1 M3 M4 M6 M8 M10 M12} {
        lassign [dict get $sizes $name] type width length
        dict set overdrives $name [overdrive [dict get $corner laws $type $length] $width $length \
            [dict get $branch $name]]
    }

    # Capacitances from the sweep at each device's current density, as in the charge-sheet model
    set points {}
    foreach name {M1 M6 M8} {
        lassign [dict get $sizes $name] type width length
        set sweep [dict get $corner sweeps $type $length]
        set density [expr {[dict get $branch $name] / $width}]
        foreach column {cgg cjd cgdo} key {cgg cj cgdo} {
            dict set points $name $key [expr {[device::lookup $sweep $column $density] * $width}]
        }
    }
    lassign [ota::network [dict get $corner cap] $points] unit beta load

    set input [dict get $branch M1]
    set gm [expr {2.0 * $input / [dict get $overdrives M1]}]
    set omega_u [expr {$beta * $gm / $load}]
    set tau [expr {1.0 / $omega_u}]
    set tail [dict get $branch M3]
    set linear_step [expr {min($ota::step, $tail / ($beta * $gm))}]
    set slewing [expr {$tau * ($ota::step / $linear_step - 1.0)}]
    set linear [expr {$tau * max(0.0, log($linear_step / $ota::band))}]

    set threshold [dict get $corner laws nfet [dict get $sizing::lengths M1] vt]
    set tail_v [expr {$ota::vcmi - $ota::body_shift - $threshold - [dict get $overdrives M1]}]
    return [dict create \
        settle_ns [expr {($ota::dac_delay + $slewing + $linear) * 1e9}] \
        slewing_ns [expr {$slewing * 1e9}] \
        linear_ns [expr {$linear * 1e9}] \
        tau_ns [expr {$tau * 1e9}] \
        gm_ms [expr {$gm * 1e3}] \
        beta $beta \
        load_pf [expr {$load * 1e12}] \
        tail_ua [expr {$tail * 1e6}] \
        overdrive_mv [dict map {name value} $overdrives {expr {round($value * 1e3)}}] \
        pair_overdrive_v [dict get $overdrives M1] \
        tail_v $tail_v \
        tail_margin_v [expr {$tail_v - [dict get $overdrives M3]}] \
        headroom_n_v [expr {[dict get $overdrives M8] + max([dict get $overdrives M10], [dict get $overdrives M12]) + 0.05}] \
        headroom_p_v [expr {[dict get $overdrives M4] + [dict get $overdrives M6] + 0.05}]]
}

# OUTPUT

proc squarelaw::write_sizes {path result floor fits} {
    variable overdrive_floor
    set sizes [dict get $result sizes]
    set currents [dict get $result currents]
    set lines [list "# Generated by sizing/sizing.tcl; regenerate with: tclsh sizing/sizing.tcl" \
        "# Square-law sizing of the OTA for comparison with sizing/ota_sizes.txt; no product cell carries it" \
        "# NAME W L NF (um)"]
    lappend lines {*}[sizing::device_lines $sizes]
    lappend lines "# tt currents (uA): [join [dict values [dict map {name current} $currents {
        format {%s %.1f} $name [expr {$current * 1e6}]
    }]]]"
    if {[dict get $result rule] eq "floor"} {
        lappend lines [format "# The pair keeps %.2f V of overdrive at ss_hot and ss_cold" $overdrive_floor]
    } else {
        lappend lines [format "# The pair is as near its %.2f V overdrive floor as %.2f V across the tail allows" \
            $overdrive_floor $sizing::tail_margin_min]
    }
    set floor_currents [dict get $floor currents]
    set floor_figures [dict map {name corner} $fits {evaluate [dict get $floor sizes] $corner $floor_currents}]
    lassign [dict get $floor sizes M1] type width length count
    lappend lines [format "# Held at %.2f V at ss_hot and ss_cold with the tail margin left out, the pair takes %.1f uA at tt\
        on %s um in %d fingers," $overdrive_floor [expr {[dict get $floor_currents M1] * 1e6}] $width $count]
    lappend lines [format "# settles in %.1f and %.1f ns at ss_hot and ss_cold, and leaves a tail margin of %.3f V at tt and\
        %.3f V at ss_hot_rlow" [dict get $floor_figures ss_hot settle_ns] [dict get $floor_figures ss_cold settle_ns] \
        [dict get $floor_figures tt tail_margin_v] [dict get $floor_figures ss_hot_rlow tail_margin_v]]
    lappend lines "# Square-law model figures per corner: I = (k'/2)(W/L)(Vgs - Vt)^2 with k' and Vt fitted at that corner,"
    lappend lines "# first-order settling T = t_dac + t_slew + tau ln(dV_lin/eps) with tau = 1/omega_u"
    lappend lines "# corner      settle_ns slew_ns tau_ns gm_ms tail_ua vov1_v tail_margin_v"
    foreach name [dict keys $fits] {
        set figures [evaluate $sizes [dict get $fits $name] $currents]
        lappend lines [format "# %-11s %9.1f %7.1f %6.2f %5.2f %7.1f %6.3f %13.3f" $name \
            [dict get $figures settle_ns] [dict get $figures slewing_ns] [dict get $figures tau_ns] \
            [dict get $figures gm_ms] [dict get $figures tail_ua] [dict get $figures pair_overdrive_v] \
            [dict get $figures tail_margin_v]]
    }
    set hot [evaluate $sizes [dict get $fits $sizing::sizing_corner] $currents]
    lappend lines [format "# headroom at %s in the square-law model: NMOS stack %.3f V, PMOS stack %.3f V" \
        $sizing::sizing_corner [dict get $hot headroom_n_v] [dict get $hot headroom_p_v]]

    # The same sizes in the charge-sheet model, which carries the non-dominant pole
    lappend lines "# The same sizes in the charge-sheet model of sizing/ota.tcl"
    lappend lines "# corner      settle_ns tau_env_ns  r    pm_deg gm_ms"
    foreach name [dict keys $fits] {
        set figures [ota::evaluate $sizes [dict get $fits $name] $currents]
        lappend lines [format "# %-11s %9.1f %10.2f %5.2f %6.1f %5.2f" $name [dict get $figures settle_ns] \
            [dict get $figures tau_env_ns] [dict get $figures r] [dict get $figures pm_deg] [dict get $figures gm_ms]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Current of each device in uA from a "# tt currents (uA):" line, empty when the file has none
proc squarelaw::read_currents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^# tt currents \(uA\):(.*)$} $text -> fields]} {
        return {}
    }
    set currents {}
    set fields [regexp -all -inline {\S+} $fields]
    if {![llength $fields] || [llength $fields] % 2} {
        error "sizes file $path has a garbled current line"
    }
    foreach {name value} $fields {
        if {![regexp {^M\d+$} $name] || ![string is double -strict $value] || $value <= 0} {
            error "sizes file $path has a garbled current line at '$name $value'"
        }
        dict set currents $name $value
    }
    return $currents
}
