namespace eval spectrum {
    variable pi [expr {acos(-1)}]
}

# READING

# One sample a line; the count must be a power of two for the FFT
proc spectrum::read_samples {path} {
    if {![file exists $path]} {
        error "sample file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set samples {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line]} {
            error "sample file $path, line $row: '$line' is not a number"
        }
        lappend samples $line
    }
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1))} {
        error "sample file $path holds $count samples, not a power of two of at least 4"
    }
    return $samples
}

# FFT

# Iterative radix-2 decimation in time; returns the real and imaginary parts
proc spectrum::fft {real imag} {
    variable pi
    set n [llength $real]
    if {$n < 2 || ($n & ($n - 1)) || [llength $imag] != $n} {
        error "FFT length $n is not a power of two, or the parts differ in length"
    }

    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imag $i]
            lset imag $i [lindex $imag $j]
            lset imag $j $swap
        }
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set top $k} {$top < $n} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imag $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imag $top]
                lset real $top [expr {$ar + $tr}]
                lset imag $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imag $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imag]
}

# One-sided power of bins 0 .. N/2, scaled so that a sine of amplitude A puts A^2/2 in its bin
proc spectrum::power {samples} {
    set n [llength $samples]
    lassign [fft $samples [lrepeat $n 0.0]] real imag
    set powers {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set scale [expr {$k == 0 || $k == $n / 2 ? 1.0 : 2.0}]
        lappend powers [expr {$scale * ([lindex $real $k] ** 2 + [lindex $imag $k] ** 2) / double($n) ** 2}]
    }
    return $powers
}

# FIGURES

# Bin that a harmonic of the signal in bin J folds to
proc spectrum::alias {bin length} {
    set bin [expr {$bin % $length}]
    expr {$bin > $length / 2 ? $length - $bin : $bin}
}

# SNDR, SFDR and ENOB of a coherent sine. DC is left out; every other bin but the signal's counts as
# noise and distortion, since a coherent record leaks nothing. With cycles given, the signal must
# be the largest bin and sit there. Full scale is the peak amplitude that reads 0 dBFS.
proc spectrum::figures {samples cycles full_scale} {
    set powers [power $samples]
    set length [llength $samples]
    set signal_bin 1
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $signal_bin]} {
            set signal_bin $k
        }
    }
    if {$cycles ne "" && $signal_bin != $cycles} {
        error "the largest bin is $signal_bin, not the signal's $cycles"
    }
    set signal [lindex $powers $signal_bin]
    if {$signal <= 0.0} {
        error "the record holds no signal"
    }

    set rest 0.0
    set spur_bin 0
    set spur 0.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k == $signal_bin} {
            continue
        }
        set value [lindex $powers $k]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    set floor [expr {max($rest, 1e-30 * $signal)}]
    set sndr [expr {10.0 * log10($signal / $floor)}]
    set harmonic 0
    for {set order 2} {$order <= 9} {incr order} {
        if {[alias [expr {$order * $signal_bin}] $length] == $spur_bin} {
            set harmonic $order
            break
        }
    }
    dict create \
        points $length \
        signal_bin $signal_bin \
        signal_dbfs [expr {10.0 * log10($signal / ($full_scale ** 2 / 2.0))}] \
        sndr_db $sndr \
        sfdr_db [expr {10.0 * log10($signal / max($spur, 1e-30 * $signal))}] \
        enob [expr {($sndr - 1.76) / 6.02}] \
        spur_bin $spur_bin \
        spur_harmonic $harmonic \
        powers $powers
}

# Smallest, median and largest of a list of numbers
proc spectrum::summary {values} {
    if {![llength $values]} {
        error "no values to summarise"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    set median [expr {$count % 2 ? [lindex $sorted $middle]
                      : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    list [lindex $sorted 0] $median [lindex $sorted end]
}

# Bin, frequency and power against full scale a line, for the plots
proc spectrum::write_table {path figures rate full_scale} {
    set channel [open $path w]
    puts $channel "# bin frequency_mhz power_dbfs"
    set points [dict get $figures points]
    set k 0
    foreach value [dict get $figures powers] {
        puts $channel [format "%d %.6f %.3f" $k [expr {1e-6 * $rate * $k / $points}] \
            [expr {10.0 * log10(max($value, 1e-30) / ($full_scale ** 2 / 2.0))}]]
        incr k
    }
    close $channel
}

proc spectrum::main {arguments} {
    set cycles ""
    set bits 10
    set rate 10e6
    set table ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -cycles {set cycles $value}
            -bits {set bits $value}
            -rate {set rate $value}
            -table {set table $value}
            default {error "unknown option $option"}
        }
    }
    if {![llength $arguments]} {
        error "usage: spectrum.tcl ?-cycles J? ?-bits N? ?-rate HZ? ?-table FILE? SAMPLES ?SAMPLES ...?"
    }
    set full_scale [expr {2 ** ($bits - 1)}]
    set names {sndr_db sfdr_db enob signal_dbfs spur_bin spur_harmonic}

    # One record: its figures, one a line
    if {[llength $arguments] == 1} {
        set figures [figures [read_samples [lindex $arguments 0]] $cycles $full_scale]
        foreach name [list points signal_bin {*}$names] {
            set value [dict get $figures $name]
            if {![string is entier $value]} {
                set value [format %.2f $value]
            }
            puts "$name = $value"
        }
        if {$table ne ""} {
            write_table $table $figures $rate $full_scale
        }
        return
    }

    # Several records: a row each, then the spread of each figure
    puts [format "%-28s %8s %8s %6s %8s" record sndr_db sfdr_db enob dbfs]
    foreach path $arguments {
        set figures [figures [read_samples $path] $cycles $full_scale]
        puts [format "%-28s %8.2f %8.2f %6.2f %8.2f" [file rootname [file tail $path]] \
            [dict get $figures sndr_db] [dict get $figures sfdr_db] [dict get $figures enob] [dict get $figures signal_dbfs]]
        foreach name {sndr_db sfdr_db enob} {
            dict lappend spread $name [dict get $figures $name]
        }
    }
    puts ""
    puts [format "%-8s %8s %8s %8s" figure min median max]
    foreach name {sndr_db sfdr_db enob} {
        puts [format "%-8s %8.2f %8.2f %8.2f" $name {*}[summary [dict get $spread $name]]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
}
