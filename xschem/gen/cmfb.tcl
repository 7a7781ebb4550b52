source [file join [file dirname [info script]] sch.tcl]

sch::start
set y -600
foreach port {vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b} kind {iopin iopin ipin ipin ipin ipin opin ipin ipin ipin ipin} {
    sch::pin $kind $port -400 $y
    incr y 40
}

# SENSE CAPACITORS
sch::mim C1 0 0 18 cmc outp "sense cap, about 660 fF, near the M12 and M13 gates so that cmc follows half the output CM"
sch::mim C2 420 0 18 cmc outn "sense cap, about 660 fF"
sch::text "in phase 1 cmc is reset to vbcm with the outputs at vcm, so the sense caps get their whole charge every cycle" 0 120

# CMC RESET
sch::fet nfet M1 0 300 8 0.15 2 cmc p1 vbcm vss "four times the old 2 um switch (60 kOhm at ss, 1.62 V, -40 C), clears 0.1 V on cmc within phase 1"
sch::fet pfet M2 150 300 16 0.15 4 vbcm p1b cmc vdd "twice the n width"

# CHARGE CANCELLATION
sch::text "half-size dummies take back the channel charge that M1 and M2 leave on cmc as they open" 420 200
sch::fet nfet M3 420 300 4 0.15 1 cmc p1b cmc vss "half of M1"
sch::fet pfet M4 570 300 8 0.15 2 cmc p1 cmc vdd "half of M2"

sch::write [lindex $argv 0]
