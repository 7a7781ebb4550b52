package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post wave.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases wave]

test wave-1 {columns come back by name in file order} -body {
    set data [wave::read [file join $cases two_vectors.txt]]
    list [dict keys $data] [dict get $data v(b)]
} -result {{time v(a) v(b)} {0.0 0.25 0.5}}

test wave-2 {a missing file fails} -body {
    wave::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*missing*}

test wave-3 {a row with a field missing fails} -body {
    wave::read [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 3*}

test wave-4 {a field that is no number fails} -body {
    wave::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test wave-5 {a figure with no value fails} -body {
    wave::figure settle_ns nan
} -returnCodes error -match glob -result {*no valid value*}

test wave-6 {a figure prints as name = value} -body {
    wave::figure settle_ns 31.25
} -output "settle_ns = 31.25\n"

cleanupTests
