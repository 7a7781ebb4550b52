set sizing_dir [file dirname [file normalize [info script]]]
source [file join $sizing_dir device.tcl]
source [file join $sizing_dir ota.tcl]
source [file join $sizing_dir squarelaw.tcl]

namespace eval sizing {
    variable root [file dirname $::sizing_dir]
    variable run_folder [file join $root build sizing]
    variable output [file join $root sizing ota_sizes.txt]

    # The tail and source factors scale the tt currents, and the drops are the M4 and M10 drain voltages,
    # all read from the schematic's operating point in ota_ac (signoff sim, schematic). ff_hot is ff_cold
    # and tt_hot is tt at 125 C, where the noise row runs.
    variable corners {
        tt          tt 27   1.80 nom   0.905 0.953 0.226 0.204
        ss_hot      ss 125  1.62 high  0.951 0.983 0.274 0.248
        ss_cold     ss -40  1.62 high  0.594 0.624 0.159 0.148
        ff_cold     ff -40  1.98 low   0.908 0.978 0.196 0.178
        ss_hot_rlow ss 125  1.62 low   1.509 1.562 0.314 0.296
        tt_hot      tt 125  1.80 nom   1.155 1.205 0.304 0.272
        ff_hot      ff 125  1.98 low   1.485 1.562 0.347 0.308
    }
    variable corner_fields {model temp vdd cap tail source source_drop sink_drop}

    # Currents at tt, A
    variable currents {M1 260e-6 M3 520e-6 M4 540e-6 M6 280e-6 M8 280e-6}
    variable fixed_sink 186e-6         ;# A at tt in M10, rounded to whole M3 fingers

    variable lengths {M1 0.5 M3 2 M4 2 M6 1 M8 2 M12 1}
    variable types {M1 nfet M3 nfet M4 pfet M6 pfet M8 nfet M12 nfet}

    # 2 ID/gm targets at the sizing corner, V; the stacks keep their gain out to 0.25 V either side of vcm.
    # The constant-gm bias gives the largest overdrive hot with the resistors low, so the sources are sized there.
    variable sizing_corner ss_hot_rlow
    variable vdsat_targets {M3 0.153 M4 0.22 M6 0.20 M8 0.16}
    variable finger_widths {M1 7.0 M3 8.0 M4 8.0 M6 8.0 M8 8.0 M12 2.0}    ;# um, fixed so that layout follows by count

    # The vbcm replica in the bias copies one twelfth of an output branch with whole fingers of the
    # OTA's own devices, so the source count is a multiple of 12 and the tail's of 24 (two input halves)
    variable replica_share 12
    variable finger_steps {M3 24 M4 12 M6 1 M8 1}

    # The CMFB sink M12 gets as many fingers as the fixed sink, 2 um each, so that its gate stays near the
    # sense caps that drive cmc. The rest of the branch then sets its 2 ID/gm, which the headroom check covers.
    variable cmfb_ratio 1.0

    # The pair's gate joins Cp, so the stage's gain error at ss_hot_rlow rises again above about 20 fingers
    # (0.090% at 20 against 0.097% at 24), more than the model's feedback factor shows
    variable pair_max 140.0            ;# um

    variable margin_min 65.0           ;# deg at ff_cold
    variable noise_max 7.9e-8          ;# V^2 at ff, cap low, 125 C
    variable settle_max 40.0           ;# ns at ss_hot and ss_cold, the 45 ns row less the model's error
    variable tail_margin_min 0.05      ;# V, tail voltage above the 2 ID/gm of M3 at every corner
    variable gain_min 70.0             ;# dB at ss_hot, at vcm
    variable chord_min 68.0            ;# dB over the full swing at the four signoff corners
}

# SWEEPS AND FITS

proc sizing::fit_corners {} {
    variable run_folder
    variable corners
    variable corner_fields
    set decks {}
    foreach [list name {*}$corner_fields] $corners {
        set folder [file join $run_folder $name]
        lappend decks {*}[device::sweep_corner $folder ".lib $device::kit_lib $model" $temp]
    }
    device::run_decks $decks
    return [load_corners]
}

# Fits the sweeps already in the run folder
proc sizing::load_corners {} {
    variable run_folder
    variable corners
    variable corner_fields
    set result {}
    foreach [list name {*}$corner_fields] $corners {
        set folder [file join $run_folder $name]
        set sweeps [device::load_corner $folder]
        set noise [device::read_noise [file join $folder [device::noise_name]] $temp]
        set fits {}
        dict for {type by_length} $sweeps {
            dict for {length sweep} $by_length {
                set fit [device::fit $sweep]
                if {![dict exists $noise $type $length]} {
                    error "noise file of $name has no $type at L = $length"
                }
                dict set fits $type $length [dict merge $fit [device::fit_gamma $fit [dict get $noise $type $length]]]
            }
        }
        set corner [dict create sweeps $sweeps fits $fits]
        foreach field [lrange $corner_fields 1 end] {
            dict set corner $field [set $field]
        }
        dict set result $name $corner
    }
    return $result
}

# SIZES

# Rounds a width up to whole fingers of the device's fixed finger width, the count a multiple of step
proc sizing::fingers {name width {step 1}} {
    variable finger_widths
    set finger [dict get $finger_widths $name]
    set count [expr {max($step, int(ceil($width / $finger / $step - 1e-9)) * $step)}]
    return [list [format %.2f [expr {$finger * $count}]] $count]
}

# tt currents for the model, with the fixed sink's share of the tail taken from its fingers
proc sizing::model_currents {sizes {currents {}}} {
    if {![dict size $currents]} {
        set currents $sizing::currents
    }
    set tail [lindex [dict get $sizes M3] 3]
    set copy [lindex [dict get $sizes M10] 3]
    return [dict replace $currents M10 [expr {[dict get $currents M3] * $copy / $tail}]]
}

# The fixed sink is a copy of the tail on vbn, in the count of tail fingers nearest its tt current
# that the vbcm replica can take a whole share of
proc sizing::size_fixed_sink {sizes} {
    variable currents
    variable fixed_sink
    variable replica_share
    lassign [dict get $sizes M3] type width length count
    set copy [expr {max(1, round($fixed_sink / [dict get $currents M3] * $count / $replica_share)) * $replica_share}]
    return [list $type [format %.2f [expr {$width / $count * $copy}]] $length $copy]
}

# Every corner must leave current for the CMFB sink once the fixed sink takes its share
proc sizing::check_split {sizes fits {currents {}}} {
    set currents [model_currents $sizes $currents]
    dict for {name corner} $fits {
        if {[catch {ota::branch_currents $corner $currents} message]} {
            error "at $name: $message"
        }
    }
}

proc sizing::size_sources {corner} {
    variable currents
    variable lengths
    variable types
    variable vdsat_targets
    variable cmfb_ratio
    variable finger_widths
    variable finger_steps
    set sizes {}

    # The sinks are not sized from their currents, so the fixed sink's share is left out here
    set branch [ota::branch_currents $corner [dict replace $currents M10 0.0]]
    dict for {name target} $vdsat_targets {
        set type [dict get $types $name]
        set length [dict get $lengths $name]
        set fit [dict get $corner fits $type $length]
        set current [dict get $branch $name]
        set density [device::density_for $fit [expr {2.0 / $target}]]
        lassign [fingers $name [expr {$current / $density}] [dict get $finger_steps $name]] width count
        dict set sizes $name [list $type $width $length $count]
    }
    dict set sizes M10 [size_fixed_sink $sizes]
    set count [expr {round([lindex [dict get $sizes M10] 3] * $cmfb_ratio)}]
    lassign [fingers M12 [expr {$count * [dict get $finger_widths M12]}]] width count
    dict set sizes M12 [list [dict get $types M12] $width [dict get $lengths M12] $count]
    return $sizes
}

# Input pair: r falls as the pair widens, so the ff_cold margin bounds it from above.
# Take the widest pair within 0.3 ns of the best worst-case settling among those that keep the margin,
# since gm1 sets the gain once the output resistance is fixed.
proc sizing::size_input {sizes fits} {
    variable lengths
    variable margin_min
    variable tail_margin_min
    set currents [model_currents $sizes]
    set results {}
    variable pair_max
    for {set width 8.0} {$width <= $pair_max} {set width [expr {$width * 1.05}]} {
        lassign [fingers M1 $width 4] rounded count
        dict set sizes M1 [list nfet $rounded [dict get $lengths M1] $count]
        set squeezed 0
        dict for {name corner} $fits {
            if {[ota::tail_margin $sizes $corner $currents] < $tail_margin_min} {
                set squeezed 1
            }
        }
        if {$squeezed} continue
        set fast [ota::evaluate $sizes [dict get $fits ff_cold] $currents]
        if {[dict get $fast pm_deg] < $margin_min} continue
        set worst 0.0
        foreach name {ss_hot ss_cold} {
            set figures [ota::evaluate $sizes [dict get $fits $name] $currents]
            set worst [expr {max($worst, [dict get $figures settle_ns])}]
        }
        lappend results [list $rounded $count $worst]
    }
    if {![llength $results]} {
        error "no input pair keeps $margin_min degrees at ff_cold and $tail_margin_min V across the tail"
    }
    set best [lindex [lsort -real -index 2 $results] 0 2]
    foreach item [lreverse $results] {
        if {[lindex $item 2] <= $best + 0.3} {
            return [lrange $item 0 1]
        }
    }
}

proc sizing::size {fits} {
    variable lengths
    variable sizing_corner
    set sizes [size_sources [dict get $fits $sizing_corner]]
    check_split $sizes $fits
    lassign [size_input $sizes $fits] width count
    dict set sizes M1 [list nfet $width [dict get $lengths M1] $count]
    return $sizes
}

# OUTPUT

# Pairs share their half's size
proc sizing::device_lines {sizes} {
    set lines {}
    foreach {name source} {M1 M1 M2 M1 M3 M3 M4 M4 M5 M4 M6 M6 M7 M6 M8 M8 M9 M8 M10 M10 M11 M10 M12 M12 M13 M12} {
        lassign [dict get $sizes $source] type width length count
        lappend lines [format "%-4s %7s %5s %3d" $name $width $length $count]
    }
    return $lines
}

proc sizing::write_sizes {path sizes fits} {
    set currents [model_currents $sizes]
    set lines [list "# Generated by sizing/sizing.tcl; regenerate with: tclsh sizing/sizing.tcl"]
    lappend lines "# NAME W L NF (um)"
    lappend lines {*}[device_lines $sizes]
    lappend lines "# Model figures per corner from the charge-sheet fit at that corner (ff_hot is ff, cap low, 125 C)"
    lappend lines "# noise is given at 125 C only; gain_db is at vcm and chord_db over vcm +/- 0.25 V per leg"
    lappend lines "# corner   settle_ns slew_ns tau_ns tau_env_ns  r    pm_deg gm_ms noise_v2 gain_db chord_db tail_v"
    foreach name [dict keys $fits] {
        set figures [ota::evaluate $sizes [dict get $fits $name] $currents]
        set noise -
        if {[dict get $fits $name temp] == 125} {
            set noise [format %.2e [dict get $figures noise_v2]]
        }
        lappend lines [format "# %-8s %9.1f %7.1f %6.2f %10.2f %5.2f %6.1f %5.2f %8s %7.1f %8.1f %6.3f" $name \
            [dict get $figures settle_ns] [dict get $figures slewing_ns] [dict get $figures tau_ns] \
            [dict get $figures tau_env_ns] [dict get $figures r] [dict get $figures pm_deg] \
            [dict get $figures gm_ms] $noise [dict get $figures gain_db] [dict get $figures chord_db] \
            [dict get $figures tail_v]]
    }
    set hot [ota::evaluate $sizes [dict get $fits $sizing::sizing_corner] $currents]
    lappend lines [format "# headroom at $sizing::sizing_corner: NMOS stack %.3f V (max 0.5), PMOS stack %.3f V (max 0.62)" \
        [dict get $hot headroom_n_v] [dict get $hot headroom_p_v]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Targets the sizes must meet in the model
proc sizing::check {sizes fits} {
    variable margin_min
    variable noise_max
    variable settle_max
    variable gain_min
    variable chord_min
    variable tail_margin_min
    check_split $sizes $fits
    set currents [model_currents $sizes]
    set misses {}
    variable sizing_corner
    set hot [ota::evaluate $sizes [dict get $fits $sizing_corner] $currents]
    if {[dict get $hot headroom_n_v] > 0.5} {
        lappend misses [format "NMOS stack needs %.3f V at %s" [dict get $hot headroom_n_v] $sizing_corner]
    }
    if {[dict get $hot headroom_p_v] > 0.62} {
        lappend misses [format "PMOS stack needs %.3f V at %s" [dict get $hot headroom_p_v] $sizing_corner]
    }
    foreach name {ss_hot ss_cold} {
        set settle [dict get [ota::evaluate $sizes [dict get $fits $name] $currents] settle_ns]
        if {$settle > $settle_max} {
            lappend misses [format "settling %.1f ns at %s" $settle $name]
        }
    }
    set margin [dict get [ota::evaluate $sizes [dict get $fits ff_cold] $currents] pm_deg]
    if {$margin < $margin_min} {
        lappend misses [format "phase margin %.1f deg at ff_cold" $margin]
    }
    set noise [dict get [ota::evaluate $sizes [dict get $fits ff_hot] $currents] noise_v2]
    if {$noise > $noise_max} {
        lappend misses [format "noise %.3g V^2 at ff, cap low, 125 C" $noise]
    }
    if {[dict get $hot gain_db] < $gain_min} {
        lappend misses [format "gain %.1f dB at %s" [dict get $hot gain_db] $sizing_corner]
    }
    foreach name {tt ss_hot ss_cold ff_cold ss_hot_rlow} {
        set figures [ota::evaluate $sizes [dict get $fits $name] $currents]
        if {[dict get $figures chord_db] < $chord_min} {
            lappend misses [format "chord gain %.1f dB at %s" [dict get $figures chord_db] $name]
        }
    }
    dict for {name corner} $fits {
        set margin [ota::tail_margin $sizes $corner $currents]
        if {$margin < $tail_margin_min} {
            lappend misses [format "tail margin %.3f V at %s" $margin $name]
        }
    }
    if {[llength $misses]} {
        error "sizes miss their targets: [join $misses {; }]"
    }
}

proc sizing::report {sizes fits} {
    set currents [model_currents $sizes]
    foreach name [dict keys $fits] {
        puts "== $name"
        dict for {key value} [ota::evaluate $sizes [dict get $fits $name] $currents] {
            puts [format "  %-14s %s" $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv]} {
        set sizing::run_folder [file normalize [lindex $argv 0]]
    }
    set fits [sizing::fit_corners]
    foreach name [dict keys $fits] {
        dict for {type by_length} [dict get $fits $name fits] {
            dict for {length fit} $by_length {
                puts [format "fit %-8s %s L=%-4s I0=%.3e A/um gm0=%.3e S/um qsat=%.3g error=%.1f%% gamma=%.2f+%.2f*q/(q+2) error=%.1f%%" \
                    $name $type $length [dict get $fit i0] [dict get $fit gm0] [dict get $fit qsat] [expr {100 * [dict get $fit error]}] \
                    [dict get $fit gamma_a] [dict get $fit gamma_b] [expr {100 * [dict get $fit gamma_error]}]]
            }
        }
    }
    set sizes [sizing::size $fits]
    sizing::report $sizes $fits
    sizing::check $sizes $fits
    sizing::write_sizes $sizing::output $sizes $fits
    puts "wrote $sizing::output"

    # SQUARE-LAW SIZING FOR COMPARISON
    set fits [squarelaw::fit_corners $fits]
    dict for {name corner} $fits {
        dict for {type by_length} [dict get $corner laws] {
            dict for {length law} $by_length {
                puts [format "square law %-11s %s L=%-4s k'=%.3e A/V^2 Vt=%.3f V error=%.1f%% over %d points" \
                    $name $type $length [dict get $law kprime] [dict get $law vt] [expr {100 * [dict get $law error]}] \
                    [dict get $law points]]
            }
        }
    }
    set result [squarelaw::size $fits]
    set floor [squarelaw::size $fits floor]
    squarelaw::write_sizes $squarelaw::output $result $floor $fits
    puts "wrote $squarelaw::output"
}
