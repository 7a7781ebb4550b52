set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build gds ota.gds]
load ota -force
units microns
drc off

# SIZES
set sizes {}
set file [open [file join $root sizing ota_sizes.txt]]
foreach line [split [read $file] \n] {
    if {[regexp {^(M[0-9]+)\s+(\S+)\s+(\S+)\s+([0-9]+)} $line -> name width length count]} {
        set finger [expr {round($width / $count / 0.005) * 0.005}]
        if {abs($finger * $count - $width) > 0.001 * $width} {
            error "$name: $width um in $count fingers is off the 5 nm grid"
        }
        dict set sizes $name [list $finger $length $count]
    }
}
close $file

# source, drain and gate of each device
array set role {
    M1 {tail fp inp}   M2 {tail fn inn}   M3 {vss tail vbn}
    M4 {vdd fp vbp}    M5 {vdd fn vbp}    M6 {fp outn vcp}   M7 {fn outp vcp}
    M8 {sn outn vcn}   M9 {sp outp vcn}   M10 {vss sn vbn}   M11 {vss sp vbn}
    M12 {vss sn cmc}   M13 {vss sp cmc}
}

# DRAWING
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

# Tap ring on the centre lines x1 to x2 and y1 to y2, with metal1 down its left side
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach y [list $y1 $y2] {
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect $diffusion [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    }
    foreach y [list $y1 $y2] {
        rect $contact [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    }
    rect m1 [expr {$x1 - 0.115}] [expr {$y1 + 0.025}] [expr {$x1 + 0.115}] [expr {$y2 - 0.025}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.085}] [expr {$y2 - 0.085}]
}

# Straps and gate lines drawn later, when the bus is placed: net, height, half width, right end
set taps {}

# FLOORPLAN
set left 0.0
set start 1.2
set gap 0.6
set span 150.0
set serial 0

# Source and drain strip positions of a device centred at x
proc strips {x l nf} {
    set pitch [expr {($nf == 1 ? $l : max($l, 0.19)) + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Split count fingers into units of about size fingers
proc units {count size} {
    set units [expr {max(1, ($count + $size - 1) / $size)}]
    set list {}
    for {set k 0} {$k < $units} {incr k} {
        lappend list [expr {$count / $units + ($k < $count % $units)}]
    }
    return $list
}

# Units of two devices in the order A B B A A B ...
proc interleave {a b size} {
    set list {}
    set k 0
    foreach one [units [lindex [dict get $::sizes $a] 2] $size] other [units [lindex [dict get $::sizes $b] 2] $size] {
        if {[incr k] % 2} {
            lappend list [list $a $one] [list $b $other]
        } else {
            lappend list [list $b $other] [list $a $one]
        }
    }
    return $list
}

# Cut a unit list into rows of at most span um, an even number of units each
proc fold {units pitch} {
    set total 0
    foreach unit $units {
        incr total [lindex $unit 1]
    }
    set rows [expr {max(1, int(ceil($total * $pitch / $::span)))}]
    set each [expr {int(ceil([llength $units] / double($rows)))}]
    incr each [expr {$each % 2}]
    set list {}
    for {set k 0} {$k < [llength $units]} {incr k $each} {
        lappend list [lrange $units $k [expr {$k + $each - 1}]]
    }
    return $list
}

# One row of units centred at height y, with a dummy at each end. The gates leave on side (1 up, -1 down)
# to their lines, and strap gives each source and drain net its height. Returns the ring's right side.
proc row {type y units side rail strap lines} {
    lassign [dict get $::sizes [lindex $units 0 0]] finger length
    set pad [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set half [expr {$length / 2.0 - 0.02}]
    set edge [expr {$finger / 2.0}]
    set count [llength $strap]
    set width [expr {min(1.0, max(0.32, $finger / $count - 0.46))}]

    set x [expr {$::left + $::start}]
    foreach unit [concat {{dummy 2}} $units {{dummy 2}}] {
        lassign $unit name fingers
        set bbox [device x[incr ::serial] sky130_fd_pr__${type}_01v8 $x $y w $finger l $length nf $fingers guard 0]
        set centre [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
        set positions [strips $centre $length $fingers]
        if {$name eq "dummy"} {
            set nets [lrepeat [expr {$fingers + 1}] $rail]
        } else {
            lassign $::role($name) source drain gate
            set nets {}
            foreach position $positions {
                lappend nets [expr {[llength $nets] % 2 ? $drain : $source}]
            }
        }
        foreach position $positions net $nets {
            via1 $position [expr {$y + [dict get $strap $net]}]
        }

        # gate bar over the contacts on the gate side, or for a dummy a short to its strips on the other side
        set first [expr {([lindex $positions 0] + [lindex $positions 1]) / 2.0 - $half}]
        set last [expr {([lindex $positions end-1] + [lindex $positions end]) / 2.0 + $half}]
        if {$name eq "dummy"} {
            set near [expr {$y - $side * ($edge - 0.3)}]
            set far [expr {$y - $side * ($edge + $pad + 0.23)}]
            rect m1 [expr {[lindex $positions 0] - 0.115}] [expr {min($near, $far)}] [expr {[lindex $positions end] + 0.115}] [expr {max($near, $far)}]
        } else {
            set near [expr {$y + $side * ($edge + $pad)}]
            set far [expr {$near + $side * 0.23}]
            rect m1 $first [expr {min($near, $far)}] $last [expr {max($near, $far)}]
            set middle [expr {([lindex $positions [expr {$fingers / 2}]] + [lindex $positions [expr {$fingers / 2 + 1}]]) / 2.0}]
            set line [expr {$y + $side * [dict get $lines $gate]}]
            rect m1 [expr {$middle - 0.16}] [expr {min($near, $line)}] [expr {$middle + 0.16}] [expr {max($near, $line)}]
            via1 $middle $line
        }
        set x [expr {[lindex $bbox 2] + $::gap}]
    }

    set end [expr {$x - $::gap}]
    dict for {net offset} $strap {
        lappend ::taps [list $net [expr {$y + $offset}] [expr {$width / 2.0}] $end]
    }
    dict for {net offset} $lines {
        lappend ::taps [list $net [expr {$y + $side * $offset}] 0.16 $end]
    }
    via1 $::left [expr {$y + [dict get $strap $rail]}]
    return [expr {$x - $::gap + $::start}]
}

# Strap heights spread evenly over the strips, and gate lines beyond the gate contacts
proc straps {finger nets} {
    set strap {}
    set count [llength $nets]
    foreach net $nets {
        dict set strap $net [expr {-$finger / 2.0 + (0.5 + [dict size $strap]) * $finger / $count}]
    }
    return $strap
}

proc lines {finger nets} {
    set lines {}
    foreach net $nets {
        dict set lines $net [expr {$finger / 2.0 + 0.85 + 0.6 * [dict size $lines]}]
    }
    return $lines
}

# Rows of units under the last block, each row in a tap ring tied to rail, and in an nwell for PMOS
proc block {type units rail nets gates} {
    lassign [dict get $::sizes [lindex $units 0 0]] finger length
    set strap [straps $finger $nets]
    set lines [lines $finger $gates]
    set reach [expr {$finger / 2.0 + 0.85 + 0.6 * [llength $gates] + 0.3}]
    foreach units [fold $units [expr {$length + 0.29}]] {
        set y [expr {$::top - 1.4 - $reach}]
        set right [row $type $y $units 1 $rail $strap $lines]
        set bottom [expr {$y - $reach}]
        set top [expr {$y + $reach}]
        if {$type eq "nfet"} {
            ring psd psc $::left $bottom $right $top
        } else {
            ring nsd nsc $::left $bottom $right $top
            rect nwell [expr {$::left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
        }
        set ::top [expr {$bottom - 1.0}]
    }
}

set top 0.0

# PMOS SOURCES
block pfet [interleave M4 M5 4] vdd {vdd fp fn} vbp

# PMOS CASCODES
# Each cascode sits in its own well tied to its source, so they are not interdigitated
block pfet [lmap size [units [lindex [dict get $sizes M6] 2] 4] {list M6 $size}] fp {fp outn} vcp
block pfet [lmap size [units [lindex [dict get $sizes M7] 2] 4] {list M7 $size}] fn {fn outp} vcp

# INPUT PAIR
# Two rows, A B B A over B A A B, inside one guard ring. The upper row's gates leave upwards and the lower row's downwards.
lassign [dict get $sizes M1] finger length count
if {$count < 4} {
    error "M1 has $count fingers, too few for four units"
}
set quarter [lmap k {0 1 2 3} {expr {$count / 4 + ($k < $count % 4)}}]
set strap [straps $finger {vss tail fp fn}]
set lines [lines $finger {inp inn}]
set reach [expr {$finger / 2.0 + 0.85 + 0.6 * 2 + 0.3}]
set upper [expr {$top - 1.4 - $reach}]
set lower [expr {$upper - $finger - 1.6}]
set right [row nfet $upper [list [list M1 [lindex $quarter 0]] [list M2 [lindex $quarter 0]] [list M2 [lindex $quarter 1]] [list M1 [lindex $quarter 1]]] 1 vss $strap $lines]
row nfet $lower [list [list M2 [lindex $quarter 2]] [list M1 [lindex $quarter 2]] [list M1 [lindex $quarter 3]] [list M2 [lindex $quarter 3]]] -1 vss $strap $lines
ring psd psc $left [expr {$lower - $reach}] $right [expr {$upper + $reach}]
set top [expr {$lower - $reach - 1.0}]

# TAIL
block nfet [lmap size [units [lindex [dict get $sizes M3] 2] 4] {list M3 $size}] vss {vss tail} vbn

# NMOS CASCODES AND SINKS
block nfet [interleave M8 M9 4] vss {vss sn outn outp sp} vcn
block nfet [interleave M10 M11 4] vss {vss sn sp} vbn
block nfet [interleave M12 M13 4] vss {vss sn sp} cmc

# BUS
# One metal3 trunk per net left of the rows, the summing nodes nearest so that their lines stay short
set trunks {inp inn tail fp fn outp outn cmc vcn vcp vbn vbp sn sp vss vdd}
select top cell
lassign [box values] x1 y1 x2 y2
foreach net $trunks {
    set x($net) [expr {$x1 - 2.4 - 1.3 * [lsearch $trunks $net]}]
    set low($net) 1e9
    set high($net) -1e9
}
foreach tap $taps {
    lassign $tap net y half end
    rect m2 [expr {$x($net) - 0.2}] [expr {$y - $half}] $end [expr {$y + $half}]
    via2 $x($net) $y
    set low($net) [expr {min($low($net), $y - 0.4)}]
    set high($net) [expr {max($high($net), $y + 0.4)}]
}
foreach net $trunks {
    rect m3 [expr {$x($net) - 0.4}] $low($net) [expr {$x($net) + 0.4}] $high($net)
}

# PORTS
foreach net {vdd vss inp inn outp outn cmc vbn vbp vcn vcp} {
    pin $net m3 [expr {$x($net) - 0.4}] [expr {$high($net) - 0.8}] [expr {$x($net) + 0.4}] $high($net)
}

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
