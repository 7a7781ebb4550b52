namespace eval ota {
    variable boltzmann 1.380649e-23
    variable step 1.0                  ;# V, differential output step
    variable band [expr {1.0 / 5120}]  ;# V, settling band
    variable dac_delay 1.5e-9          ;# s, phase 2 edge to reference switches closed
    variable flip_resistance 200.0     ;# ohm, feedback switch at ss, 1.62 V, -40 C, in series with Cf
    variable load_resistance 60.0      ;# ohm, next stage's sampling switch at ff_cold, in series with its caps
    variable cap_unit 1.3e-12          ;# F, Cs and Cf each
    variable misc_load 0.45e-12        ;# F, CMFB sense cap, switch junctions and wires on each output
    variable cap_factor {nom 1.0 high 1.114 low 0.886}
    variable parasitic {nom 0.27e-12 high 0.30e-12 low 0.24e-12}
    variable vcm 0.75                  ;# V, output common mode
    variable vcmi 0.95                 ;# V, input common mode
    variable swing 0.25                ;# V, output excursion per leg at full-scale residue
    variable body_shift 0.04           ;# V, input threshold rise with the source at the tail
}

# SETTLING

# Linear settling time of the two-pole loop from an error of start down to band
proc ota::linear_time {omega_u omega_nd start band} {
    set ratio [expr {$band / $start}]
    if {$ratio >= 1.0} {
        return 0.0
    }
    set zeta [expr {0.5 * sqrt($omega_nd / $omega_u)}]
    set natural [expr {sqrt($omega_u * $omega_nd)}]
    if {$zeta < 1.0} {
        set sigma [expr {$zeta * $natural}]
        set peak [expr {1.0 / sqrt(1.0 - $zeta * $zeta)}]
        return [expr {max(0.0, log($peak / $ratio) / $sigma)}]
    }

    # Overdamped and critical error falls monotonically; find its crossing
    set high [expr {1.0 / $omega_u}]
    while {[step_error $omega_u $omega_nd $high] > $ratio} {
        set high [expr {2.0 * $high}]
    }
    set low 0.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[step_error $omega_u $omega_nd $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Normalized step error of the closed loop s^2 + omega_nd*s + omega_u*omega_nd (zeta >= 1)
proc ota::step_error {omega_u omega_nd time} {
    set root [expr {sqrt(max(0.0, 0.25 * $omega_nd * $omega_nd - $omega_u * $omega_nd))}]
    set slow [expr {0.5 * $omega_nd - $root}]
    set fast [expr {0.5 * $omega_nd + $root}]
    if {$fast - $slow < 1e-9 * $fast} {
        return [expr {(1.0 + $slow * $time) * exp(-$slow * $time)}]
    }
    return [expr {($fast * exp(-$slow * $time) - $slow * exp(-$fast * $time)) / ($fast - $slow)}]
}

# Phase margin in degrees of omega_u/s times the listed real poles and left-half-plane zeros
proc ota::phase_margin {omega_u poles {zeros {}}} {
    set low [expr {$omega_u * 1e-3}]
    set high [expr {$omega_u * 10.0}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$omega_u / $middle}]
        foreach pole $poles {
            set magnitude [expr {$magnitude / sqrt(1.0 + ($middle / $pole) ** 2)}]
        }
        foreach zero $zeros {
            set magnitude [expr {$magnitude * sqrt(1.0 + ($middle / $zero) ** 2)}]
        }
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 90.0
    foreach pole $poles {
        set phase [expr {$phase + atan($high / $pole) * 180.0 / acos(-1)}]
    }
    foreach zero $zeros {
        set phase [expr {$phase - atan($high / $zero) * 180.0 / acos(-1)}]
    }
    return [expr {180.0 - $phase}]
}

# DEVICES

# gm, capacitances and gds of one device at its current (A), width (um) and drain voltage, in SI units
proc ota::device_point {fit sweep width current vds} {
    set density [expr {$current / $width}]
    return [dict create \
        gm [expr {[device::gm $fit $density] * $width}] \
        gamma [device::gamma $fit $density] \
        vdsat [expr {2.0 * $current / ([device::gm $fit $density] * $width)}] \
        vgs [device::vgs_at $sweep $density] \
        cgg [expr {[device::lookup $sweep cgg $density] * $width}] \
        cj [expr {[device::lookup $sweep cjd $density] * $width}] \
        cgdo [expr {[device::lookup $sweep cgdo $density] * $width}] \
        vds $vds \
        current $current \
        gds [expr {[device::gds_at $sweep $density $vds] * $width}]]
}

# Branch currents at a corner from the tt currents and the tail and source factors of the bias.
# The fixed sink M10 shares vbn with the tail, so it follows the tail factor, and the CMFB sink M12 takes the rest.
proc ota::branch_currents {corner currents} {
    set tail [dict get $corner tail]
    set source [dict get $corner source]
    set input [expr {[dict get $currents M1] * $tail}]
    set branch [expr {[dict get $currents M4] * $source - $input}]
    if {$branch <= 0.0} {
        error "the PMOS sources leave no current for the output branches"
    }
    set fixed [expr {[dict get $currents M10] * $tail}]
    set rest [expr {$branch - $fixed}]
    if {$rest <= 0.0} {
        error [format "the fixed sink takes %.1f uA of the %.1f uA branch, leaving no current for the CMFB sink" \
            [expr {$fixed * 1e6}] [expr {$branch * 1e6}]]
    }
    return [dict create M1 $input M3 [expr {[dict get $currents M3] * $tail}] \
        M4 [expr {[dict get $currents M4] * $source}] M6 $branch M8 $branch M10 $fixed M12 $rest]
}

# The tail sits one input Vgs below vcmi; the sweep has the source on the bulk, so body effect is left out
proc ota::tail_voltage {sizes corner currents} {
    variable vcmi
    variable swing
    variable body_shift
    lassign [dict get $sizes M1] type width length
    set current [dict get [branch_currents $corner $currents] M1]
    set vgs [device::vgs_at [dict get $corner sweeps $type $length] [expr {$current / $width}]]
    return [expr {$vcmi - $vgs - $body_shift}]
}

# Tail voltage above the 2 ID/gm of M3
proc ota::tail_margin {sizes corner currents} {
    lassign [dict get $sizes M3] type width length
    set density [expr {[dict get [branch_currents $corner $currents] M3] / $width}]
    set vdsat [expr {2.0 / [device::gm_over_id [dict get $corner fits $type $length] $density]}]
    return [expr {[tail_voltage $sizes $corner $currents] - $vdsat}]
}

# Half-circuit gain with one output at the given voltage; only the cascodes see the output move
proc ota::output_gain {sizes corner points fold sink output} {
    set gds {}
    foreach name {M6 M8} vds [list [expr {$fold - $output}] [expr {$output - $sink}]] {
        lassign [dict get $sizes $name] type width length
        set density [expr {[dict get $points $name current] / $width}]
        dict set gds $name [expr {[device::gds_at [dict get $corner sweeps $type $length] $density $vds] * $width}]
    }
    set down [expr {(1.0 + [dict get $points M8 gm] / [dict get $gds M8]) \
        / ([dict get $points M10 gds] + [dict get $points M12 gds])}]
    set up [expr {(1.0 + [dict get $points M6 gm] / [dict get $gds M6]) \
        / ([dict get $points M4 gds] + [dict get $points M1 gds])}]
    return [expr {[dict get $points M1 gm] * $up * $down / ($up + $down)}]
}

# Capacitor unit, feedback factor and load at a cap corner, from the Cgg of M1 and the output
# junctions and overlaps of M6 and M8 in points
proc ota::network {cap points} {
    variable cap_unit
    variable cap_factor
    variable parasitic
    variable misc_load
    set unit [expr {$cap_unit * [dict get $cap_factor $cap]}]
    set beta [expr {$unit / (2.0 * $unit + [dict get $parasitic $cap] + [dict get $points M1 cgg])}]
    set junctions [expr {[dict get $points M6 cj] + [dict get $points M6 cgdo] + [dict get $points M8 cj] \
        + [dict get $points M8 cgdo]}]
    set load [expr {2.0 * $unit + $unit * (1.0 - $beta) + $misc_load + $junctions}]
    return [list $unit $beta $load]
}

# CORNER FIGURES

# sizes: name -> {type W L nf}; corner: dict of fits, sweeps and the sizing::corners fields
proc ota::evaluate {sizes corner currents} {
    variable step
    variable band
    variable dac_delay
    variable flip_resistance
    variable load_resistance
    variable parasitic
    variable boltzmann

    variable vcm
    variable vcmi
    variable swing

    set branch [branch_currents $corner $currents]
    set tail_v [tail_voltage $sizes $corner $currents]
    set vdd [dict get $corner vdd]
    set fold [expr {$vdd - [dict get $corner source_drop]}]
    set drains [dict create M1 [expr {$fold - $tail_v}] M3 $tail_v M4 [dict get $corner source_drop] \
        M6 [expr {$fold - $vcm}] M8 [expr {$vcm - [dict get $corner sink_drop]}] M10 [dict get $corner sink_drop] \
        M12 [dict get $corner sink_drop]]
    set points {}
    foreach name {M1 M3 M4 M6 M8 M10 M12} {
        lassign [dict get $sizes $name] type width length
        dict set points $name [device_point [dict get $corner fits $type $length] \
            [dict get $corner sweeps $type $length] $width [dict get $branch $name] [dict get $drains $name]]
    }
    set input [dict get $points M1]

    # Feedback network
    set cap [dict get $corner cap]
    lassign [network $cap $points] unit beta load
    set gm [dict get $input gm]
    set omega_u [expr {$beta * $gm / $load}]
    set tau [expr {1.0 / $omega_u}]

    # Non-dominant poles. M6 has its body on its source, so its source junction is shorted, its drain
    # junction and gate-drain overlap sit on the output, and the folding node sees the rest of its gate.
    set folding [expr {[dict get $points M6 gm] / ([dict get $points M6 cgg] - [dict get $points M6 cgdo] \
        + [dict get $points M4 cj] + [dict get $points M4 cgdo] + [dict get $input cj] + [dict get $input cgdo])}]
    set cascode [expr {[dict get $points M8 gm] / ([dict get $points M8 cgg] + [dict get $points M8 cj] \
        + [dict get $points M10 cj] + [dict get $points M10 cgdo] + [dict get $points M12 cj] \
        + [dict get $points M12 cgdo])}]
    # The feedback switch and Cf give a pole; the next stage's switch in series with its caps gives the load
    # a zero, which settling leaves out so that r stays on the safe side
    set switch [expr {1.0 / ($flip_resistance * $unit)}]
    set zero [expr {1.0 / ($load_resistance * 2.0 * $unit)}]
    set poles [list $folding $switch]
    set omega_nd [expr {1.0 / (1.0 / $folding + 1.0 / $switch)}]

    # Slewing, then the second-order envelope
    set tail [dict get $branch M3]
    set linear_step [expr {min($step, $tail / ($beta * $gm))}]
    set slewing [expr {$tau * ($step / $linear_step - 1.0)}]
    set linear [linear_time $omega_u $omega_nd $linear_step $band]
    set tau_env [expr {$linear / log($linear_step / $band)}]

    # Noise, differential at the output
    set kt [expr {$boltzmann * ([dict get $corner temp] + 273.15)}]
    set sampled [expr {2.0 * $kt * (2.0 * $unit + [dict get $parasitic $cap]) / ($unit * $unit)}]
    set factor [expr {1.0 + ([dict get $points M4 gamma] * [dict get $points M4 gm] \
        + [dict get $points M10 gamma] * [dict get $points M10 gm] \
        + [dict get $points M12 gamma] * [dict get $points M12 gm]) / ([dict get $input gamma] * $gm)}]
    set amplify [expr {2.0 * $kt * [dict get $input gamma] * $factor / ($beta * $load)}]

    # Gain, every gds at its own drain voltage; the chord gain is the harmonic mean over the swing
    set sink [dict get $corner sink_drop]
    set gain [expr {20.0 * log10([output_gain $sizes $corner $points $fold $sink $vcm])}]
    set steps 10
    set inverse 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set output [expr {$vcm + $swing * (2.0 * $k / $steps - 1.0)}]
        set weight [expr {($k == 0 || $k == $steps) ? 0.5 : 1.0}]
        set inverse [expr {$inverse + $weight / [output_gain $sizes $corner $points $fold $sink $output] / $steps}]
    }
    set chord [expr {-20.0 * log10($inverse)}]

    return [dict create \
        gm_ms [expr {$gm * 1e3}] \
        tail_ua [expr {$tail * 1e6}] \
        beta $beta \
        load_pf [expr {$load * 1e12}] \
        tau_ns [expr {$tau * 1e9}] \
        linear_step_v $linear_step \
        slewing_ns [expr {$slewing * 1e9}] \
        linear_ns [expr {$linear * 1e9}] \
        tau_env_ns [expr {$tau_env * 1e9}] \
        settle_ns [expr {($dac_delay + $slewing + $linear) * 1e9}] \
        unity_mhz [expr {$omega_u / (2e6 * acos(-1))}] \
        folding_mhz [expr {$folding / (2e6 * acos(-1))}] \
        cascode_mhz [expr {$cascode / (2e6 * acos(-1))}] \
        switch_mhz [expr {$switch / (2e6 * acos(-1))}] \
        r [expr {$omega_nd / $omega_u}] \
        pm_deg [phase_margin $omega_u $poles [list $zero]] \
        noise_v2 [expr {$sampled + $amplify}] \
        noise_factor $factor \
        gain_db $gain \
        chord_db $chord \
        vdsat_mv [dict map {name point} $points {expr {round([dict get $point vdsat] * 1e3)}}] \
        vds_mv [dict map {name point} $points {expr {round([dict get $point vds] * 1e3)}}] \
        gm_gds [dict map {name point} $points {expr {round([dict get $point gm] / [dict get $point gds])}}] \
        tail_v $tail_v \
        tail_margin_v [expr {$tail_v - [dict get $points M3 vdsat]}] \
        headroom_n_v [expr {[dict get $points M8 vdsat] \
            + max([dict get $points M10 vdsat], [dict get $points M12 vdsat]) + 0.05}] \
        headroom_p_v [expr {[dict get $points M4 vdsat] + [dict get $points M6 vdsat] + 0.05}]]
}
