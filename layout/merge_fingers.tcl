namespace eval merge {}

# Returns {key name params} for a MOSFET, where the key names the fingers that can share one device
proc merge::parse {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "short device line: $line"
    }
    lassign $fields name drain gate source body model
    set params {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
            error "unreadable parameter $field in: $line"
        }
        dict set params $key [merge::number $value]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "device $name has no $key"
        }
    }

    # drain and source in a fixed order, so swapped fingers land together
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        dict with params {
            lassign [list $as $ad $ps $pd] ad as pd ps
        }
    }
    set key [list $model $drain $gate $source $body [dict get $params w] [dict get $params l]]
    return [list $key $name $params]
}

# Magic writes plain numbers and SI suffixes such as 6.76464k
proc merge::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp {^([-0-9.eE+]+)([a-z]*)$} $text -> mantissa suffix] || ![string is double -strict $mantissa]} {
        error "unreadable number $text"
    }
    if {$suffix eq {}} {
        return $mantissa
    }
    if {![dict exists $scale $suffix]} {
        error "unknown suffix in $text"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

proc merge::netlist {text} {
    set order {}
    set devices {}
    set output {}
    set body {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            error "continuation lines are not read: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 6 && [string match {[Xx]*} $line] && [string match *fet* [lindex $fields 5]]} {
            lassign [parse $line] key name params
            if {![dict exists $devices $key]} {
                lappend order $key
                dict set devices $key [list $name 0 0 0 0 0]
            }
            lassign [dict get $devices $key] first count ad as pd ps
            dict set devices $key [list $first [incr count] \
                [expr {$ad + [dict get $params ad]}] [expr {$as + [dict get $params as]}] \
                [expr {$pd + [dict get $params pd]}] [expr {$ps + [dict get $params ps]}]]
        } elseif {[string match -nocase .ends* $line]} {
            set body $line
        } else {
            lappend output $line
        }
    }
    if {$body eq {}} {
        error "netlist has no .ends"
    }
    if {![llength $order]} {
        error "netlist has no MOSFET"
    }
    foreach key $order {
        lassign $key model drain gate source bulk width length
        lassign [dict get $devices $key] first count ad as pd ps
        lappend output [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            $first $drain $gate $source $bulk $model $ad $pd $as $ps [expr {$width * $count}] $length $count]
    }
    lappend output $body
    return [join $output \n]\n
}

proc merge::rewrite {input output} {
    set channel [open $input]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $output w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 1
    }
    if {[catch {merge::rewrite {*}$argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
