source [file join [file dirname [info script]] sch.tcl]

proc inverter {name x y input output wn wp l {note {}}} {
    sch::fet pfet ${name}P $x $y $wp $l 1 $output $input vdd vdd $note
    sch::fet nfet ${name}N $x [expr {$y + 160}] $wn $l 1 $output $input vss vss
}

proc nand {name x y a b output {note {}}} {
    sch::fet pfet ${name}PA $x $y 1 0.15 1 $output $a vdd vdd $note
    sch::fet pfet ${name}PB [expr {$x + 200}] $y 1 0.15 1 $output $b vdd vdd
    sch::fet nfet ${name}NA $x [expr {$y + 160}] 1 0.15 1 $output $a ${name}_stack vss
    sch::fet nfet ${name}NB $x [expr {$y + 320}] 1 0.15 1 ${name}_stack $b vss vss
}

# the two-stage output driver; the last inverter is sized for about 250 fF of line
proc driver {name x y input output {note {}}} {
    inverter ${name}A $x $y $input ${name}_pre 1 2 0.15 $note
    inverter ${name}B [expr {$x + 200}] $y ${name}_pre $output 4 8 0.15
}

sch::start
set x 0
foreach port {vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb} kind {iopin iopin ipin opin opin opin opin opin opin opin opin} {
    sch::pin $kind $port $x -400
    incr x 60
}

# CLOCK INPUT
inverter MCK 0 0 clk clkb 1 2 0.15

# NON-OVERLAP LATCH
# each side waits for the other side's driven complement, so the gap holds whatever the line load
sch::text "NON-OVERLAP LATCH" 0 300
nand MNA 0 400 clk p2b start1 "phase 1 side"
nand MNB 600 400 clkb p1b start2 "phase 2 side"

# DELAY CHAINS AND DRIVERS
set y 1000
foreach phase {1 2} {
    sch::text "PHASE $phase" 0 [expr {$y - 100}]
    set previous start$phase
    set stage 1
    set x 0
    foreach node [list chain${phase}a chain${phase}b chain${phase}c chain${phase}d] {
        inverter MD${phase}$stage $x $y $previous $node 0.42 0.84 0.5 [expr {$stage == 1 ? "long L sets the stage delay" : ""}]
        set previous $node
        incr stage
        incr x 200
    }
    driver MO${phase}E [expr {$x + 200}] $y chain${phase}a p${phase}e
    driver MO${phase}F [expr {$x + 600}] $y chain${phase}b p${phase}eb
    driver MO${phase}M [expr {$x + 1000}] $y chain${phase}c p$phase
    driver MO${phase}C [expr {$x + 1400}] $y chain${phase}d p${phase}b
    incr y 600
}

# WIRE LOADS
set index 1
foreach net {p1 p1b p1e p1eb p2 p2b p2e p2eb} {
    sch::wire CW$index 3000 [expr {($index - 1) * 120}] 20f $net vss
    incr index
}

sch::write [lindex $argv 0]
