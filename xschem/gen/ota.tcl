source [file join [file dirname [info script]] sch.tcl]

set sizes [sch::read_sizes [file join [file dirname [info script]] .. .. sizing ota_sizes.txt]]
foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13} {
    if {![dict exists $sizes $name]} {
        error "sizing/ota_sizes.txt has no $name"
    }
}
foreach {copy original} {M2 M1 M5 M4 M7 M6 M9 M8 M11 M10 M13 M12} {
    if {[dict get $sizes $copy] ne [dict get $sizes $original]} {
        error "$copy differs from $original in sizing/ota_sizes.txt"
    }
}

proc device {type name x y drain gate source body note} {
    lassign [dict get $::sizes $name] width length count
    sch::fet $type $name $x $y [sch::number $width] [sch::number $length] $count $drain $gate $source $body $note
}

sch::start
set y -600
foreach port {vdd vss inp inn outp outn cmc vbn vbp vcn vcp} kind {iopin iopin ipin ipin opin opin ipin ipin ipin ipin ipin} {
    sch::pin $kind $port -400 $y
    incr y 40
}

# PMOS SOURCES AND CASCODES
device pfet M4 0 0 fp vbp vdd vdd "source 540 uA, L 2 and 2 ID/gm of 0.22 V at ss_hot_rlow for output resistance"
device pfet M5 420 0 fn vbp vdd vdd "matched to M4"
device pfet M6 0 260 outn vcp fp fp "cascode at 2 ID/gm of 0.20 V at ss_hot_rlow, body on source so vcp stays above vss at ss_cold"
device pfet M7 420 260 outp vcp fn fn "matched to M6"

# INPUT PAIR AND TAIL
device nfet M1 840 260 fp inp tail vss "input pair, 20 fingers; a wider gate adds to Cp and raises the gain error at ss_hot_rlow"
device nfet M2 1260 260 fn inn tail vss "matched to M1"
device nfet M3 1050 520 tail vbn vss vss "tail 520 uA, L 2 and 2 ID/gm of 0.15 V at ss_hot_rlow, saturated under the pair and copied exactly by the vbcm replica"

# NMOS CASCODES AND SINKS
device nfet M8 0 520 outn vcn sn vss "cascode, L 2 and 2 ID/gm of 0.16 V at ss_hot_rlow so the outputs can reach 0.5 V"
device nfet M9 420 520 outp vcn sp vss "matched to M8"
device nfet M10 0 780 sn vbn vss vss "fixed sink, a copy of the tail at its own density and finger width"
device nfet M11 420 780 sp vbn vss vss "matched to M10"
device nfet M12 840 780 sn cmc vss vss "CMFB sink for the rest of the branch, 2 um fingers so its gate stays near the sense caps"
device nfet M13 1260 780 sp cmc vss vss "matched to M12"

sch::write [lindex $argv 0]
