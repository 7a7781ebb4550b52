package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model linearity.tcl]
source [file join $root model spectrum.tcl]

set cases [file join $here cases records]
set scratch [file join $root build tests pipeline]
file mkdir $scratch

set binary [file join $scratch pipeline_tb.vvp]
exec iverilog -g2012 -o $binary [file join $root model jasra_stage.sv] [file join $root model pipeline_tb.sv] 2>@1

proc convert {name params args} {
    set codes [file join $::scratch $name.txt]
    exec vvp -n $::binary +jasra_params=[file join $::cases $params] +codes=$codes +step_ns=0.1 {*}$args
    linearity::read_codes $codes 10
}

# Codes of the ramp that differ from an ideal 10-bit quantizer of the same inputs; inputs within
# 1 uV of a transition are left out
proc ramp_errors {codes from to} {
    set count [llength $codes]
    set errors {}
    set n 0
    foreach code $codes {
        set position [expr {(($from + ($to - $from) * $n / ($count - 1)) / 0.5 + 1.0) * 512.0}]
        set expected [expr {max(0, min(1023, int(floor($position))))}]
        if {$code != $expected && abs($position - round($position)) > 1e-3} {
            lappend errors $n
        }
        incr n
    }
    return $errors
}

# DIGITAL CORRECTION
test pipeline-1 {a settled first stage with 50 mV of comparator offset gives the ideal codes} -body {
    set codes [convert ramp ideal_stage.txt +input=ramp +conversions=301 +ramp_from=-0.51 +ramp_to=0.51]
    list [llength $codes] [ramp_errors $codes -0.51 0.51] [lindex $codes 0] [lindex $codes end]
} -result {301 {} 0 1023}

test pipeline-2 {200 mV of offset, beyond the quarter-scale redundancy, gives wrong codes} -body {
    set codes [convert beyond offset_beyond.txt +input=ramp +conversions=301 +ramp_from=-0.51 +ramp_to=0.51]
    expr {[llength [ramp_errors $codes -0.51 0.51]] > 10}
} -result 1

test pipeline-3 {a coherent sine lands in its bin at its level with a 10-bit noise floor} -body {
    set codes [convert sine ideal_stage.txt +input=sine +conversions=256 +cycles=29 +amplitude=0.4]
    set figures [spectrum::figures $codes 29 512]
    list [dict get $figures signal_bin] [format %.2f [dict get $figures signal_dbfs]] \
        [expr {[dict get $figures sndr_db] > 59.0 && [dict get $figures sndr_db] < 64.0}]
} -result {29 -1.94 1}

# BAD SETTINGS
test pipeline-4 {a run without a code file fails} -body {
    exec vvp -n $binary +jasra_params=[file join $cases ideal_stage.txt]
} -returnCodes error -match glob -result {*no +codes=FILE*}

test pipeline-5 {an unknown input kind fails} -body {
    exec vvp -n $binary +jasra_params=[file join $cases ideal_stage.txt] +codes=[file join $scratch x.txt] +input=step
} -returnCodes error -match glob -result {*ramp or sine, not step*}

cleanupTests
