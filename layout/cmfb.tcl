set out [file join [file dirname [file normalize [info script]]] .. build gds cmfb.gds]
load cmfb -force
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a kit device with its left edge at x and its centre at height y, and return its box
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to $x [expr {$y - ($y2 - $y1) / 2.0}]
    set bbox [box values]
    select clear
    return $bbox
}

# Source and drain strips of a device centred at x: their positions, left to right
proc strips {x l nf} {
    set pitch [expr {($nf == 1 ? $l : max($l, 0.19)) + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# SWITCH ROW
# Fingers are 4 um wide, so the row's strips span y = -2 to 2
set finger 4.0
set gap 1.6
set rows {
    M1 nfet 2 p1  {vbcm cmc vbcm}
    M3 nfet 1 p1b {cmc cmc}
    M4 pfet 2 p1  {cmc cmc cmc}
    M2 pfet 4 p1b {cmc vbcm cmc vbcm cmc}
}
set strap(cmc) 1.2
set strap(vbcm) -1.2
set gateline(p1) 4.2
set gateline(p1b) 5.0
set rail -4.0

set x 0.0
set right {}
foreach {name type nf gate nets} $rows {
    set bbox [device x$name sky130_fd_pr__${type}_01v8 $x 0 w $finger l 0.15 nf $nf guard 1 viagl 100]
    lassign $bbox x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    set edge [expr {$type eq "nfet" ? 0.21 : 0.265}]
    set ring [expr {$x1 + $edge}]

    # Strips closer than 0.46 um share one pad, since two pads would sit 0.12 um apart
    set last {}
    foreach position [strips $centre 0.15 $nf] net $nets {
        via1 $position $strap($net)
        if {$last ne {} && [lindex $last 1] eq $net && $position - [lindex $last 0] < 0.46} {
            rect m1 [lindex $last 0] [expr {$strap($net) - 0.16}] $position [expr {$strap($net) + 0.16}]
        }
        set last [list $position $net]
    }

    # Gate contacts alternate between the top and bottom ends, so both bars meet in a spine outside the ring
    set pad [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set spine [expr {$x2 + 0.3}]
    set first [expr {[lindex [strips $centre 0.15 $nf] 0] + 0.095}]
    set top [expr {$finger / 2 + $pad}]
    rect m1 $first $top [expr {$spine + 0.23}] [expr {$top + 0.23}]
    rect m1 $first [expr {-$top - 0.23}] [expr {$spine + 0.23}] [expr {-$top}]
    rect m1 $spine [expr {-$top - 0.23}] [expr {$spine + 0.23}] $gateline($gate)
    via1 [expr {$spine + 0.115}] $gateline($gate)

    # Body tap on the ring's left side, down to its rail
    rect m1 [expr {$ring - 0.115}] $rail [expr {$ring + 0.115}] [expr {$y1 + $edge + 0.4}]
    lappend right $x2
    set x [expr {$spine + 0.23 + $gap}]
}
set end [expr {$x - $gap}]

# RAILS AND STRAPS
rect m1 0 [expr {$rail - 0.4}] [lindex $right 1] $rail
rect m1 [expr {[lindex $right 1] + 1.6}] [expr {$rail - 0.4}] $end $rail
rect m2 0 [expr {$strap(cmc) - 0.16}] $end [expr {$strap(cmc) + 0.16}]
rect m2 0 [expr {$strap(vbcm) - 0.16}] $end [expr {$strap(vbcm) + 0.16}]
rect m2 0 [expr {$gateline(p1) - 0.16}] $end [expr {$gateline(p1) + 0.16}]
rect m2 0 [expr {$gateline(p1b) - 0.16}] $end [expr {$gateline(p1b) + 0.16}]

# SENSE CAPACITORS
# Two equal square units in one orientation, with their top plates (cmc) joined in metal4 below them
set side 18.0
set half [expr {$side / 2.0}]
set capy [expr {9.0 + $half}]
set capx [list [expr {$half + 1.0}] [expr {3.0 * $half + 5.0}]]
foreach name {C1 C2} x $capx {
    device x$name sky130_fd_pr__cap_mim_m3_1 [expr {$x - $half - 0.93}] $capy w $side l $side
    rect m4 [expr {$x - 1.0}] 6.6 [expr {$x + 1.0}] [expr {$capy - $half + 0.4}]
}
set drop [expr {[lindex $right 1] + 1.3}]
rect m4 [expr {min($drop - 0.3, [lindex $capx 0] - 1.0)}] 6.6 [expr {[lindex $capx 1] + 1.0}] 7.4
via2 $drop $strap(cmc)
rect m3 [expr {$drop - 0.2}] $strap(cmc) [expr {$drop + 0.2}] 7.0
via3 $drop 7.0

# PORTS
pin vss m1 0 [expr {$rail - 0.4}] 1.0 $rail
pin vdd m1 [expr {$end - 1.0}] [expr {$rail - 0.4}] $end $rail
pin cmc m4 [expr {[lindex $capx 0] - 1.0}] 6.6 [expr {[lindex $capx 0] + 1.0}] 7.4
pin vbcm m2 0 [expr {$strap(vbcm) - 0.16}] 1.0 [expr {$strap(vbcm) + 0.16}]
pin p1 m2 0 [expr {$gateline(p1) - 0.16}] 1.0 [expr {$gateline(p1) + 0.16}]
pin p1b m2 0 [expr {$gateline(p1b) - 0.16}] 1.0 [expr {$gateline(p1b) + 0.16}]
foreach name {C1 C2} net {outp outn} x $capx {
    pin $net m4 [expr {$x + $half + 0.5}] [expr {$capy - $half + 1.0}] [expr {$x + $half + 0.84}] [expr {$capy + $half - 1.0}]
}

# vcm and the amplify clocks reach the cell but no device in it
set y 8.0
foreach net {vcm p2 p2b} {
    pin $net m2 -3.0 $y -2.0 [expr {$y + 0.5}]
    set y [expr {$y + 1.5}]
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
