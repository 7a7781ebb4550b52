source [file join [file dirname [info script]] wave.tcl]

namespace eval offset {}

# Decisions from the two outputs: 1 when outp is high, 0 when outn is high
proc offset::decisions {high low} {
    set swing 0.0
    foreach value [concat $high $low] {
        set swing [expr {max($swing, abs($value))}]
    }
    set result {}
    set index 0
    foreach plus $high minus $low {
        if {abs($plus - $minus) < $swing / 2} {
            error "sample $index has no decision (outp $plus, outn $minus)"
        }
        lappend result [expr {$plus > $minus}]
        incr index
    }
    return $result
}

# Input-referred offset in mV: the input where the decision flips, less the threshold there
proc offset::offset {data} {
    foreach name {vin vth dp dn} {
        if {![dict exists $data $name]} {
            error "ramp data has no vector $name"
        }
    }
    set vin [dict get $data vin]
    set vth [dict get $data vth]
    set decided [decisions [dict get $data dp] [dict get $data dn]]
    set count [llength $decided]
    if {$count < 3} {
        error "ramp data has only $count samples"
    }

    set first [lindex $decided 0]
    set last [lindex $decided end]
    if {$first == $last} {
        error "the decision never flips within the ramp"
    }
    set rising [expr {[lindex $vin end] > [lindex $vin 0]}]
    if {$last != $rising} {
        error "the decision flips against the ramp, so the outputs are swapped"
    }

    # first and last change; a clean comparator changes once
    set early [lsearch -exact $decided $last]
    set late [lindex [lsearch -exact -all $decided $first] end]
    set lower [expr {$early - 1}]
    set upper [expr {$late + 1}]
    set flip [expr {([lindex $vin $lower] + [lindex $vin $early] + [lindex $vin $late] + [lindex $vin $upper]) / 4.0}]
    set threshold [expr {([lindex $vth $lower] + [lindex $vth $early] + [lindex $vth $late] + [lindex $vth $upper]) / 4.0}]
    if {abs([lindex $vin $upper] - [lindex $vin $lower]) > 0.005} {
        error "the decision chatters over [format %.1f [expr {1000 * abs([lindex $vin $upper] - [lindex $vin $lower])}]] mV"
    }
    return [expr {1000.0 * ($flip - $threshold)}]
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        wave::figure offset_mv [offset::offset [wave::read [file join $::env(SIGNOFF_DIR) ramp.txt]]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
