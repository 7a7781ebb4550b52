package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post bootswitch_stress.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases bootswitch_stress]

proc figures_of {name} {
    set figures [bootswitch_stress::figures [bootswitch_stress::read [file join $::cases $name]]]
    list [format %.1f [dict get $figures overstress_mv]] [dict get $figures gate_source_v] \
        [dict get $figures gate_drain_v] [dict get $figures worst_device]
}

test stress-1 {the overstress is the largest device voltage less the supply, in mV} -body {
    figures_of two_devices.txt
} -result {100.0 1.85 1.9 xssp.xms}

test stress-2 {the worst device is found in either order} -body {
    figures_of two_devices_swapped.txt
} -result {100.0 1.85 1.9 xssp.xms}

test stress-3 {a gate-source voltage can set the overstress} -body {
    lrange [figures_of gate_source_worst.txt] 0 0
} -result 130.0

test stress-4 {under the supply the figure is negative} -body {
    set stress [dict create supply 1.98 devices {a {1.5 1.7}}]
    format %.1f [dict get [bootswitch_stress::figures $stress] overstress_mv]
} -result -280.0

test stress-5 {a missing stress file fails} -body {
    bootswitch_stress::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {stress file * is missing}

test stress-6 {a garbled voltage fails} -body {
    bootswitch_stress::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*'1.9x' is not a voltage magnitude}

test stress-7 {a file without the supply fails} -body {
    bootswitch_stress::read [file join $cases no_supply.txt]
} -returnCodes error -match glob -result {stress file * has no supply line}

test stress-8 {a file without devices fails} -body {
    bootswitch_stress::read [file join $cases no_devices.txt]
} -returnCodes error -match glob -result {stress file * has no devices}

test stress-9 {a device line short of a voltage fails} -body {
    bootswitch_stress::read [file join $cases short_line.txt]
} -returnCodes error -match glob -result {*is not 'device NAME VGS VGD'}

cleanupTests
