namespace eval wave {}

# Returns a dict from vector name to list of values; the scale comes first
proc wave::read {path} {
    if {![file exists $path]} {
        error "wave file $path is missing"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "wave file $path has no vector names"
    }
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $channel
            error "wave file $path, line $row: [llength $fields] fields for [llength $names] vectors"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                close $channel
                error "wave file $path, line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns [lindex $names 0]]] == 0} {
        error "wave file $path has no data"
    }
    return $columns
}

# Prints a figure as signoff reads it, refusing a value that is not a finite number
proc wave::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "figure $name has no valid value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}
