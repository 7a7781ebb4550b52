source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval noise {
    variable vcm 0.75
    variable cm_limit 0.010    ;# V
    variable boltzmann 1.380649e-23
}

# Integral of the squared spectrum over frequency, trapezoidal in log frequency
proc noise::integrate {frequency spectrum} {
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $spectrum]} {
        error "noise spectrum is short or of unequal length"
    }
    set total 0.0
    set previous {}
    foreach f $frequency s $spectrum {
        if {$f <= 0.0} {
            error "noise frequency $f is not positive"
        }
        set density [expr {$s * $s * $f}]
        if {$previous ne {}} {
            lassign $previous f0 d0
            set total [expr {$total + 0.5 * ($d0 + $density) * log($f / $f0)}]
        }
        set previous [list $f $density]
    }
    return $total
}

# Feedback capacitance from the differential output for a unit differential current into the summing nodes
proc noise::feedback_capacitance {frequency re im} {
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "no output for the probe current"
    }
    expr {1.0 / (2.0 * acos(-1) * $frequency * $magnitude)}
}

# Capacitance per side on the top plates from the differential voltage for a unit differential current
proc noise::node_capacitance {frequency re im} {
    set norm [expr {$re * $re + $im * $im}]
    if {$norm <= 0.0} {
        error "no top-plate voltage for the probe current"
    }
    set capacitance [expr {-$im / $norm / (2.0 * acos(-1) * $frequency)}]
    if {$capacitance <= 0.0} {
        error "top-plate admittance is not capacitive"
    }
    return $capacitance
}

# Noise of shared + weight * top from the integrals of shared, top and their sum, which carries the
# correlation between the two
proc noise::weighted {shared top total weight} {
    set variance [expr {$shared + $weight * $weight * $top + $weight * ($total - $shared - $top)}]
    if {$shared <= 0.0 || $top <= 0.0 || $total <= 0.0 || $variance <= 0.0} {
        error "sampled noise is not positive"
    }
    return $variance
}

# kT (Cs + Cf + Cp) / Cf^2 for one side
proc noise::hand_formula {celsius node_capacitance feedback_capacitance} {
    variable boltzmann
    expr {$boltzmann * ($celsius + 273.15) * $node_capacitance / $feedback_capacitance ** 2}
}

# The larger of the sampled charge from .noise and the hand formula
proc noise::sampled_term {from_noise from_formula} {
    if {!($from_noise > 0.0) || !($from_formula > 0.0)} {
        error "sampled noise is not positive"
    }
    expr {max($from_noise, $from_formula)}
}

# Share of the total noise power that devices under one instance give, from a file of
# "name = rms" lines that ngspice's noise summary prints. A device's parts carry its name
# plus a suffix, so only names that extend no other listed name are summed.
proc noise::instance_share {path instance} {
    if {![file exists $path]} {
        error "noise summary $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "noise summary $path, line $row: '$line' is no figure"
        }
        dict set values $name $value
    }
    if {![dict exists $values onoise_total] || !([dict get $values onoise_total] > 0.0)} {
        error "noise summary $path has no onoise_total"
    }
    set prefix onoise_total.m.$instance.
    set names [lsearch -all -inline -glob [dict keys $values] $prefix*]
    if {![llength $names]} {
        error "noise summary $path has no device under $instance"
    }
    set power 0.0
    foreach name $names {
        set part 0
        foreach other $names {
            if {[string first $other. $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            set power [expr {$power + [dict get $values $name] ** 2}]
        }
    }
    expr {$power / [dict get $values onoise_total] ** 2}
}

proc noise::spectrum {folder name} {
    set data [wave::read [file join $folder ${name}_noise.txt]]
    integrate [dict get $data frequency] [dict get $data onoise_spectrum]
}

proc noise::probe {path names} {
    set data [wave::read $path]
    set values {}
    foreach name $names {
        lappend values [lindex [dict get $data $name] 0]
    }
    return $values
}

proc noise::main {folder celsius} {
    variable vcm
    variable cm_limit
    set cm [lindex [dict get [wave::read [file join $folder op.txt]] out_cm] 0]
    wave::figure out_cm_v $cm
    if {abs($cm - $vcm) > $cm_limit} {
        error [format "output CM %.4f V is %.1f mV from vcm" $cm [expr {1e3 * ($cm - $vcm)}]]
    }
    loop::print_switches $folder

    # CAPACITANCES
    set feedback [feedback_capacitance {*}[probe [file join $folder phase2_probe.txt] {frequency out_re out_im}]]
    set node [node_capacitance {*}[probe [file join $folder phase1_probe.txt] {frequency top_re top_im}]]
    set parasitic [expr {$node - 2.0 * $feedback}]
    if {$parasitic <= 0.0} {
        error [format "top-plate capacitance %.3g F is not above Cs + Cf" $node]
    }
    set weight [expr {$parasitic / $feedback}]
    wave::figure cf_pf [expr {1e12 * $feedback}]
    wave::figure top_plate_pf [expr {1e12 * $node}]
    wave::figure cp_pf [expr {1e12 * $parasitic}]

    # SAMPLED CHARGE
    set side [weighted [spectrum $folder side_shared] [spectrum $folder side_top] [spectrum $folder side_total] $weight]
    set sampled [weighted [spectrum $folder shared] [spectrum $folder top] [spectrum $folder total] $weight]
    set hand [expr {2.0 * [hand_formula $celsius $node $feedback]}]
    set sampled_term [sampled_term $sampled $hand]
    wave::figure sampled_side_v2 $side
    wave::figure sampled_hand_v2 $hand
    wave::figure sampled_noise_v2 $sampled
    wave::figure sampled_term_v2 $sampled_term

    # AMPLIFY PHASE, LESS THE NEXT STAGE'S OWN SWITCHES
    set whole [spectrum $folder phase2]
    set share [instance_share [file join $folder phase2_totals.txt] xload]
    if {$share >= 1.0} {
        error [format "the next stage gives %.3g of the amplify-phase noise" $share]
    }
    set amplify [expr {$whole * (1.0 - $share)}]
    wave::figure amplify_whole_v2 $whole
    wave::figure next_stage_switches_v2 [expr {$whole * $share}]
    wave::figure amplify_noise_v2 $amplify

    # TOTALS, ACROSS THE NEXT STAGE'S CAPS AND AT THE OTA OUTPUT
    set at_ota [spectrum $folder ota]
    wave::figure amplify_ota_v2 $at_ota
    wave::figure ota_out_noise_v2 [expr {$at_ota + $sampled_term}]
    wave::figure out_noise_v2 [expr {$amplify + $sampled_term}]
}

if {[info exists ::env(SIGNOFF_DIR)] && [info script] eq $::argv0} {
    if {[catch {noise::main $::env(SIGNOFF_DIR) $::env(SIGNOFF_TEMP)} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
