set sizing_dir [file dirname [file normalize [info script]]]
source [file join $sizing_dir .. benches post wave.tcl]

namespace eval device {
    variable kit_lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
    variable sweep_width 10.0          ;# um
    variable sweep_vds 0.6             ;# V, magnitude
    variable drain_voltages {0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.8 1.0 1.3 1.6 2.0}    ;# V, twins for gds
    variable lengths {nfet {0.15 0.5 1 2} pfet {0.5 1 2}}    ;# um
    variable fit_max 20.0              ;# gm/ID window of the fit, 1/V
    variable fit_share 0.75            ;# of the weak-inversion peak, when lower than fit_max
    variable fit_min 4.0
    variable columns {id gm gds cgg cjd cgdo}

    # Channel noise: .noise of the same devices at these gate voltages (magnitude), at two frequencies
    # high enough that 1/f noise is a few percent and falls out of the two-point split
    variable noise_gates {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.3 1.4 1.5 1.6}
    variable noise_frequencies {2.5e8 1e9}    ;# Hz
    variable noise_current_min 1e-7            ;# A, points below it are left out
}

# Current and gds columns of the twin at one drain voltage
proc device::twin_columns {vds} {
    set millivolts [expr {round(1000.0 * $vds)}]
    return [list id$millivolts gds$millivolts]
}

proc device::all_columns {} {
    variable columns
    variable drain_voltages
    set names $columns
    foreach vds $drain_voltages {
        lappend names {*}[twin_columns $vds]
    }
    return $names
}

# MODEL

# Normalized charge from the inversion level, i = q^2 + 2q
proc device::charge {level} {
    if {$level < 0} {
        error "negative inversion level $level"
    }
    return [expr {$level / (sqrt(1.0 + $level) + 1.0)}]
}

# gm/ID in 1/V at current density J (A per um of W)
proc device::gm_over_id {params density} {
    set i0 [dict get $params i0]
    set ratio [expr {[dict get $params gm0] / $i0}]
    set qsat [dict get $params qsat]
    set q [charge [expr {$density / $i0}]]
    return [expr {$ratio / (($q + 2.0) * (1.0 + $q / $qsat))}]
}

# gm in S per um of W at current density J
proc device::gm {params density} {
    set q [charge [expr {$density / [dict get $params i0]}]]
    return [expr {[dict get $params gm0] * $q / (1.0 + $q / [dict get $params qsat])}]
}

# Channel thermal noise factor S_id/(4kT gm), fitted as a + b q/(q + 2); the long-channel charge sheet
# gives a = 1/2 and b = 1/6; the kit's nfets read about 2 and its pfets about 1
proc device::gamma {params density} {
    set q [charge [expr {$density / [dict get $params i0]}]]
    return [expr {[dict get $params gamma_a] + [dict get $params gamma_b] * $q / ($q + 2.0)}]
}

# Current density that gives a wanted gm/ID; gm/ID falls monotonically with density
proc device::density_for {params target} {
    set top [gm_over_id $params 1e-15]
    if {$target >= $top} {
        error "gm/ID of $target 1/V is above the weak-inversion limit [format %.1f $top] 1/V"
    }
    set low 1e-15
    set high 1e-2
    if {[gm_over_id $params $high] > $target} {
        error "gm/ID of $target 1/V needs more than 10 mA/um"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[gm_over_id $params $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1.000001} break
    }
    return [expr {sqrt($low * $high)}]
}

# SWEEP FILES

# Reads one device sweep (wrdata with names) into a dict of per-um magnitudes
proc device::read_sweep {path} {
    set columns [all_columns]
    if {![file exists $path]} {
        error "sweep file $path is missing"
    }
    if {[catch {wave::read $path} data]} {
        error "sweep file $path is garbled: $data"
    }
    set names [dict keys $data]
    foreach name [linsert $columns 0 v-sweep] {
        if {$name ni $names} {
            error "sweep file $path is garbled: no column $name (found: $names)"
        }
    }
    set count [llength [dict get $data v-sweep]]
    if {$count < 20} {
        error "sweep file $path is garbled: $count points, at least 20 wanted"
    }
    set sweep [dict create vgs [dict get $data v-sweep]]
    foreach name $columns {
        set values {}
        foreach value [dict get $data $name] {
            lappend values [expr {abs($value)}]
        }
        dict set sweep $name $values
    }
    return $sweep
}

# Indices from the gm/ID peak down to the strong-inversion end of the window
proc device::fit_points {sweep} {
    variable fit_max
    variable fit_share
    variable fit_min
    set ratios {}
    foreach current [dict get $sweep id] conductance [dict get $sweep gm] {
        lappend ratios [expr {$current > 0 ? $conductance / $current : 0.0}]
    }
    set peak 0
    set index 0
    foreach ratio $ratios {
        if {$ratio > [lindex $ratios $peak]} {
            set peak $index
        }
        incr index
    }
    set top [expr {min($fit_max, $fit_share * [lindex $ratios $peak])}]
    set points {}
    for {set index $peak} {$index < [llength $ratios]} {incr index} {
        set ratio [lindex $ratios $index]
        if {$ratio <= $top && $ratio >= $fit_min} {
            lappend points $index
        }
    }
    return $points
}

# FIT

proc device::simplex {cost start scale {iterations 400}} {
    set size [llength $start]
    set vertices [list $start]
    for {set k 0} {$k < $size} {incr k} {
        set vertex $start
        lset vertex $k [expr {[lindex $start $k] + [lindex $scale $k]}]
        lappend vertices $vertex
    }
    set costs {}
    foreach vertex $vertices {
        lappend costs [{*}$cost $vertex]
    }
    for {set round 0} {$round < $iterations} {incr round} {
        set order [lsort -real -indices $costs]
        set best [lindex $order 0]
        set worst [lindex $order end]
        set second [lindex $order end-1]
        if {abs([lindex $costs $worst] - [lindex $costs $best]) <= 1e-12 * (abs([lindex $costs $best]) + 1e-30)} break

        set centre [lrepeat $size 0.0]
        foreach index [lrange $order 0 end-1] {
            for {set k 0} {$k < $size} {incr k} {
                lset centre $k [expr {[lindex $centre $k] + [lindex $vertices $index $k] / $size}]
            }
        }
        set far [lindex $vertices $worst]
        set reflected {}
        set expanded {}
        set contracted {}
        for {set k 0} {$k < $size} {incr k} {
            set c [lindex $centre $k]
            set x [lindex $far $k]
            lappend reflected [expr {2.0 * $c - $x}]
            lappend expanded [expr {3.0 * $c - 2.0 * $x}]
            lappend contracted [expr {0.5 * ($c + $x)}]
        }
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < [lindex $costs $best]} {
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset vertices $worst $expanded
                lset costs $worst $expanded_cost
            } else {
                lset vertices $worst $reflected
                lset costs $worst $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs $second]} {
            lset vertices $worst $reflected
            lset costs $worst $reflected_cost
        } else {
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < [lindex $costs $worst]} {
                lset vertices $worst $contracted
                lset costs $worst $contracted_cost
            } else {
                set anchor [lindex $vertices $best]
                foreach index [lrange $order 1 end] {
                    set vertex {}
                    for {set k 0} {$k < $size} {incr k} {
                        lappend vertex [expr {0.5 * ([lindex $anchor $k] + [lindex $vertices $index $k])}]
                    }
                    lset vertices $index $vertex
                    lset costs $index [{*}$cost $vertex]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $costs] 0]
    return [lindex $vertices $best]
}

# Worst relative gm/ID error over the given points
proc device::fit_error {params sweep points} {
    set worst 0.0
    foreach index $points {
        set current [lindex [dict get $sweep id] $index]
        set measured [expr {[lindex [dict get $sweep gm] $index] / $current}]
        set model [gm_over_id $params [expr {$current / $::device::sweep_width}]]
        set error [expr {abs($model - $measured) / $measured}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc device::params_from {vector} {
    lassign $vector log_i0 log_ratio log_qsat
    set i0 [expr {exp($log_i0)}]
    return [dict create i0 $i0 gm0 [expr {$i0 * exp($log_ratio)}] qsat [expr {0.5 + exp(min($log_qsat, 20.0))}]]
}

proc device::squared_cost {sweep points vector} {
    set params [params_from $vector]
    set sum 0.0
    foreach index $points {
        set current [lindex [dict get $sweep id] $index]
        set measured [expr {[lindex [dict get $sweep gm] $index] / $current}]
        set model [gm_over_id $params [expr {$current / $::device::sweep_width}]]
        set sum [expr {$sum + (($model - $measured) / $measured) ** 2}]
    }
    return $sum
}

proc device::worst_cost {sweep points vector} {
    return [fit_error [params_from $vector] $sweep $points]
}

# Fits I0 and gm0 (per um of W) and q_sat to one sweep, least squares first and then minimax
proc device::fit {sweep} {
    variable sweep_width
    set points [fit_points $sweep]
    if {[llength $points] < 8} {
        error "sweep has [llength $points] points inside the gm/ID window, at least 8 wanted"
    }

    # Start from the weak-inversion plateau and a mid-window current
    set peak [lindex $points 0]
    set plateau [expr {[lindex [dict get $sweep gm] $peak] / [lindex [dict get $sweep id] $peak]}]
    set middle [lindex $points [expr {[llength $points] / 2}]]
    set start [list [expr {log([lindex [dict get $sweep id] $middle] / $sweep_width / 10.0)}] \
        [expr {log(2.0 * $plateau)}] [expr {log(10.0)}]]

    set vector [simplex [list device::squared_cost $sweep $points] $start {1.0 0.2 1.0}]
    set vector [simplex [list device::worst_cost $sweep $points] $vector {0.2 0.05 0.3}]
    set params [params_from $vector]
    dict set params error [fit_error $params $sweep $points]
    dict set params points [llength $points]
    set first [lindex $points 0]
    set last [lindex $points end]
    dict set params span [list \
        [expr {[lindex [dict get $sweep gm] $first] / [lindex [dict get $sweep id] $first]}] \
        [expr {[lindex [dict get $sweep gm] $last] / [lindex [dict get $sweep id] $last]}]]
    return $params
}

# Value of a sweep column at current density J, interpolated in log J
proc device::interpolate {sweep name density {scale id}} {
    variable sweep_width
    set currents [dict get $sweep $scale]
    set values [dict get $sweep $name]
    set target [expr {$density * $sweep_width}]
    set previous -1
    set index 0
    foreach current $currents {
        if {$current >= $target && $previous >= 0 && [lindex $currents $previous] > 0} {
            set low [lindex $currents $previous]
            set weight [expr {log($target / $low) / log($current / $low)}]
            return [expr {[lindex $values $previous] + $weight * ([lindex $values $index] - [lindex $values $previous])}]
        }
        set previous $index
        incr index
    }
    error "current density $density A/um is outside the sweep"
}

# Per-um quantity of a sweep at current density J
proc device::lookup {sweep name density {scale id}} {
    variable sweep_width
    return [expr {[interpolate $sweep $name $density $scale] / $sweep_width}]
}

# gds per um at density J and drain voltage vds, linear in log(gds) between the twins around vds
proc device::gds_at {sweep density vds} {
    variable drain_voltages
    set voltages [lsort -real $drain_voltages]
    if {$vds < [lindex $voltages 0] || $vds > [lindex $voltages end]} {
        error [format "drain voltage %.3f V is outside the twin sweeps (%s to %s V)" $vds \
            [lindex $voltages 0] [lindex $voltages end]]
    }
    foreach low [lrange $voltages 0 end-1] high [lrange $voltages 1 end] {
        if {$vds <= $high} break
    }
    lassign [twin_columns $low] low_current low_gds
    lassign [twin_columns $high] high_current high_gds
    set lower [lookup $sweep $low_gds $density $low_current]
    set upper [lookup $sweep $high_gds $density $high_current]
    if {$lower <= 0.0 || $upper <= 0.0} {
        error "gds at $density A/um is not positive near $vds V"
    }
    set weight [expr {($vds - $low) / ($high - $low)}]
    return [expr {exp(log($lower) + $weight * (log($upper) - log($lower)))}]
}

# Gate voltage at density J in the main sweep, with the source at the bulk
proc device::vgs_at {sweep density} {
    return [interpolate $sweep vgs $density]
}

# CHANNEL NOISE

# One deck runs .noise on each device of every length in turn; the drain current is read by a 1 Ohm
# transresistance, so the output noise is S_id in A^2/Hz
proc device::write_noise_deck {path models temp {netlist {}}} {
    variable sweep_width
    variable sweep_vds
    variable lengths
    variable noise_gates
    variable noise_frequencies
    set width $sweep_width
    set junction [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2.0 * ($width + 0.29)}]]
    set geometry "W=$width nf=1 ad=$junction as=$junction pd=$perimeter ps=$perimeter\
        nrd=[format %.4g [expr {0.29 / $width}]] nrs=[format %.4g [expr {0.29 / $width}]] sa=0 sb=0 sd=0"
    set lines [list "* channel noise of nfet_01v8 and pfet_01v8" $models]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    if {$netlist ne ""} {
        lappend lines ".include $netlist"
    }
    lappend lines "vgate gn 0 dc 0 ac 1" "egate gp 0 gn 0 -1" "vdn dn 0 $sweep_vds" "vdp dp 0 -$sweep_vds"
    set runs {}
    foreach type {nfet pfet} gate {gn gp} drain {dn dp} {
        set index 0
        foreach length [dict get $lengths $type] {
            incr index
            set name n${type}$index
            lappend lines "vs$name $drain d$name 0" "x$name d$name $gate 0 0 [instance_name $type] L=$length $geometry" \
                "h$name o$name 0 vs$name 1"
            lappend runs [list $type $length $name]
        }
    }
    lassign $noise_frequencies low high
    lappend lines ".control" "set num_threads=1" "echo channel noise > [noise_name]"
    foreach run $runs {
        lassign $run type length name
        lappend lines "foreach gate $noise_gates" "  alter vgate dc = \$gate" "  op" \
            "  let gm = @m.x$name.m[instance_name $type]\[gm\]" "  let current = abs(i(vs$name))" \
            "  echo operating $type $length \$gate \$&gm \$&current >> [noise_name]" \
            "  noise v(o$name) vgate lin 2 $low $high" "  setplot noise1" "  let low = onoise_spectrum\[0\]" \
            "  let high = onoise_spectrum\[1\]" "  echo noise $type $length \$gate \$&low \$&high >> [noise_name]" "  destroy all" "end"
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc device::noise_name {} {
    return noise.txt
}

# Noise points of a noise deck's output: type -> length -> list of {density gm/ID gamma}, thermal part only
proc device::read_noise {path temp} {
    variable sweep_width
    variable noise_frequencies
    variable noise_current_min
    if {![file exists $path]} {
        error "noise file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set kt [expr {4.0 * 1.380649e-23 * ($temp + 273.15)}]
    lassign $noise_frequencies low high
    set operating {}
    set result {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            operating {
                if {[llength $fields] != 6} {
                    error "noise file $path is garbled: '$line'"
                }
                set operating [lrange $fields 1 end]
            }
            noise {
                if {[llength $fields] != 6 || [lrange $fields 1 3] ne [lrange $operating 0 2]} {
                    error "noise file $path is garbled: '$line'"
                }
                lassign $operating type length gate gm current
                lassign [lrange $fields 4 5] spectrum_low spectrum_high
                foreach value [list $gm $current $spectrum_low $spectrum_high] {
                    if {![string is double -strict $value]} {
                        error "noise file $path is garbled: '$value' is not a number"
                    }
                }
                if {$current < $noise_current_min} continue
                set thermal [expr {($high * $spectrum_high ** 2 - $low * $spectrum_low ** 2) / ($high - $low)}]
                set points {}
                if {[dict exists $result $type $length]} {
                    set points [dict get $result $type $length]
                }
                lappend points [list [expr {$current / $sweep_width}] [expr {$gm / $current}] [expr {$thermal / ($kt * $gm)}]]
                dict set result $type $length $points
            }
        }
    }
    if {![dict size $result]} {
        error "noise file $path has no noise points"
    }
    return $result
}

# Least-squares a and b of gamma = a + b q/(q + 2) over the points inside the gm/ID fit's window,
# with q from the gm/ID fit
proc device::fit_gamma {params points} {
    variable fit_max
    variable fit_share
    variable fit_min
    set peak [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set top [expr {min($fit_max, $fit_share * $peak)}]
    set points [lmap point $points {
        set ratio [lindex $point 1]
        if {$ratio > $top || $ratio < $fit_min} continue
        set point
    }]
    if {[llength $points] < 3} {
        error "[llength $points] noise points inside the gm/ID window, at least 3 wanted"
    }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point density ratio gamma
        set q [charge [expr {$density / [dict get $params i0]}]]
        set x [expr {$q / ($q + 2.0)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $gamma}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $gamma}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 1e-12} {
        error "noise points do not spread in inversion level"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set fitted [dict create gamma_a [expr {($sy - $slope * $sx) / $n}] gamma_b $slope]
    set worst 0.0
    foreach point $points {
        lassign $point density ratio gamma
        set model [gamma [dict merge $params $fitted] $density]
        set worst [expr {max($worst, abs($model - $gamma) / $gamma)}]
    }
    dict set fitted gamma_error $worst
    return $fitted
}

# DECKS

proc device::instance_name {type} {
    return "sky130_fd_pr__${type}_01v8"
}

# One deck sweeps every length of both types; pfets are biased with negative voltages
proc device::write_deck {path models temp {netlist {}}} {
    variable sweep_width
    variable sweep_vds
    variable drain_voltages
    variable lengths
    set width $sweep_width
    set junction [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2.0 * ($width + 0.29)}]]
    set lines [list "* gm/ID sweep of nfet_01v8 and pfet_01v8" $models]
    if {$temp ne ""} {
        lappend lines ".temp $temp"
    }
    if {$netlist ne ""} {
        lappend lines ".include $netlist"
    }
    lappend lines "vgate gn 0 0" "egate gp 0 gn 0 -1" "vdn dn 0 $sweep_vds" "vdp dp 0 -$sweep_vds"
    foreach vds $drain_voltages {
        set millivolts [expr {round(1000.0 * $vds)}]
        lappend lines "vdn$millivolts dn$millivolts 0 $vds" "vdp$millivolts dp$millivolts 0 -$vds"
    }
    set geometry "W=$width nf=1 ad=$junction as=$junction pd=$perimeter ps=$perimeter\
        nrd=[format %.4g [expr {0.29 / $width}]] nrs=[format %.4g [expr {0.29 / $width}]] sa=0 sb=0 sd=0"
    set saves {}
    set writes {}
    foreach type {nfet pfet} gate {gn gp} drain {dn dp} {
        set index 0
        foreach length [dict get $lengths $type] {
            incr index
            set name x${type}$index
            lappend lines "vs${type}$index $drain d${type}$index 0" \
                "$name d${type}$index $gate 0 0 [instance_name $type] L=$length $geometry"
            set device "@m.$name.m[instance_name $type]"
            foreach parameter {gm gds cgg capbd cgdo} {
                lappend saves "$device\[$parameter\]"
            }
            lappend saves "i(vs${type}$index)"
            foreach vds $drain_voltages {
                set twin ${name}v[expr {round(1000.0 * $vds)}]
                set node d${type}${index}v[expr {round(1000.0 * $vds)}]
                lappend lines "vs$twin $drain[expr {round(1000.0 * $vds)}] $node 0" \
                    "$twin $node $gate 0 0 [instance_name $type] L=$length $geometry"
                lappend saves "@m.$twin.m[instance_name $type]\[gds\]" "i(vs$twin)"
            }
            lappend writes [list $type $length $index $device]
        }
    }
    lappend lines ".save [join $saves]" ".control" "set num_threads=1" \
        "dc vgate 0 1.8 0.01" "set wr_singlescale" "set wr_vecnames"
    foreach item $writes {
        lassign $item type length index device
        lappend lines "let id = abs(i(vs${type}$index))" "let gm = $device\[gm\]" \
            "let gds = $device\[gds\]" "let cgg = $device\[cgg\]" "let cjd = $device\[capbd\]" \
            "let cgdo = $device\[cgdo\]"
        foreach vds $drain_voltages {
            set twin x${type}${index}v[expr {round(1000.0 * $vds)}]
            lassign [twin_columns $vds] current conductance
            lappend lines "let $current = abs(i(vs$twin))" "let $conductance = @m.$twin.m[instance_name $type]\[gds\]"
        }
        lappend lines "wrdata [sweep_name $type $length] [all_columns]"
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc device::sweep_name {type length} {
    return "${type}_L$length.txt"
}

# Runs decks with ngspice -b in their own folders, at most two at once
proc device::run_decks {decks} {
    variable running 0
    variable failures {}
    variable queue $decks
    while {[llength $queue] || $running} {
        while {$running < 2 && [llength $queue]} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [file dirname $deck]
            set log [file rootname $deck].log
            set channel [open "|sh -c [list "cd '$folder' && exec ngspice -b '[file tail $deck]' > '$log' 2>&1"]" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list device::finish $channel $deck $log]
            incr running
        }
        vwait device::running
    }
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }
}

proc device::finish {channel deck log} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set crashed [catch {close $channel}]
    set text ""
    if {![catch {open $log} handle]} {
        set text [read $handle]
        close $handle
    }
    if {[regexp -line {^.*(Error|error:|Fatal|singular matrix|Timestep too small).*$} $text line]} {
        lappend failures "$deck: [string trim $line] (see $log)"
    } elseif {$crashed} {
        lappend failures "$deck (see $log)"
    }
    incr running -1
}

# Writes the sweep deck of one corner and returns it for run_decks
proc device::sweep_corner {folder models temp {netlist {}}} {
    variable lengths
    file mkdir $folder

    # A sweep left from an earlier run must never stand in for one that failed
    foreach type {nfet pfet} {
        foreach length [dict get $lengths $type] {
            file delete [file join $folder [sweep_name $type $length]]
        }
    }
    file delete [file join $folder [noise_name]]
    set deck [file join $folder sweep.sp]
    write_deck $deck $models $temp $netlist
    set noise [file join $folder noise.sp]
    write_noise_deck $noise $models $temp $netlist
    return [list $deck $noise]
}

proc device::load_corner {folder} {
    variable lengths
    set result {}
    foreach type {nfet pfet} {
        foreach length [dict get $lengths $type] {
            dict set result $type $length [read_sweep [file join $folder [sweep_name $type $length]]]
        }
    }
    return $result
}
