set sizing_dir [file dirname [file normalize [info script]]]
source [file join $sizing_dir device.tcl]

# Sweeps at the corner signoff gives, fits every length and prints the worst gm/ID error
proc fit_bench {folder header netlist} {
    set decks [device::sweep_corner $folder ".include $header" "" $netlist]
    device::run_decks $decks
    set sweeps [device::load_corner $folder]
    set worst 0.0
    dict for {type by_length} $sweeps {
        dict for {length sweep} $by_length {
            set fit [device::fit $sweep]
            lassign [dict get $fit span] top bottom
            puts [format "%s L %s um: I0 %.4g A/um, gm0 %.4g S/um, qsat %.3g, worst error %.2f%% over %d points, gm/ID %.1f to %.1f 1/V" \
                $type $length [dict get $fit i0] [dict get $fit gm0] [dict get $fit qsat] \
                [expr {100.0 * [dict get $fit error]}] [dict get $fit points] $top $bottom]
            set worst [expr {max($worst, [dict get $fit error])}]
        }
    }
    return [expr {100.0 * $worst}]
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            puts stderr "fit_bench: $name is not set"
            exit 1
        }
    }
    if {[catch {fit_bench $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)} worst]} {
        puts stderr "fit_bench: $worst"
        exit 1
    }
    wave::figure fit_err_pct $worst
}
