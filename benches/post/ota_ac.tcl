source [file join [file dirname [info script]] wave.tcl]

namespace eval ota_ac {
    variable vcm 0.75
    variable cm_limit 0.010    ;# V, output CM error allowed
    variable chord_span 1.0    ;# V, differential, 0.25 V per leg either side of vcm
}

# Magnitude in dB of the first point, the lowest frequency of the sweep
proc ota_ac::dc_gain_db {real imag} {
    if {![llength $real] || [llength $real] != [llength $imag]} {
        error "gain vectors are empty or of unequal length"
    }
    set magnitude [expr {hypot([lindex $real 0], [lindex $imag 0])}]
    if {$magnitude <= 0.0} {
        error "gain at the first frequency is zero"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Frequency where the magnitude first falls through 1, interpolated on log scales
proc ota_ac::unity_frequency {frequency real imag} {
    set previous {}
    foreach f $frequency re $real im $imag {
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne {}} {
            lassign $previous f0 m0
            if {$m0 >= 1.0 && $magnitude < 1.0} {
                set fraction [expr {log($m0) / (log($m0) - log($magnitude))}]
                return [expr {exp(log($f0) + $fraction * (log($f) - log($f0)))}]
            }
        }
        set previous [list $f $magnitude]
    }
    error "gain never falls through unity"
}

# Input where the output first crosses the level, linear between points
proc ota_ac::crossing {input output level} {
    set previous {}
    foreach x $input y $output {
        if {$previous ne {}} {
            lassign $previous x0 y0
            if {($y0 - $level) * ($y - $level) <= 0.0 && $y != $y0} {
                return [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous [list $x $y]
    }
    error "output never reaches $level V"
}

# Chord gain in dB between the differential outputs -span/2 and +span/2
proc ota_ac::chord_gain_db {input output span} {
    set low [crossing $input $output [expr {-0.5 * $span}]]
    set high [crossing $input $output [expr {0.5 * $span}]]
    if {$high == $low} {
        error "no input step between the chord ends"
    }
    return [expr {20.0 * log10(abs($span / ($high - $low)))}]
}

# Returns the CM error in mV, failing beyond the limit
proc ota_ac::cm_error_mv {cm vcm limit} {
    set error [expr {$cm - $vcm}]
    if {abs($error) > $limit} {
        error [format "output CM %.4f V is %.1f mV from vcm" $cm [expr {1e3 * $error}]]
    }
    return [expr {1e3 * $error}]
}

# Supply currents of the OTA and the bias cell at the operating point in uA, and their power in mW
proc ota_ac::supply {op} {
    set values {}
    foreach name {supply_v ota_supply bias_supply} {
        if {![dict exists $op $name]} {
            error "operating point has no $name"
        }
        set value [lindex [dict get $op $name] 0]
        if {$value <= 0.0} {
            error "operating point gives $name = $value, which must be positive"
        }
        lappend values $value
    }
    lassign $values supply ota bias
    return [dict create ota_supply_ua [expr {1e6 * $ota}] bias_supply_ua [expr {1e6 * $bias}] \
        ota_bias_power_mw [expr {1e3 * $supply * ($ota + $bias)}]]
}

proc ota_ac::main {folder} {
    set op [wave::read [file join $folder op.txt]]
    set cm [lindex [dict get $op out_cm] 0]
    wave::figure out_cm_v $cm
    wave::figure out_cm_err_mv [cm_error_mv $cm $ota_ac::vcm $ota_ac::cm_limit]
    dict for {name value} [supply $op] {
        wave::figure $name $value
    }

    set ac [wave::read [file join $folder ac.txt]]
    set real [dict get $ac gain_re]
    set imag [dict get $ac gain_im]
    wave::figure dc_gain_db [dc_gain_db $real $imag]
    wave::figure gbw_mhz [expr {1e-6 * [unity_frequency [dict get $ac frequency] $real $imag]}]

    set dc [wave::read [file join $folder dc.txt]]
    wave::figure chord_gain_db [chord_gain_db [dict get $dc v-sweep] [dict get $dc out_diff] $ota_ac::chord_span]
}

if {[info exists ::env(SIGNOFF_DIR)] && [info script] eq $::argv0} {
    if {[catch {ota_ac::main $::env(SIGNOFF_DIR)} message]} {
        puts stderr "ota_ac: $message"
        exit 1
    }
}
