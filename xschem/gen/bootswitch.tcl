source [file join [file dirname [info script]] sch.tcl]

sch::start
set y -600
foreach port {vdd vss in out ck ckb} kind {iopin iopin iopin iopin ipin ipin} {
    sch::pin $kind $port -400 $y
    incr y 40
}

# BOOST CAPACITOR
# Charged to vdd while the switch is open; in the on phase its bottom follows the input and its top drives the gate
sch::mim CB 0 0 9 boost base "about 165 fF, about six times the gate load, so the gate rides 0.8 vdd above in"

# CHARGE AND DISCHARGE
sch::fet pfet MC 300 0 2 0.15 1 boost gate vdd boost "recharges the capacitor from vdd while the gate is low"
sch::fet nfet MB 300 300 4 0.15 1 base ckb vss vss "pulls the bottom plate down ahead of the gate as the switch opens"
sch::fet nfet MX 600 300 2 0.15 1 gate vdd middle vss "cascode keeps the discharge device under vdd"
sch::fet nfet MD 900 300 2 0.15 1 middle ckb vss vss

# GATE DRIVE
sch::fet pfet MG 600 0 4 0.15 1 gate drive boost boost
sch::fet pfet MH 900 0 1 0.15 1 drive ck vdd vdd
sch::fet nfet ML 1200 0 1 0.15 1 drive ck base vss
sch::fet nfet MK 1500 0 1 0.15 1 drive gate base vss "holds MG on once the gate is up"
sch::fet nfet MI 1200 300 2 0.15 1 in gate base vss "puts the input on the capacitor's bottom plate"
sch::fet nfet MJ 1500 300 0.42 0.5 1 in ck base vss "weak, lifts the bottom plate toward the input while MI waits for the gate, against a dip below vss"

# SWITCH
sch::fet nfet MS 0 600 8 0.15 2 out gate in vss "the sampling switch, 8 um, whose Ron against the next stage's caps also filters the amplifier's noise"

sch::write [lindex $argv 0]
sch::write_symbol [file rootname [lindex $argv 0]].sym bootswitch {vdd vss in out ck ckb}
