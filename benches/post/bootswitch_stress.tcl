source [file join [file dirname [info script]] wave.tcl]

namespace eval bootswitch_stress {}

# Reads "supply V" and "device NAME VGS VGD" lines into a dict: supply and devices (name -> {vgs vgd})
proc bootswitch_stress::read {path} {
    if {![file exists $path]} {
        error "stress file $path is missing"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set result [dict create devices {}]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        switch -- [lindex $fields 0] {
            supply {
                if {[llength $fields] != 2} {
                    error "stress file $path, line $number: '$line' is not 'supply V'"
                }
                dict set result supply [lindex $fields 1]
            }
            device {
                if {[llength $fields] != 4} {
                    error "stress file $path, line $number: '$line' is not 'device NAME VGS VGD'"
                }
                dict set result devices [lindex $fields 1] [lrange $fields 2 3]
            }
            default {
                error "stress file $path, line $number: '$line' is neither a supply nor a device line"
            }
        }
        foreach value [lrange $fields [expr {[lindex $fields 0] eq "device" ? 2 : 1}] end] {
            if {![string is double -strict $value] || $value < 0} {
                error "stress file $path, line $number: '$value' is not a voltage magnitude"
            }
        }
    }
    if {![dict exists $result supply]} {
        error "stress file $path has no supply line"
    }
    if {![dict size [dict get $result devices]]} {
        error "stress file $path has no devices"
    }
    return $result
}

# Figures of a run, with the device that sets the overstress
proc bootswitch_stress::figures {stress} {
    set supply [dict get $stress supply]
    set worst_name {}
    set worst -1.0
    set largest_gs 0.0
    set largest_gd 0.0
    dict for {name voltages} [dict get $stress devices] {
        lassign $voltages gate_source gate_drain
        set largest_gs [expr {max($largest_gs, $gate_source)}]
        set largest_gd [expr {max($largest_gd, $gate_drain)}]
        set larger [expr {max($gate_source, $gate_drain)}]
        if {$larger > $worst} {
            set worst $larger
            set worst_name $name
        }
    }
    return [dict create \
        overstress_mv [expr {1e3 * ($worst - $supply)}] \
        gate_source_v $largest_gs \
        gate_drain_v $largest_gd \
        worst_device $worst_name]
}

if {[info exists ::env(SIGNOFF_DIR)] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set figures [bootswitch_stress::figures [bootswitch_stress::read [file join $::env(SIGNOFF_DIR) stress.txt]]]
    puts stderr "largest device voltage in [dict get $figures worst_device]"
    foreach name {overstress_mv gate_source_v gate_drain_v} {
        wave::figure $name [dict get $figures $name]
    }
}
