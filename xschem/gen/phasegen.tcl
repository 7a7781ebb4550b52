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
nand MNB 600 400 clkb p1b_late start2 "phase 2 side"

# DECISION DELAY
# The comparators clocked by p1b still need about 1.5 ns at ss, -40 C with a 1.98 V supply, where
# the gates alone leave 1.2 ns before p2 rises. The added delay is an RC rather than more gates,
# because gate delay at ss, -40 C grows about 1.75 times from 1.98 to 1.62 V, and the p2 window
# would lose that much more.
sch::text "DECISION DELAY" 1200 300
sch::rpoly RD 1200 400 0.35 10 p1b p1b_ramp vss "about 10 kOhm, with CD 0.4 ns to half the supply"
sch::mim CD 1400 400 5 p1b_ramp vss "about 60 fF, independent of the supply"
inverter MLA 1600 400 p1b_ramp p1_late 0.42 0.84 0.15 "minimum size, squares up the ramp"
inverter MLB 1800 400 p1_late p1b_late 0.42 0.84 0.15 "minimum size, drives one NAND input"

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
