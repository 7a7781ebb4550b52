package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches post ota_slew.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases ota_slew]

test ota_slew-1 {transconductance is the current step over the input step} -body {
    format %.4e [ota_slew::gm {-1e-3 0 1e-3} {-4e-6 0 4e-6}]
} -result 4.0000e-03

test ota_slew-2 {an inverting OTA gives a negative transconductance, not its magnitude} -body {
    format %.4e [ota_slew::gm {-1e-3 1e-3} {4e-6 -4e-6}]
} -result -4.0000e-03

test ota_slew-3 {slew current is the smaller end, with the lower end first} -body {
    format %.4e [ota_slew::slew_current 4e-3 {-1 1} {-4.8e-4 5.0e-4}]
} -result 4.8000e-04

test ota_slew-4 {slew current is the smaller end, with the higher end first} -body {
    format %.4e [ota_slew::slew_current 4e-3 {-1 1} {-5.0e-4 4.8e-4}]
} -result 4.8000e-04

test ota_slew-5 {steered currents against the sign of the transconductance fail} -body {
    ota_slew::slew_current 4e-3 {-1 1} {4.8e-4 -5.0e-4}
} -returnCodes error -match glob -result {*disagree in sign*}

test ota_slew-6 {a sweep that does not drive both ways fails} -body {
    ota_slew::slew_current 4e-3 {0.5 1} {2e-4 5e-4}
} -returnCodes error -match glob -result {*both ways*}

test ota_slew-7 {the bench files give both figures} -body {
    ota_slew::main $cases
} -output "gm_ms = 4\nslew_ua = 480\n"

test ota_slew-8 {a missing sweep file fails} -body {
    set folder [file join [file dirname [file normalize [info script]]] .. build tests ota_slew_missing]
    file mkdir $folder
    file copy -force [file join $cases small.txt] $folder
    ota_slew::main $folder
} -returnCodes error -match glob -result {*missing*}

test ota_slew-9 {a one-point small-signal sweep fails} -body {
    ota_slew::gm {0} {0}
} -returnCodes error -match glob -result {*two or more*}

cleanupTests
