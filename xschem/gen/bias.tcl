source [file join [file dirname [info script]] sch.tcl]

# An optional second argument names another sizes file, for a variant of the OTA outside the product
set sizes_path [file join [file dirname [info script]] .. .. sizing ota_sizes.txt]
if {[llength $argv] > 1} {
    set sizes_path [lindex $argv 1]
}
set sizes [sch::read_sizes $sizes_path]

# OTA currents at tt in uA, as the sizing script designs them or as the sizes file states them;
# M10 and M12 split the folded branch
source [file join [file dirname [info script]] .. .. sizing sizing.tcl]
set design [squarelaw::read_currents $sizes_path]
if {![dict size $design]} {
    set design [dict map {name current} $sizing::currents {expr {$current * 1e6}}]
}

# Replica of an OTA device at its current density and finger width; currents in uA
proc replica {name current} {
    lassign [dict get $::sizes $name] width length count
    set scaled [expr {$width * $current / [dict get $::design $name]}]
    set fingers [expr {max(1, round($scaled / ($width / $count)))}]
    return [list [sch::number $scaled] [sch::number $length] $fingers]
}

# Whole fingers of an OTA device nearest its density at the given current
proc cascode {name current} {
    lassign [dict get $::sizes $name] width length count
    set fingers [expr {max(1, round($count * $current / [dict get $::design $name]))}]
    return [list [sch::number [expr {$width / $count * $fingers}]] [sch::number $length] $fingers]
}

# Whole fingers of an OTA device
proc share {name fingers} {
    lassign [dict get $::sizes $name] width length count
    return [list [sch::number [expr {$width / $count * $fingers}]] [sch::number $length] $fingers]
}

# Finger count of the replica's share of an OTA device split in the given number of parts
proc whole {name parts} {
    return [expr {[lindex [dict get $::sizes $name] 2] * $::shares / $parts}]
}

proc device {type name size drain gate source body note} {
    lassign $size width length count
    sch::fet $type $name [expr {420 * $::column}] [expr {260 * $::row}] $width $length $count $drain $gate $source $body $note
    if {[incr ::column] == 5} {
        set ::column 0
        incr ::row
    }
}

sch::start
set y -600
foreach port {vdd vss vbn vbp vcn vcp vbcm} kind {iopin iopin opin opin opin opin opin} {
    sch::pin $kind $port -400 $y
    incr y 40
}
set column 0
set row 0
set mirror {8 2 2}
set unit {4 2 1}

# CONSTANT-GM CORE
device pfet M1 $mirror pc pc vdd vdd "core mirror, 10 uA at tt"
device pfet M2 $mirror nb pc vdd vdd "core mirror, 10 uA at tt"
device nfet M3 $unit nb nb vss vss "core diode, unit device"
device nfet M4 {16 2 4} pc nb nr vss "four units, K = 4 sets gm = 1/R"

# START-UP
device pfet M5 {0.42 10 1} st vss vdd vdd "weak pull-up, about 1 uA"
device nfet M6 {1 1 1} st nb vss vss "pulls st low once the core runs"
device nfet M7 {1 1 1} pc st vss vss "kicks the core mirror on"

# VBN
# The tail and sink gates on vbn and the cascode gates on vcn are 10 to 20 pF, so these branches run at
# three core currents to keep the start-up at ss_cold inside 5 us
device pfet M8 {24 2 6} vbn pc vdd vdd "three core currents"
device nfet M9 [replica M3 30] vbn vbn vss vss "M3 density at 30 uA"

# VBP
# The M4 and M5 gates on vbp are about 60 pF, and at one core current the OTA started 2.5 us after the
# core at tt, so this branch runs at four core currents
device nfet M10 {16 2 4} vbp nb vss vss "four core currents"
device pfet M11 [replica M4 40] pm vbp vdd vdd "M4 density at 40 uA"
device pfet M12 [replica M6 40] vbp vcp pm pm "M6 density, sets the M11 drain like M4"

# VCP
# The M6 and M7 gates couple the folding nodes onto vcp while the pair slews, and the output CM
# follows any vcp error. Four core currents and C2 keep the kick near 15 mV and its recovery short.
device nfet M13 {16 2 4} vcp nb vss vss "four core currents, lowers the vcp impedance"
device pfet M14 [replica M6 40] vcp vcp cpt cpt "M6 density at 40 uA, R2 sets the M4 drain drop"

# VCN
device pfet M15 {24 2 6} vcn pc vdd vdd "three core currents"
device nfet M16 [replica M8 30] vcn vcn cnr vss "M8 density, R3 sets the M10 drain"

# VBCM REPLICA OF AN OUTPUT BRANCH
# The replica copies a share of an output branch with whole fingers of the OTA's own devices. The kit's
# models give a device of other finger width or few fingers up to 4% more or less current per width, and
# a replica off by that put vbcm 8.8 mV off at ss_cold, which the stage's output CM doubles.
# The replica's mismatch sets most of the output CM spread, because the current errors of M17, M19 and
# M22 reach vbcm through the small gm of M21. It takes two twelfths of a branch for that reason.
set parts $sizing::replica_share
set shares 2
foreach {name count} [list M4 $parts M3 [expr {2 * $parts}] M10 $parts M12 $parts] {
    if {[lindex [dict get $sizes $name] 2] % $count} {
        error "$name needs a multiple of $count fingers for the vbcm replica"
    }
}
set branch [expr {[dict get $design M4] * $shares / $parts}]
device pfet M17 [share M4 [whole M4 $parts]] rf vbp vdd vdd "M4 at the replica share"
device pfet M18 [cascode M6 $branch] vbcm vcp rf rf "near M6 density at the M17 current"
device nfet M19 [share M3 [whole M3 [expr {2 * $parts}]]] rs vbn vss vss "input current of the share, drain on rs near the tail voltage"
device nfet M20 [cascode M8 $branch] vbcm vcn rs vss "near M8 density at the M17 current"
device nfet M21 [share M12 [whole M12 $parts]] rs vbcm vss vss "M12 share, its gate is vbcm"
device nfet M22 [share M10 [whole M10 $parts]] rs vbn vss vss "M10 share"

# RESISTORS
sch::rpoly R1 0 1400 1 26 nr vss vss "core resistor, 10 uA at tt"
sch::rpoly R2 420 1400 0.35 24 vdd cpt vss "one of four strips at 40 uA, 0.23 V drop at tt and 0.28 V at ss_hot for the M4 drain"
sch::rpoly R4 420 1700 0.35 24 vdd cpt vss "matched to R2"
sch::rpoly R5 840 1700 0.35 24 vdd cpt vss "matched to R2"
sch::rpoly R6 1260 1700 0.35 24 vdd cpt vss "matched to R2"
sch::rpoly R3 840 1400 0.35 21 cnr vss vss "one of three strips at 30 uA, sets the M10 drain at 0.20 V at tt, 0.30 V at ss_hot_rlow"
sch::rpoly R7 840 2000 0.35 21 cnr vss vss "matched to R3"
sch::rpoly R8 1260 2000 0.35 21 cnr vss vss "matched to R3"

# DECOUPLING
sch::mim C1 1260 1400 22 vbcm vss "about 1 pF, takes the charge the cmc reset switch leaves on vbcm"
sch::mim C2 1680 1400 50 vcp vdd "about 5 pF to vdd, holds vcp while the folding nodes swing"

sch::write [lindex $argv 0]
