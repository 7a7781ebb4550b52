source [file join [file dirname [info script]] sch.tcl]

sch::start
set x 0
foreach port {vdd vss inp inn refp refn clk outp outn} kind {iopin iopin ipin ipin ipin ipin ipin opin opin} {
    sch::pin $kind $port $x -400
    incr x 60
}

# INPUT PAIRS
# the threshold pair crosses over, so the latch sees (inp - inn) - (refp - refn)
sch::fet nfet M1 0 400 4 0.5 2 left inp tail vss "L 0.5 for matching and the lower threshold at ss, -40 C"
sch::fet nfet M2 300 400 4 0.5 2 right inn tail vss
sch::fet nfet M3 600 400 4 0.5 2 right refp tail vss "threshold pair, same size as M1 and M2"
sch::fet nfet M4 900 400 4 0.5 2 left refn tail vss
sch::fet nfet M5 450 600 8 0.15 2 tail clk vss vss "tail, 4 um fingers avoid a broken ff bin at 3 um"

# LATCH
sch::fet nfet M6 0 200 2 0.15 1 latchn latchp left vss
sch::fet nfet M7 300 200 2 0.15 1 latchp latchn right vss
sch::fet pfet M8 0 0 2 0.15 1 latchn latchp vdd vdd
sch::fet pfet M9 300 0 2 0.15 1 latchp latchn vdd vdd

# RESET
sch::fet pfet M10 600 0 1 0.15 1 latchn clk vdd vdd "reset while clk is low"
sch::fet pfet M11 800 0 1 0.15 1 latchp clk vdd vdd
sch::fet pfet M12 600 200 1 0.15 1 left clk vdd vdd
sch::fet pfet M13 800 200 1 0.15 1 right clk vdd vdd

# OUTPUT INVERTERS
# both outputs are low in reset; the latch holds its decision statically while clk is high
sch::fet pfet M14 1200 0 2 0.15 1 outp latchn vdd vdd "equal loads on both latch nodes"
sch::fet nfet M15 1200 200 1 0.15 1 outp latchn vss vss
sch::fet pfet M16 1500 0 2 0.15 1 outn latchp vdd vdd
sch::fet nfet M17 1500 200 1 0.15 1 outn latchp vss vss

sch::write [lindex $argv 0]
