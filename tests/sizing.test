package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here .. sizing sizing.tcl]
set cases [file join $here cases sizing]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Synthetic sweep of a 10 um device that follows the model exactly; gds falls as 1/Vds in the twins
proc synthetic_sweep {params {twin_gds {}}} {
    set sweep [dict create vgs {} id {} gm {} gds {} cgg {} cjd {} cgdo {}]
    for {set k 0} {$k < 161} {incr k} {
        set current [expr {1e-10 * 10 ** ($k / 20.0)}]
        dict lappend sweep vgs [expr {0.005 * $k}]
        dict lappend sweep id $current
        dict lappend sweep gm [expr {[device::gm $params [expr {$current / 10.0}]] * 10.0}]
        dict lappend sweep gds [expr {$current / 20.0}]
        dict lappend sweep cgg 2e-14
        dict lappend sweep cjd 1e-14
        dict lappend sweep cgdo 2.5e-15
        foreach vds $device::drain_voltages {
            lassign [device::twin_columns $vds] current_column gds_column
            dict lappend sweep $current_column $current
            if {$twin_gds eq "flat"} {
                dict lappend sweep $gds_column [expr {$current / 20.0}]
            } else {
                dict lappend sweep $gds_column [expr {$current * 0.03 / $vds}]
            }
        }
    }
    return $sweep
}

set known {i0 1e-6 gm0 5e-5 qsat 8.0 gamma_a 0.5 gamma_b 0.16666666666666666}

# MODEL

test model-1 {the charge solves q^2 + 2q = i} -body {
    list [format %.6f [device::charge 99.0]] [format %.6f [device::charge 0.21]]
} -result {9.000000 0.100000}

test model-2 {weak inversion gm/ID approaches gm0/(2 I0)} -body {
    near [device::gm_over_id $known 1e-10] 25.0 0.001
} -result 1

test model-3 {strong inversion gm/ID at i = 99 with velocity saturation} -body {
    # q = 9, so gm/ID = 50/(11*(1 + 9/8))
    near [device::gm_over_id $known 99e-6] [expr {50.0 / (11.0 * 2.125)}] 0.001
} -result 1

test model-4 {strong inversion gm per um at i = 99} -body {
    near [device::gm $known 99e-6] [expr {5e-5 * 9.0 / 2.125}] 0.001
} -result 1

test model-5 {density_for inverts gm/ID} -body {
    set density [device::density_for $known 10.0]
    near [device::gm_over_id $known $density] 10.0 1e-4
} -result 1

test model-6 {a gm/ID above the weak-inversion limit is refused} -body {
    device::density_for $known 30.0
} -returnCodes error -match glob -result {*above the weak-inversion limit*}

test model-7 {with the long-channel coefficients the noise factor runs from 1/2 to 2/3} -body {
    list [format %.3f [device::gamma $known 1e-12]] [format %.3f [device::gamma $known 1e3]]
} -result {0.500 0.667}

test model-8 {the fitted noise factor follows a + b q/(q + 2)} -body {
    # i = 99 gives q = 9, so q/(q + 2) = 9/11
    format %.4f [device::gamma [dict merge $known {gamma_a 1.9 gamma_b 0.44}] 99e-6]
} -result [format %.4f [expr {1.9 + 0.44 * 9.0 / 11.0}]]

# FIT

test fit-1 {the fit recovers I0, gm0 and qsat from a synthetic sweep} -body {
    set fit [device::fit [synthetic_sweep $known]]
    list [near [dict get $fit i0] 1e-6 0.02] [near [dict get $fit gm0] 5e-5 0.02] \
        [near [dict get $fit qsat] 8.0 0.05] [expr {[dict get $fit error] < 0.002}]
} -result {1 1 1 1}

test fit-2 {the fit recovers a second, unlike device} -body {
    set other {i0 3e-7 gm0 1.2e-5 qsat 30.0}
    set fit [device::fit [synthetic_sweep $other]]
    list [near [dict get $fit i0] 3e-7 0.02] [near [dict get $fit gm0] 1.2e-5 0.02] \
        [expr {[dict get $fit error] < 0.002}]
} -result {1 1 1}

test fit-3 {the window runs from 0.75 of the peak down to 4 per volt} -body {
    set fit [device::fit [synthetic_sweep $known]]
    lassign [dict get $fit span] top bottom
    list [expr {$top <= 18.75 && $top > 17.5}] [expr {$bottom >= 4.0 && $bottom < 4.5}]
} -result {1 1}

test fit-4 {the worst error is found at either end of the window} -body {
    set sweep [synthetic_sweep $known]
    set points [device::fit_points $sweep]
    set results {}
    foreach index [list [lindex $points 0] [lindex $points end]] {
        set bent $sweep
        dict set bent gm [lreplace [dict get $sweep gm] $index $index [expr {1.2 * [lindex [dict get $sweep gm] $index]}]]
        lappend results [format %.4f [device::fit_error $known $bent $points]]
    }
    set results
} -result {0.1667 0.1667}

test fit-5 {a sweep that stays in weak inversion fails} -body {
    set sweep [synthetic_sweep $known]
    dict for {name values} $sweep {
        dict set sweep $name [lrange $values 0 40]
    }
    device::fit $sweep
} -returnCodes error -match glob -result {*points inside the gm/ID window, at least 8 wanted}

# CHANNEL NOISE

test noise-1 {the reader splits off 1/f noise and gives gamma against 4kT gm} -body {
    set points [dict get [device::read_noise [file join $cases noise_sample.txt] 27] nfet 0.5]
    lmap point $points {format "%.3g %.1f %.3f" {*}$point}
} -result {{1e-05 10.0 2.000} {3e-05 6.7 1.500}}

test noise-2 {a point under the current floor is left out} -body {
    llength [dict get [device::read_noise [file join $cases noise_sample.txt] 27] nfet 0.5]
} -result 2

test noise-3 {the noise factor scales with the absolute temperature} -body {
    set points [dict get [device::read_noise [file join $cases noise_sample.txt] 125] nfet 0.5]
    format %.3f [lindex $points 0 2]
} -result [format %.3f [expr {2.0 * 300.15 / 398.15}]]

test noise-4 {a missing noise file fails} -body {
    device::read_noise [file join $cases no_such_noise.txt] 27
} -returnCodes error -match glob -result {noise file * is missing}

test noise-5 {a garbled number fails} -body {
    device::read_noise [file join $cases noise_garbled.txt] 27
} -returnCodes error -match glob -result {noise file * is garbled*}

test noise-6 {a noise line that does not follow its own operating point fails} -body {
    device::read_noise [file join $cases noise_unpaired.txt] 27
} -returnCodes error -match glob -result {noise file * is garbled*}

# Points of gamma = a + b q/(q + 2) at densities inside the gm/ID window of the known device
proc noise_points {a b} {
    set points {}
    foreach density {2e-7 5e-7 1e-6 3e-6 1e-5 3e-5} {
        set q [device::charge [expr {$density / 1e-6}]]
        lappend points [list $density [device::gm_over_id $::known $density] [expr {$a + $b * $q / ($q + 2.0)}]]
    }
    return $points
}

test noise-7 {the fit recovers a and b} -body {
    set fit [device::fit_gamma $known [noise_points 1.9 0.4]]
    list [format %.4f [dict get $fit gamma_a]] [format %.4f [dict get $fit gamma_b]] [expr {[dict get $fit gamma_error] < 1e-9}]
} -result {1.9000 0.4000 1}

test noise-8 {the fit recovers a falling noise factor too} -body {
    set fit [device::fit_gamma $known [noise_points 2.4 -0.5]]
    list [format %.4f [dict get $fit gamma_a]] [format %.4f [dict get $fit gamma_b]]
} -result {2.4000 -0.5000}

test noise-9 {points outside the gm/ID window are left out, and too few fail} -body {
    set points [noise_points 1.9 0.4]
    lappend points [list 1e-3 1.0 9.0]
    set fit [device::fit_gamma $known $points]
    list [format %.4f [dict get $fit gamma_a]] [catch {device::fit_gamma $known [lrange $points end-2 end]} message] \
        [string match {? noise points inside the gm/ID window, at least 3 wanted} $message]
} -result {1.9000 1 1}

# Model noise of sizing/ota_sizes.txt against the bench, both at 125 C
proc model_noise {corner} {
    set channel [open [file join $::root sizing ota_sizes.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^# $corner +(.*)$" $text -> fields]} {
        error "sizing/ota_sizes.txt has no model line for $corner"
    }
    return [lindex $fields 7]
}

proc bench_noise {corner} {
    set channel [open [file join $::cases noise_bench.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$corner +(\\S+)$" $text -> value]} {
        error "no bench figure for $corner"
    }
    return $value
}

test noise-10 {the model's noise lands within 20% of the bench at tt and ff_cold} -body {
    lmap {model bench} {tt_hot tt ff_hot ff_cold} {
        expr {abs([model_noise $model] / [bench_noise $bench] - 1.0) <= 0.2}
    }
} -result {1 1}

# SWEEP FILES

test sweep-1 {a valid sweep reads by column name} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    list [llength [dict get $sweep id]] [expr {[lindex [dict get $sweep id] 0] == 1e-9}] \
        [expr {[lindex [dict get $sweep cgdo] 0] == 2.5e-15}]
} -result {24 1 1}

test sweep-2 {a missing sweep file fails} -body {
    device::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {sweep file * is missing}

test sweep-3 {a sweep with a garbled number fails} -body {
    device::read_sweep [file join $cases text_field.txt]
} -returnCodes error -match glob -result {sweep file * is garbled*not a number*}

test sweep-4 {a sweep with a cut row fails} -body {
    device::read_sweep [file join $cases short_row.txt]
} -returnCodes error -match glob -result {sweep file * is garbled*line 13*}

test sweep-5 {a sweep without its gm column fails} -body {
    device::read_sweep [file join $cases no_gm_column.txt]
} -returnCodes error -match glob -result {sweep file * is garbled: no column gm*}

test sweep-6 {a sweep too short to fit fails} -body {
    device::read_sweep [file join $cases few_points.txt]
} -returnCodes error -match glob -result {sweep file * is garbled: 10 points, at least 20 wanted}

test sweep-7 {lookup interpolates per um of width} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    format %.4g [device::lookup $sweep gds 1e-10]
} -result 5e-12

test sweep-9 {gds at a twin's own drain voltage is that twin's} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    # first row: 1 nA in the main device, 0.98 nA in each twin, gds = 0.03 * 1 nA / Vds per 10 um
    format %.4g [device::gds_at $sweep 0.98e-10 0.3]
} -result 1e-11

test sweep-10 {gds between twins is interpolated in log} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    set low [expr {0.03e-9 / 0.3 / 10.0}]
    set high [expr {0.03e-9 / 0.35 / 10.0}]
    near [device::gds_at $sweep 0.98e-10 0.32] [expr {exp(log($low) + 0.4 * (log($high) - log($low)))}] 1e-9
} -result 1

test sweep-11 {gds outside the twin voltages fails} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    device::gds_at $sweep 1e-10 2.5
} -returnCodes error -match glob -result {drain voltage 2.500 V is outside the twin sweeps*}

test sweep-8 {lookup outside the sweep fails} -body {
    set sweep [device::read_sweep [file join $cases valid_sweep.txt]]
    device::lookup $sweep gds 1.0
} -returnCodes error -match glob -result {*outside the sweep*}

# LOOP

test loop-1 {one pole at the unity-gain frequency gives 51.8 degrees} -body {
    format %.1f [ota::phase_margin 1e9 {1e9}]
} -result 51.8

test loop-6 {a zero on the pole at the unity-gain frequency gives back 90 degrees} -body {
    format %.1f [ota::phase_margin 1e9 {1e9} {1e9}]
} -result 90.0

test loop-2 {a far pole leaves 90 degrees} -body {
    format %.1f [ota::phase_margin 1e9 {1e15}]
} -result 90.0

test loop-3 {r = 2 settles with tau plus the overshoot term} -body {
    # zeta = 0.707: envelope exp(-t/tau) times sqrt(2)
    set time [ota::linear_time 1e9 2e9 1.0 [expr {exp(-7.0)}]]
    near $time [expr {(7.0 + 0.5 * log(2.0)) * 1e-9}] 1e-6
} -result 1

test loop-4 {a far non-dominant pole settles as first order} -body {
    set time [ota::linear_time 1e9 1e13 1.0 [expr {exp(-7.0)}]]
    near $time 7e-9 0.001
} -result 1

test loop-5 {r = 4 is critically damped and faster than first order} -body {
    set time [ota::linear_time 1e9 4e9 1.0 [expr {exp(-7.0)}]]
    list [expr {$time < 6e-9}] [expr {$time > 3.5e-9}] \
        [near [ota::step_error 1e9 4e9 $time] [expr {exp(-7.0)}] 1e-6]
} -result {1 1 1}

# CORNER FIGURES

proc synthetic_corner {{twin_gds {}}} {
    set sweep [synthetic_sweep $::known $twin_gds]
    set corner [dict create temp 125 cap high vdd 1.62 tail 0.5 source 0.5 source_drop 0.3 sink_drop 0.3]
    foreach type {nfet pfet} {
        foreach length {0.5 1 2} {
            dict set corner fits $type $length $::known
            dict set corner sweeps $type $length $sweep
        }
    }
    return $corner
}

# At tail 0.5 and source 0.5 the 75 uA branch splits into 50 uA in M10 and 25 uA in M12
set synthetic_sizes {
    M1 {nfet 20 0.5 4} M3 {nfet 40 1 4} M4 {pfet 80 1 8} M6 {pfet 40 1 4} M8 {nfet 40 1 4}
    M10 {nfet 20 1 2} M12 {nfet 5 1 5}
}
set synthetic_currents {M1 140e-6 M3 280e-6 M4 290e-6 M6 150e-6 M8 150e-6 M10 100e-6}

test corner-1 {slewing runs on the whole tail current at the corner scale} -body {
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    set gm [expr {[dict get $figures gm_ms] * 1e-3}]
    set beta [dict get $figures beta]
    set linear_step [expr {140e-6 / ($beta * $gm)}]
    list [near [dict get $figures linear_step_v] $linear_step 1e-6] \
        [near [dict get $figures slewing_ns] [expr {[dict get $figures tau_ns] * (1.0 / $linear_step - 1.0)}] 1e-6] \
        [near [dict get $figures settle_ns] [expr {1.5 + [dict get $figures slewing_ns] + [dict get $figures linear_ns]}] 1e-9]
} -result {1 1 1}

test corner-2 {input gm comes from the fit at the scaled current} -body {
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    near [dict get $figures gm_ms] [expr {[device::gm $known [expr {70e-6 / 20.0}]] * 20.0 * 1e3}] 1e-9
} -result 1

test corner-3 {the sampled noise term at 125 C with cap high} -body {
    # kT(2 Cs + Cp)/Cs^2 per side, doubled for the differential output
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    set unit [expr {1.3e-12 * 1.114}]
    set sampled [expr {2.0 * 1.380649e-23 * 398.15 * (2.0 * $unit + 0.30e-12) / ($unit * $unit)}]
    expr {[dict get $figures noise_v2] > $sampled && [dict get $figures noise_v2] < 2.5 * $sampled}
} -result 1

test corner-4 {output branches take what the sources leave after the input pair} -body {
    set branch [ota::branch_currents [dict create tail 0.5 source 0.8] $synthetic_currents]
    set results {}
    foreach {name expected} {M1 70e-6 M3 140e-6 M4 232e-6 M6 162e-6 M8 162e-6 M10 50e-6 M12 112e-6} {
        lappend results [near [dict get $branch $name] $expected 1e-9]
    }
    set results
} -result {1 1 1 1 1 1 1}

test corner-5 {sources that leave nothing for the output branches fail} -body {
    ota::branch_currents [dict create tail 1.0 source 0.4] $synthetic_currents
} -returnCodes error -match glob -result {*no current for the output branches}

test corner-10 {a fixed sink that takes the whole branch fails} -body {
    # 92 uA of branch against 100 uA in the fixed sink
    ota::branch_currents [dict create tail 1.0 source 0.8] $synthetic_currents
} -returnCodes error -result {the fixed sink takes 100.0 uA of the 92.0 uA branch, leaving no current for the CMFB sink}

test corner-6 {the tail sits one input Vgs and the body shift below vcmi} -body {
    set corner [synthetic_corner]
    set vgs [device::vgs_at [dict get $corner sweeps nfet 0.5] [expr {70e-6 / 20.0}]]
    near [ota::tail_voltage $synthetic_sizes $corner $synthetic_currents] [expr {0.95 - $vgs - 0.04}] 1e-9
} -result 1

test corner-7 {with gds independent of Vds the chord gain equals the gain at vcm} -body {
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner flat] $synthetic_currents]
    near [dict get $figures chord_db] [dict get $figures gain_db] 1e-9
} -result 1

test corner-8 {gds rising towards either end of the swing puts the chord below the gain at vcm} -body {
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    expr {[dict get $figures chord_db] < [dict get $figures gain_db] - 0.05}
} -result 1

test corner-9 {the gain follows gm1 times the two output resistances in parallel} -body {
    # flat twins: every gds is I/20 per um at its density, every gm from the fit
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner flat] $synthetic_currents]
    set gm1 [expr {[device::gm $known 3.5e-6] * 20.0}]
    set gds1 [expr {70e-6 / 20.0}]
    set gds4 [expr {145e-6 / 20.0}]
    set branch 75e-6
    set gm6 [expr {[device::gm $known [expr {$branch / 40.0}]] * 40.0}]
    set gds6 [expr {$branch / 20.0}]
    set up [expr {(1.0 + $gm6 / $gds6) / ($gds4 + $gds1)}]
    set down [expr {(1.0 + $gm6 / $gds6) / $gds6}]
    # gds is read between sweep rows, interpolated in log current, so allow 0.05 dB
    set expected [expr {20.0 * log10($gm1 * $up * $down / ($up + $down))}]
    expr {abs([dict get $figures gain_db] - $expected) < 0.05}
} -result 1

test corner-11 {the cascode node carries the junctions and overlaps of both sinks} -body {
    # per um: Cgg 2 fF, junction 1 fF, overlap 0.25 fF; M8 is 40 um, M10 20 um, M12 5 um
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    set gm8 [expr {[device::gm $known [expr {75e-6 / 40.0}]] * 40.0}]
    set cap [expr {40.0 * 3e-15 + 20.0 * 1.25e-15 + 5.0 * 1.25e-15}]
    near [dict get $figures cascode_mhz] [expr {$gm8 / $cap / (2e6 * acos(-1))}] 1e-6
} -result 1

test corner-12 {the noise factor counts both sinks} -body {
    set figures [ota::evaluate $synthetic_sizes [synthetic_corner] $synthetic_currents]
    set terms {}
    foreach {current width} {70e-6 20.0 145e-6 80.0 50e-6 20.0 25e-6 5.0} {
        set density [expr {$current / $width}]
        lappend terms [expr {[device::gamma $known $density] * [device::gm $known $density] * $width}]
    }
    lassign $terms input source fixed cmfb
    near [dict get $figures noise_factor] [expr {1.0 + ($source + $fixed + $cmfb) / $input}] 1e-9
} -result 1

test corner-13 {the NMOS headroom takes the larger 2 ID/gm of the two sinks} -body {
    set results {}
    foreach cmfb {{nfet 5 1 5} {nfet 200 1 20}} current {25e-6 50e-6} width {5.0 20.0} {
        set sizes [dict replace $synthetic_sizes M12 $cmfb]
        set figures [ota::evaluate $sizes [synthetic_corner] $synthetic_currents]
        set cascode [expr {2.0 / [device::gm_over_id $known [expr {75e-6 / 40.0}]]}]
        set sink [expr {2.0 / [device::gm_over_id $known [expr {$current / $width}]]}]
        lappend results [near [dict get $figures headroom_n_v] [expr {$cascode + $sink + 0.05}] 1e-9]
    }
    set results
} -result {1 1}

# SPLIT SINK

set tail_and_copy {M3 {nfet 1152.00 2 144} M10 {nfet 384.00 2 48}}

test split-1 {the fixed sink takes the whole replica shares of tail fingers nearest 186 uA} -body {
    # 186/520 of 144 fingers is 51.5, and the nearest multiple of 12 is 48
    sizing::size_fixed_sink {M3 {nfet 1152.00 2 144}}
} -result {nfet 384.00 2 48}

test split-2 {the fixed sink's tt current is its finger share of the tail} -body {
    set currents [sizing::model_currents $tail_and_copy]
    list [near [dict get $currents M10] [expr {520e-6 * 48 / 144.0}] 1e-9] [dict get $currents M3]
} -result {1 520e-6}

test split-3 {at the tt factors the 234 uA branch splits into 157 and 77 uA} -body {
    # sources 540 x 0.953 = 514.6 uA, input 260 x 0.908 = 236.1 uA, fixed sink 173.3 x 0.908 = 157.4 uA
    set branch [ota::branch_currents [dict create tail 0.908 source 0.953] [sizing::model_currents $tail_and_copy]]
    list [near [dict get $branch M6] 278.54e-6 1e-4] [near [dict get $branch M10] 157.39e-6 1e-4] \
        [near [dict get $branch M12] 121.15e-6 1e-4]
} -result {1 1 1}

test split-4 {widths round up to whole fingers of the fixed finger width, in steps} -body {
    list [sizing::fingers M12 96.0] [sizing::fingers M4 1900.0 12] [sizing::fingers M1 100.0 4] [sizing::fingers M4 1.0 12]
} -result {{96.00 48} {1920.00 240} {112.00 16} {96.00 12}}

test split-5 {a corner that leaves nothing for the CMFB sink fails by name} -body {
    sizing::check_split $tail_and_copy {tt {tail 0.908 source 0.953} ss_cold {tail 1.0 source 0.7}}
} -returnCodes error -result {at ss_cold: the fixed sink takes 173.3 uA of the 118.0 uA branch, leaving no current for the CMFB sink}

test split-6 {every corner of the sizing table leaves current for the CMFB sink} -body {
    set fits {}
    foreach [list name {*}$sizing::corner_fields] $sizing::corners {
        dict set fits $name [dict create tail $tail source $source]
    }
    sizing::check_split $tail_and_copy $fits
} -result {}

test split-7 {the sizes file lists both sinks and their copies} -body {
    set sizes [dict merge $synthetic_sizes {M12 {nfet 96.00 1 48}}]
    lrange [sizing::device_lines $sizes] end-3 end
} -result {{M10       20     1   2} {M11       20     1   2} {M12    96.00     1  48} {M13    96.00     1  48}}

# SQUARE LAW

# A 10 um device that follows I = (k'/2)(W/L)(Vgs - Vt)^2 above Vt exactly, with 1 pA below it
proc square_sweep {kprime threshold length} {
    set sweep [dict create vgs {} id {} gm {}]
    for {set k 0} {$k <= 180} {incr k} {
        set vgs [expr {0.01 * $k}]
        set overdrive [expr {$vgs - $threshold}]
        dict lappend sweep vgs $vgs
        if {$overdrive > 0.0} {
            dict lappend sweep id [expr {0.5 * $kprime * 10.0 / $length * $overdrive * $overdrive}]
            dict lappend sweep gm [expr {$kprime * 10.0 / $length * $overdrive}]
        } else {
            dict lappend sweep id 1e-12
            dict lappend sweep gm 0.0
        }
    }
    return $sweep
}

test squarelaw-1 {the fit recovers k' and Vt of a square-law device} -body {
    set law [squarelaw::fit [square_sweep 2e-4 0.45 0.5] 0.5]
    list [near [dict get $law kprime] 2e-4 1e-6] [near [dict get $law vt] 0.45 1e-6] [expr {[dict get $law error] < 1e-9}]
} -result {1 1 1}

test squarelaw-2 {k' is per square, so a longer device of equal k' carries less current} -body {
    set law [squarelaw::fit [square_sweep 1e-4 0.6 2.0] 2.0]
    list [near [dict get $law kprime] 1e-4 1e-6] [near [dict get $law vt] 0.6 1e-6]
} -result {1 1}

test squarelaw-3 {the fit takes only the strong-inversion points, from 0.2 to 0.5 V of overdrive} -body {
    # gm/ID = 2/(Vgs - Vt), between 4 and 10 per volt
    set law [squarelaw::fit [square_sweep 2e-4 0.45 0.5] 0.5]
    dict get $law points
} -result 31

test squarelaw-4 {a sweep that never reaches strong inversion fails} -body {
    set sweep [square_sweep 2e-4 0.45 0.5]
    dict for {name values} $sweep {
        dict set sweep $name [lrange $values 0 60]
    }
    squarelaw::fit $sweep 0.5
} -returnCodes error -match glob -result {*points in strong inversion, at least 8 wanted}

test squarelaw-5 {overdrive and width are inverses at 100 uA, k' = 200 uA/V^2 and W/L = 10} -body {
    set law {kprime 2e-4 vt 0.45}
    list [format %.4f [squarelaw::overdrive $law 5.0 0.5 100e-6]] \
        [format %.3f [squarelaw::width_for $law 0.5 100e-6 [expr {sqrt(0.1)}]]]
} -result {0.3162 5.000}

# The synthetic corner with a square law on every device
proc square_corner {} {
    set corner [synthetic_corner]
    foreach type {nfet pfet} {
        foreach length {0.5 1 2} {
            dict set corner laws $type $length {kprime 2e-4 vt 0.45}
        }
    }
    return $corner
}

test squarelaw-6 {first-order settling: slewing, then tau ln(dV_lin/eps) with gm = 2 I/Vov} -body {
    set figures [squarelaw::evaluate $synthetic_sizes [square_corner] $synthetic_currents]
    # 70 uA in a 20 um, L = 0.5 device: Vov = sqrt(2 I L/(k' W)), gm = 2 I/Vov
    set overdrive [expr {sqrt(2.0 * 70e-6 * 0.5 / (2e-4 * 20.0))}]
    set gm [expr {2.0 * 70e-6 / $overdrive}]
    set tau [expr {[dict get $figures load_pf] * 1e-12 / ([dict get $figures beta] * $gm)}]
    set linear_step [expr {140e-6 / ([dict get $figures beta] * $gm)}]
    set expected [expr {1.5e-9 + $tau * (1.0 / $linear_step - 1.0) + $tau * log($linear_step * 5120.0)}]
    list [near [dict get $figures gm_ms] [expr {$gm * 1e3}] 1e-9] [near [dict get $figures settle_ns] [expr {$expected * 1e9}] 1e-9]
} -result {1 1}

test squarelaw-7 {the tail sits Vt and the pair's overdrive below vcmi, less the body shift} -body {
    set figures [squarelaw::evaluate $synthetic_sizes [square_corner] $synthetic_currents]
    set overdrive [expr {sqrt(2.0 * 70e-6 * 0.5 / (2e-4 * 20.0))}]
    near [dict get $figures tail_v] [expr {0.95 - 0.04 - 0.45 - $overdrive}] 1e-9
} -result 1

test squarelaw-11 {pair bounds: the floor at 0.2 V and the tail margin of 50 mV} -body {
    # 70 uA in the pair: 8.75 um at 0.2 V; the tail device at 140 uA on 40 um leaves
    # 0.95 - 0.04 - 0.45 - 0.1871 - 0.05 = 0.2229 V of overdrive, 7.04 um
    set fits [dict create ss_hot [square_corner] ss_cold [square_corner]]
    lmap width [squarelaw::pair_bounds $synthetic_sizes $fits $synthetic_currents] {format %.2f $width}
} -result {8.75 7.04}

test squarelaw-8 {currents scale with the input device in the charge-sheet proportions} -body {
    set currents [squarelaw::currents 130e-6]
    lmap name {M1 M3 M4 M6 M8} {format %.1f [expr {[dict get $currents $name] * 1e6}]}
} -result {130.0 260.0 270.0 140.0 140.0}

test squarelaw-9 {the tt currents line of a sizes file reads in uA} -body {
    squarelaw::read_currents [file join $cases sizes_currents.txt]
} -result {M1 209.0 M3 418.0 M4 434.1}

test squarelaw-10 {a sizes file without currents gives none, a garbled line fails} -body {
    list [squarelaw::read_currents [file join $cases sizes_sample.txt]] \
        [catch {squarelaw::read_currents [file join $cases sizes_currents_garbled.txt]} message] \
        [string match {*garbled current line*} $message]
} -result {{} 1 1}

cleanupTests
