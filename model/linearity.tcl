namespace eval linearity {
    variable pi [expr {acos(-1)}]
}

# READING

# One code a line, each an integer from 0 to 2^bits - 1
proc linearity::read_codes {path bits} {
    if {![file exists $path]} {
        error "code file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set top [expr {(1 << $bits) - 1}]
    set codes {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is entier -strict $line]} {
            error "code file $path, line $row: '$line' is not a code"
        }
        if {$line < 0 || $line > $top} {
            error "code file $path, line $row: code $line is outside 0 to $top"
        }
        lappend codes $line
    }
    if {![llength $codes]} {
        error "code file $path holds no codes"
    }
    return $codes
}

proc linearity::histogram {codes bits} {
    set counts [lrepeat [expr {1 << $bits}] 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# CODE DENSITY

# Transition levels T(1) .. T(M-1) from the cumulative histogram, in units of the input's span.
# A ramp spreads its hits evenly, so T is the fraction of hits below the code; a sine dwells
# near its peaks, so T is -cos(pi times that fraction). Both end codes must collect the overrange,
# or the first and last transitions are not seen.
proc linearity::transitions {counts kind} {
    variable pi
    if {$kind ni {ramp sine}} {
        error "input kind must be ramp or sine, not '$kind'"
    }
    set total [tcl::mathop::+ {*}$counts]
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "the input does not reach both end codes, so the end transitions are unknown"
    }
    set levels {}
    set below 0
    foreach count [lrange $counts 0 end-1] {
        incr below $count
        set fraction [expr {double($below) / $total}]
        lappend levels [expr {$kind eq "ramp" ? $fraction : -cos($pi * $fraction)}]
    }
    return $levels
}

# DNL of codes 1 .. M-2 and endpoint INL of transitions 1 .. M-1, both in LSB of the mean code width
proc linearity::measure {counts kind} {
    set levels [transitions $counts $kind]
    set inner [expr {[llength $levels] - 1}]
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / $inner}]
    if {$lsb <= 0.0} {
        error "the inner codes hold no hits"
    }
    set dnl {}
    for {set k 0} {$k < $inner} {incr k} {
        lappend dnl [expr {([lindex $levels $k+1] - [lindex $levels $k]) / $lsb - 1.0}]
    }
    set inl {}
    set k 0
    foreach level $levels {
        lappend inl [expr {($level - [lindex $levels 0]) / $lsb - $k}]
        incr k
    }
    set missing {}
    for {set code 1} {$code <= $inner} {incr code} {
        if {[lindex $counts $code] == 0} {
            lappend missing $code
        }
    }
    return [dict create dnl $dnl inl $inl missing $missing]
}

# Largest magnitude in a list and its place, the first place on a tie
proc linearity::worst {values} {
    if {![llength $values]} {
        error "no values to pick a worst from"
    }
    set place 0
    set k 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $place])} {
            set place $k
        }
        incr k
    }
    return [list $place [lindex $values $place]]
}

# FIGURES

proc linearity::figures {codes kind bits} {
    set counts [histogram $codes $bits]
    set result [measure $counts $kind]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    lassign [worst $dnl] dnl_place dnl_worst
    lassign [worst $inl] inl_place inl_worst
    dict create \
        conversions [llength $codes] \
        hits_per_code [expr {double([tcl::mathop::+ {*}[lrange $counts 1 end-1]]) / ([llength $counts] - 2)}] \
        dnl_max [tcl::mathfunc::max {*}$dnl] \
        dnl_min [tcl::mathfunc::min {*}$dnl] \
        dnl_worst $dnl_worst \
        dnl_worst_code [expr {$dnl_place + 1}] \
        inl_max [tcl::mathfunc::max {*}$inl] \
        inl_min [tcl::mathfunc::min {*}$inl] \
        inl_worst $inl_worst \
        inl_worst_code [expr {$inl_place + 1}] \
        missing_codes [llength [dict get $result missing]] \
        counts $counts dnl $dnl inl $inl
}

# Code, hits, DNL and INL a line, for the plots; code 0 and the last code have neither
proc linearity::write_table {path figures} {
    set channel [open $path w]
    puts $channel "# code hits dnl_lsb inl_lsb"
    set counts [dict get $figures counts]
    set last [expr {[llength $counts] - 1}]
    set code 0
    foreach count $counts {
        if {$code == 0 || $code == $last} {
            puts $channel [format "%d %d nan nan" $code $count]
        } else {
            puts $channel [format "%d %d %.5f %.5f" $code $count \
                [lindex [dict get $figures dnl] $code-1] [lindex [dict get $figures inl] $code-1]]
        }
        incr code
    }
    close $channel
}

proc linearity::main {arguments} {
    set kind ramp
    set bits 10
    set table ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -input {set kind $value}
            -bits {set bits $value}
            -table {set table $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: linearity.tcl ?-input ramp|sine? ?-bits N? ?-table FILE? CODES"
    }
    set figures [figures [read_codes [lindex $arguments 0] $bits] $kind $bits]
    foreach name {conversions hits_per_code dnl_max dnl_min dnl_worst dnl_worst_code
                  inl_max inl_min inl_worst inl_worst_code missing_codes} {
        set value [dict get $figures $name]
        if {![string is entier $value]} {
            set value [format %.4f $value]
        }
        puts "$name = $value"
    }
    if {$table ne ""} {
        write_table $table $figures
    }
}

if {[info script] eq $::argv0} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
