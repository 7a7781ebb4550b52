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
# Each bootstrapped switch is one or two bootswitch cells, the gate riding above the node on the in pin.
# Two cells in parallel make the 16 um switches of the phase 2 paths, where Ron adds a pole in the loop.
set y 400
foreach side {p n} {
    sch::cell bootswitch XSS$side 0 $y [list vdd vss vin$side bs$side p1 p1b] "sampling tau with the 500 Ohm source near 2 ns"
    sch::cell bootswitch XSF$side 400 $y [list vdd vss vin$side bf$side p1 p1b]
    sch::cell bootswitch XT$side 800 $y [list vdd vss vcmi x$side p1e p1eb] "top plates open first, so the sample is taken here"
    incr y 300
}
foreach half {a b} {
    foreach side {p n} {
        sch::cell bootswitch XR$side$half 0 $y [list vdd vss vcm out$side p1 p1b] "output reset, sinks the ota's unbalanced current in phase 1"
        sch::cell bootswitch XF$side$half 400 $y [list vdd vss out$side bf$side p2 p2b] "flip, in the loop"
        sch::cell bootswitch XZ$side$half 800 $y [list vdd vss vcm bs$side selz selzb]
        incr y 300
    }
}

# REFERENCE SWITCHES
foreach half {a b} {
    sch::cell bootswitch XPp$half 0 $y [list vdd vss vrefp bsp selp selpb]
    sch::cell bootswitch XNn$half 400 $y [list vdd vss vrefp bsn seln selnb]
    incr y 300
}
sch::fet nfet MPn 0 $y 16 0.15 2 bsn selp vrefn vss "plain nfet, vrefn is low enough"
sch::fet nfet MNp 400 $y 16 0.15 2 bsp seln vrefn vss

# WIRE LOADS
set x 2200
set index 1
foreach {net value} {xp 10f xn 10f outp 15f outn 15f p1 20f p1b 20f p1e 10f p1eb 10f p2 10f p2b 10f selp 10f selpb 10f seln 10f selnb 10f selz 10f selzb 10f} {
    sch::wire CW$index $x [expr {($index - 1) * 120}] $value $net vss
    incr index
}

sch::write [lindex $argv 0]
