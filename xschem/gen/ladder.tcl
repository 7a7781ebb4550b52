source [file join [file dirname [info script]] sch.tcl]

set length 4
set tapcap 10

sch::start
set x 0
foreach port {vss vrefp vrefn thp thn} kind {iopin ipin ipin opin opin} {
    sch::pin $kind $port $x -400
    incr x 60
}

# SEGMENTS
# eight equal segments from vrefn up to vrefp; thn and thp are the third and fifth taps
set nodes {vrefn tap1 tap2 thn tap4 thp tap6 tap7 vrefp}
for {set index 1} {$index <= 8} {incr index} {
    set lower [lindex $nodes [expr {$index - 1}]]
    set upper [lindex $nodes $index]
    sch::rpoly R$index [expr {200 * $index}] 0 0.69 $length $upper $lower vss [expr {$index == 1 ? "one segment, 62.5 mV" : ""}]
}

# TAP CAPACITORS
sch::mim CT1 400 300 $tapcap thp vss "200 fF, holds the threshold against latch kickback"
sch::mim CT2 700 300 $tapcap thn vss

sch::write [lindex $argv 0]
