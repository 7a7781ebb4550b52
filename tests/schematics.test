package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests schematics]
file mkdir $scratch

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every generated schematic equals what its script writes now
foreach script [lsort [glob -directory [file join $root xschem gen] *.tcl]] {
    set cell [file rootname [file tail $script]]
    if {$cell eq "sch"} {
        continue
    }
    test generated-$cell "xschem/$cell.sch is what xschem/gen/$cell.tcl writes" -body {
        set fresh [file join $scratch $cell.sch]
        exec tclsh $script $fresh
        expr {[read_file $fresh] eq [read_file [file join $root xschem $cell.sch]]}
    } -result 1

    # A cell used inside another carries a symbol written by the same script
    set symbol [file join $root xschem $cell.sym]
    if {[file exists $symbol]} {
        test symbol-$cell "xschem/$cell.sym is what xschem/gen/$cell.tcl writes" -body {
            exec tclsh $script [file join $scratch $cell.sch]
            expr {[read_file [file join $scratch $cell.sym]] eq [read_file $symbol]}
        } -result 1
    }
}

cleanupTests
