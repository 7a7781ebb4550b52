# Gives every XM device of an xschem netlist the W, L and nf of a sizes file, for a variant of a cell

source [file join [file dirname [file normalize [info script]]] .. xschem gen sch.tcl]

namespace eval resize {}

# Netlist text with each XM card's W, L and nf replaced; every card and every size must be used once
proc resize::apply {text sizes} {
    set cards [regexp -all -inline -lineanchor {^[^\n]*(?:\n\+[^\n]*)*} $text]
    set used {}
    set result {}
    foreach card $cards {
        if {[regexp -nocase {^x(m\d+)\s} $card -> name]} {
            set name [string toupper $name]
            if {![dict exists $sizes $name]} {
                error "the sizes give no $name"
            }
            if {$name in $used} {
                error "$name appears twice in the netlist"
            }
            lappend used $name
            foreach key {W L nf} value [dict get $sizes $name] {
                set count [regsub -all "(\\s)$key=\\S+" $card "\\1$key=[sch::number $value]" card]
                if {$count != 1} {
                    error "$name carries $count $key= settings, one wanted"
                }
            }
        }
        lappend result $card
    }
    foreach name [dict keys $sizes] {
        if {$name ni $used} {
            error "$name is not in the netlist"
        }
    }
    return [join $result \n]
}

proc resize::main {netlist sizes_path output} {
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [apply $text [sch::read_sizes $sizes_path]]
    set channel [open $output w]
    puts -nonewline $channel "* Written by sizing/resize_netlist.tcl from $netlist with the sizes of $sizes_path\n$text"
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sizing/resize_netlist.tcl NETLIST SIZES OUTPUT"
        exit 2
    }
    if {[catch {resize::main {*}$argv} message]} {
        puts stderr "resize_netlist: $message"
        exit 1
    }
}
