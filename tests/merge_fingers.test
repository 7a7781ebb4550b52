package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout merge_fingers.tcl]

proc wrap {lines} {
    return "* cell\n.subckt cell a b c vss\n[join $lines \n]\n.ends cell\n"
}

proc devices {text} {
    lmap line [split [string trim $text] \n] {
        if {![string match X* $line]} continue
        set line
    }
}

test merge-1 {two equal fingers become one device of twice the width} -body {
    devices [merge::netlist [wrap {
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=2"
        "X1 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=2"
    }]]
} -result {{X0 a b c vss sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=4 ps=12 w=16 l=2 nf=2}}

test merge-2 {a finger with drain and source swapped joins with its areas swapped} -body {
    devices [merge::netlist [wrap {
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=9 w=8 l=2"
        "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=5 pd=7 as=2 ps=6 w=8 l=2"
    }]]
} -result {{X0 a b c vss sky130_fd_pr__nfet_01v8 ad=3 pd=10 as=8 ps=16 w=16 l=2 nf=2}}

test merge-3 {fingers on other gates, lengths or widths stay apart} -body {
    llength [devices [merge::netlist [wrap {
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2"
        "X1 a c c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2"
        "X2 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=1"
        "X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=2"
        "X4 a b c vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2"
    }]]]
} -result 5

test merge-4 {capacitors and MIM devices pass unchanged} -body {
    set text [merge::netlist [wrap {
        "Cw0 a b 8.5e-15"
        "X8 a b sky130_fd_pr__cap_mim_m3_1 l=18 w=18"
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2"
    }]]
    list [string match "*\nCw0 a b 8.5e-15\n*" $text] [string match "*\nX8 a b sky130_fd_pr__cap_mim_m3_1 l=18 w=18\n*" $text]
} -result {1 1}

test merge-5 {a suffixed perimeter is read in full} -body {
    devices [merge::netlist [wrap {
        "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=946.56 ps=6.76464k w=8 l=2"
    }]]
} -result {{X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=946.56 ps=6764.64 w=8 l=2 nf=1}}

test merge-6 {a garbled parameter fails} -body {
    merge::netlist [wrap {"X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=eight l=2"}]
} -returnCodes error -match glob -result {*unreadable*}

test merge-7 {a device without its width fails} -body {
    merge::netlist [wrap {"X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=2"}]
} -returnCodes error -match glob -result {*has no w*}

test merge-8 {a netlist without .ends fails} -body {
    merge::netlist "* cell\n.subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2\n"
} -returnCodes error -match glob -result {*no .ends*}

test merge-9 {a netlist without a MOSFET fails} -body {
    merge::netlist [wrap {"Cw0 a b 8.5e-15"}]
} -returnCodes error -match glob -result {*no MOSFET*}

test merge-10 {a missing file fails} -body {
    merge::rewrite [file join [temporaryDirectory] no_such.spice] [file join [temporaryDirectory] out.spice]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
