source [file join [file dirname [info script]] sch.tcl]

proc inverter {name x y input output wn wp {note {}}} {
    sch::fet pfet ${name}P $x $y $wp 0.15 1 $output $input vdd vdd $note
    sch::fet nfet ${name}N $x [expr {$y + 160}] $wn 0.15 1 $output $input vss vss
}

proc nand {name x y inputs output wn wp {note {}}} {
    set count [llength $inputs]
    set index 0
    foreach input $inputs {
        sch::fet pfet ${name}P$index [expr {$x + 200 * $index}] $y $wp 0.15 1 $output $input vdd vdd [expr {$index == 0 ? $note : ""}]
        set upper [expr {$index == 0 ? $output : "${name}_stack$index"}]
        set lower [expr {$index == $count - 1 ? "vss" : "${name}_stack[expr {$index + 1}]"}]
        sch::fet nfet ${name}N$index $x [expr {$y + 160 * ($index + 1)}] [expr {$wn * $count}] 0.15 1 $upper $input $lower vss
        incr index
    }
}

sch::start
set x 0
foreach port {vdd vss hi hib lo lob p2 selp selpb seln selnb selz selzb dhi dlo} kind {iopin iopin ipin ipin ipin ipin ipin opin opin opin opin opin opin opin opin} {
    sch::pin $kind $port $x -400
    incr x 60
}

# REFERENCE SELECTS
nand MSP 0 0 {p2 hi} selpb 1 2 "drives two bootstrap gates"
inverter MIP 600 0 selpb selp 2 4 "drives the vrefn switch, about 40 fF"
nand MSN 0 600 {p2 lob} selnb 1 2
inverter MIN 600 600 selnb seln 2 4
nand MSZ 0 1200 {p2 lo hib} selzb 1 2
inverter MIZ 600 1200 selzb selz 2 4

# THERMOMETER OUTPUTS
inverter MHA 0 2000 hi dhi_bar 0.5 1
inverter MHB 300 2000 dhi_bar dhi 1 2
inverter MLA 0 2400 lo dlo_bar 0.5 1
inverter MLB 300 2400 dlo_bar dlo 1 2

# WIRE LOADS
set index 1
foreach net {selp selpb seln selnb selz selzb} {
    sch::wire CW$index 1200 [expr {($index - 1) * 120}] 10f $net vss
    incr index
}

sch::write [lindex $argv 0]
