source [file join [file dirname [info script]] sch.tcl]

sch::start
set x 0
foreach port {vdd vss vinp vinn vrefp vrefn vcm vcmi xp xn outp outn p1 p1b p1e p1eb p2 p2b selp selpb seln selnb selz selzb} \
        kind {iopin iopin ipin ipin ipin ipin ipin ipin iopin iopin iopin iopin ipin ipin ipin ipin ipin ipin ipin ipin ipin ipin ipin ipin} {
    sch::pin $kind $port $x -400
    incr x 60
}

# CAPACITORS
sch::text "CAPACITORS" 0 -200
set x 0
foreach side {p n} {
    sch::mim CS$side $x 0 25.3 x$side bs$side "1.3 pF for kT/C noise, same geometry as every CS and CF"
    sch::mim CF$side [expr {$x + 400}] 0 25.3 x$side bf$side ""
    incr x 800
}

# SAMPLING
set y 400
foreach side {p n} {
    set gate [sch::bootstrap in$side 0 $y p1 p1b vin$side 10.5 "170 fF, gate boost 0.8 vdd"]
    sch::fet nfet MIS$side 1400 $y 8 0.15 2 bs$side $gate vin$side vss "sampling tau with the 500 Ohm source under 1.5 ns"
    sch::fet nfet MIF$side 1600 $y 8 0.15 2 bf$side $gate vin$side vss
    incr y 400
}
set gate [sch::bootstrap top 0 $y p1e p1eb vcmi 8 "130 fF"]
sch::fet nfet MTp 1400 $y 4 0.15 1 xp $gate vcmi vss "small, its injection lands on the summing node"
sch::fet nfet MTn 1600 $y 4 0.15 1 xn $gate vcmi vss
incr y 400
set gate [sch::bootstrap reset 0 $y p1 p1b vcm 12.5 "320 fF for two switches"]
sch::fet nfet MRp 1400 $y 12 0.15 2 outp $gate vcm vss "output reset, sinks the ota's unbalanced current in phase 1"
sch::fet nfet MRn 1600 $y 12 0.15 2 outn $gate vcm vss

# FEEDBACK AND REFERENCE SWITCHES
incr y 400
foreach side {p n} {
    set gate [sch::bootstrap flip$side 0 $y p2 p2b out$side 9 "170 fF"]
    sch::fet nfet MF$side 1400 $y 12 0.15 2 bf$side $gate out$side vss "Ron 100 Ohm at ss, 1.62 V, -40 C"
    incr y 400
}
set gate [sch::bootstrap highp 0 $y selp selpb vrefp 9 "170 fF"]
sch::fet nfet MPp 1400 $y 12 0.15 2 bsp $gate vrefp vss "Ron 100 Ohm at ss, 1.62 V, -40 C"
sch::fet nfet MPn 1600 $y 16 0.15 2 bsn selp vrefn vss "plain nfet, vrefn is low enough"
incr y 400
set gate [sch::bootstrap highn 0 $y seln selnb vrefp 9 "170 fF"]
sch::fet nfet MNn 1400 $y 12 0.15 2 bsn $gate vrefp vss
sch::fet nfet MNp 1600 $y 16 0.15 2 bsp seln vrefn vss
incr y 400
set gate [sch::bootstrap zero 0 $y selz selzb vcm 12.5 "320 fF for two switches"]
sch::fet nfet MZp 1400 $y 12 0.15 2 bsp $gate vcm vss
sch::fet nfet MZn 1600 $y 12 0.15 2 bsn $gate vcm vss

# WIRE LOADS
set x 2200
set index 1
foreach {net value} {xp 10f xn 10f outp 15f outn 15f p1 20f p1b 20f p1e 10f p1eb 10f p2 10f p2b 10f selp 10f selpb 10f seln 10f selnb 10f selz 10f selzb 10f} {
    sch::wire CW$index $x [expr {($index - 1) * 120}] $value $net vss
    incr index
}

sch::write [lindex $argv 0]
