package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches post comparator_offset.tcl]
set cases [file join $root tests cases comparator_offset]

proc case {name} {
    offset::offset [wave::read [file join $::cases $name]]
}

test offset-1 {a rising ramp gives the flip point less the threshold, in mV} -body {
    format %.3f [case rising.txt]
} -result 25.500

test offset-2 {a falling ramp gives a negative offset against its own threshold} -body {
    format %.3f [case falling.txt]
} -result -10.500

test offset-3 {a decision that falls on a rising ramp is taken as swapped outputs} -body {
    case swapped.txt
} -returnCodes error -match glob -result {*swapped*}

test offset-4 {a ramp with no flip fails} -body {
    case no_flip.txt
} -returnCodes error -match glob -result {*never flips*}

test offset-5 {a sample with both outputs low fails} -body {
    case undecided.txt
} -returnCodes error -match glob -result {sample 10 has no decision*}

test offset-6 {a decision that toggles over more than 5 mV fails} -body {
    case chatter.txt
} -returnCodes error -match glob -result {*chatters over 11.0 mV*}

test offset-7 {a garbled value fails} -body {
    case garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test offset-8 {a file without the output vectors fails} -body {
    case no_outputs.txt
} -returnCodes error -match glob -result {*no vector dp*}

test offset-9 {a missing file fails} -body {
    case no_such_file.txt
} -returnCodes error -match glob -result {*missing*}

test offset-10 {run as the post script it prints the figure from ramp.txt} -setup {
    set folder [makeDirectory offset_run]
    file copy -force [file join $cases falling.txt] [file join $folder ramp.txt]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches post comparator_offset.tcl]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory offset_run
} -result {offset_mv = -10.5}

test offset-11 {run as the post script without ramp.txt it exits non-zero} -setup {
    set folder [makeDirectory offset_empty]
} -body {
    set ::env(SIGNOFF_DIR) $folder
    catch {exec tclsh [file join $root benches post comparator_offset.tcl]} message options
    list [dict get $options -code] [string match *missing* $message]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory offset_empty
} -result {1 1}

cleanupTests
