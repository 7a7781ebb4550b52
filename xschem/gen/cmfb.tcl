source [file join [file dirname [info script]] sch.tcl]

sch::start
set y -600
foreach port {vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b} kind {iopin iopin ipin ipin ipin ipin opin ipin ipin ipin ipin} {
    sch::pin $kind $port -400 $y
    incr y 40
}

# SENSE AND REFRESH CAPACITORS
sch::mim C1 0 0 6 cmc outp "sense cap, about 80 fF"
sch::mim C2 420 0 6 cmc outn "sense cap, about 80 fF"
sch::mim C3 840 0 4 bp ap "refresh cap, half the sense cap"
sch::mim C4 1260 0 4 bn an "refresh cap, half the sense cap"

# TRANSMISSION GATES
set index 0
foreach {node other on onb} {ap vcm p1 p1b  ap outp p2 p2b  bp vbcm p1 p1b  bp cmc p2 p2b
                             an vcm p1 p1b  an outn p2 p2b  bn vbcm p1 p1b  bn cmc p2 p2b} {
    set x [expr {420 * ($index % 4)}]
    set y [expr {300 + 260 * ($index / 4)}]
    set n [expr {2 * $index + 1}]
    set p [expr {2 * $index + 2}]
    sch::fet nfet M$n $x $y 1 0.15 1 $node $on $other vss [expr {$index == 0 ? "small switch, low charge on cmc" : "switch"}]
    sch::fet pfet M$p [expr {$x + 150}] $y 2 0.15 1 $other $onb $node vdd [expr {$index == 0 ? "twice the n width" : "switch"}]
    incr index
}

sch::wire C5 1700 0 5f cmc vss
sch::text "cmc to both sinks" 1700 80

sch::write [lindex $argv 0]
