package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. sizing resize_netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sizing]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# W, L and nf of each XM card, continuation lines joined
proc card_sizes {text} {
    set result {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp {^(XM\d+) .* L=(\S+) .*W=(\S+) nf=(\S+)} $line -> name length width count]} {
            lappend result $name $width $length $count
        }
    }
    return $result
}

test resize-1 {every device takes its new W, L and nf, on continuation lines too} -body {
    set sizes {M1 {62.4 0.5 8} M2 {62.4 0.5 8} M10 {150 1 20}}
    card_sizes [resize::apply [read_text [file join $cases ota_sample.spice]] $sizes]
} -result {XM1 62.4 0.5 8 XM2 62.4 0.5 8 XM10 150 1 20}

test resize-2 {the rest of the netlist is left as it was} -body {
    set text [read_text [file join $cases ota_sample.spice]]
    set resized [resize::apply $text {M1 {31.2 0.5 4} M2 {31.2 0.5 4} M10 {75 2 10}}]
    expr {[string trimright $resized] eq [string trimright [regsub {W=31\.20} $text W=31.2]]}
} -result 1

test resize-3 {a netlist device without a size fails} -body {
    resize::apply [read_text [file join $cases ota_sample.spice]] {M1 {31.2 0.5 4} M2 {31.2 0.5 4}}
} -returnCodes error -result {the sizes give no M10}

test resize-4 {a size without a netlist device fails} -body {
    resize::apply [read_text [file join $cases ota_sample.spice]] {M1 {31.2 0.5 4} M2 {31.2 0.5 4} M10 {75 2 10} M11 {75 2 10}}
} -returnCodes error -result {M11 is not in the netlist}

test resize-5 {a card without its nf fails} -body {
    resize::apply "XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=7\n" {M1 {14 0.5 2}}
} -returnCodes error -result {M1 carries 0 nf= settings, one wanted}

cleanupTests
