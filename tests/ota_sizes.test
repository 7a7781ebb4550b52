package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sizing]

# Reads "NAME W L NF" lines; comment lines start with #
proc read_sizes {path} {
    if {![file exists $path]} {
        error "sizes file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sizes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![regexp {^M\d+$} [lindex $fields 0]]} {
            error "sizes file $path, line $number: '$line' is not NAME W L NF"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "sizes file $path, line $number: '$value' is not a number"
            }
        }
        dict set sizes [lindex $fields 0] [lrange $fields 1 end]
    }
    if {![dict size $sizes]} {
        error "sizes file $path has no devices"
    }
    return $sizes
}

# W, L and nf of every XM device of an xschem netlist, with + lines joined
proc read_netlist {path} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {![regexp -nocase {^x(m\d+)\s} $line -> name]} continue
        set name [string toupper $name]
        set values {}
        foreach key {W L nf} {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
                error "netlist $path: $name has no plain $key"
            }
            lappend values $value
        }
        dict set devices $name $values
    }
    return $devices
}

# Differences between the sizes and the netlist, one string per device
proc compare_sizes {sizes devices} {
    set differences {}
    dict for {name size} $sizes {
        if {![dict exists $devices $name]} {
            lappend differences "$name is not in the netlist"
            continue
        }
        lassign $size width length count
        lassign [dict get $devices $name] netlist_width netlist_length netlist_count
        if {abs($width - $netlist_width) > 1e-6 || abs($length - $netlist_length) > 1e-6 || $count != $netlist_count} {
            lappend differences "$name is W=$netlist_width L=$netlist_length nf=$netlist_count, sized W=$width L=$length nf=$count"
        }
    }
    return $differences
}

# The fixed sink must keep the tail's length and finger width
proc tail_copy_differences {sizes} {
    foreach name {M3 M10} {
        if {![dict exists $sizes $name]} {
            error "sizes have no $name"
        }
    }
    lassign [dict get $sizes M3] width length count
    lassign [dict get $sizes M10] copy_width copy_length copy_count
    set differences {}
    if {abs($copy_length - $length) > 1e-6} {
        lappend differences "M10 has L=$copy_length, the tail L=$length"
    }
    set finger [expr {$width / $count}]
    set copy_finger [expr {$copy_width / $copy_count}]
    if {abs($copy_finger - $finger) > 1e-6} {
        lappend differences [format "M10 has %.3f um fingers, the tail %.3f um" $copy_finger $finger]
    }
    return $differences
}

# PARSERS

test parse-1 {netlist devices come with continuation lines joined} -body {
    read_netlist [file join $cases ota_sample.spice]
} -result {M1 {31.2 0.5 4} M2 {31.20 0.5 4} M10 {75 2 10}}

test parse-2 {sizes lines skip comments} -body {
    read_sizes [file join $cases sizes_sample.txt]
} -result {M1 {31.20 0.5 4} M2 {31.20 0.5 4} M10 {75.00 2 10}}

test parse-3 {equal sizes give no difference} -body {
    compare_sizes [read_sizes [file join $cases sizes_sample.txt]] [read_netlist [file join $cases ota_sample.spice]]
} -result {}

test parse-4 {a different width or length is reported} -body {
    compare_sizes [read_sizes [file join $cases sizes_wider.txt]] [read_netlist [file join $cases ota_sample.spice]]
} -result {{M2 is W=31.20 L=0.5 nf=4, sized W=62.40 L=0.5 nf=8} {M10 is W=75 L=2 nf=10, sized W=75.00 L=1 nf=10}}

test parse-5 {a device missing from the netlist is reported} -body {
    compare_sizes [read_sizes [file join $cases sizes_extra.txt]] [read_netlist [file join $cases ota_sample.spice]]
} -result {{M11 is not in the netlist}}

test parse-6 {a garbled sizes line fails} -body {
    read_sizes [file join $cases sizes_garbled.txt]
} -returnCodes error -match glob -result {*line 2*not NAME W L NF}

test parse-7 {a missing netlist fails} -body {
    read_netlist [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist * is missing}

test copy-1 {a fixed sink off the tail's length and finger width is reported} -body {
    tail_copy_differences [read_sizes [file join $cases sizes_split_wrong.txt]]
} -result {{M10 has L=2, the tail L=1} {M10 has 8.000 um fingers, the tail 7.950 um}}

test copy-2 {sizes without the tail fail} -body {
    tail_copy_differences [read_sizes [file join $cases sizes_sample.txt]]
} -returnCodes error -result {sizes have no M3}

# SCHEMATIC

test schematic-1 {the OTA schematic carries every size of sizing/ota_sizes.txt} -body {
    set sizes [read_sizes [file join $root sizing ota_sizes.txt]]
    set devices [read_netlist [file join $root build xschem ota.spice]]
    list [lsort [dict keys $sizes]] [compare_sizes $sizes $devices]
} -result {{M1 M10 M11 M12 M13 M2 M3 M4 M5 M6 M7 M8 M9} {}}

test schematic-2 {the emitted fixed sink is a copy of the tail} -body {
    tail_copy_differences [read_sizes [file join $root sizing ota_sizes.txt]]
} -result {}

# W, L and nf of every XM device of the bias netlist
test schematic-3 {the vbcm replica takes whole fingers of the OTA devices it copies} -body {
    set sizes [read_sizes [file join $root sizing ota_sizes.txt]]
    set devices [read_netlist [file join $root build xschem bias.spice]]
    set differences {}
    foreach {copy original} {M17 M4 M19 M3 M21 M12 M22 M10} {
        lassign [dict get $sizes $original] width length count
        lassign [dict get $devices $copy] copy_width copy_length copy_count
        if {abs($copy_width / $copy_count - $width / $count) > 1e-3 || abs($copy_length - $length) > 1e-6} {
            lappend differences "$copy is not whole fingers of $original"
        }
    }
    set differences
} -result {}

cleanupTests
