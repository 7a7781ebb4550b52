set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $root benches post stage_settle.tcl]
source [file join $root benches post loop.tcl]

namespace eval agreement {
    variable benches {ota_ac ota_slew loop noise comparator_offset stage_settle}
}

# BLOCK BENCHES

# A bench deck as a plain ngspice deck: its title, the corner's models, the cells, then the bench
proc agreement::write_deck {root bench header netlist path} {
    set channel [open [file join $root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set lines [split [string map [list {$ROOT} $root] $text] \n]
    set deck [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}[lrange $lines 1 end]]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Figures printed by a post script, one "name = value" a line
proc agreement::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unreadable figure line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Runs one bench deck and its post in a folder of its own; ngspice must finish without an error line
proc agreement::run_bench {root bench header netlist folder} {
    set bench_folder [file join $folder $bench]
    file mkdir $bench_folder
    write_deck $root $bench $header $netlist [file join $bench_folder run.sp]
    set here [pwd]
    cd $bench_folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [file join $bench_folder run.log]
    if {$failed} {
        error "ngspice failed on $bench: $message; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR)\M.*$} $text line]} {
        error "ngspice reported on $bench: $line; see $log"
    }
    set post [file join $root benches post $bench.tcl]
    if {[catch {exec env SIGNOFF_DIR=$bench_folder tclsh $post 2>@1} output]} {
        error "post of $bench failed: $output"
    }
    return [read_figures $output]
}

# PARAMETERS

# Differential loop gain magnitude per frequency, from the loop bench's two injections
proc agreement::loop_magnitude {folder} {
    lassign [loop::gains $folder dm] frequency gains
    return [list $frequency [lmap gain $gains {expr {hypot([lindex $gain 0], [lindex $gain 1])}}]]
}

# Two-pole fit of the loop's magnitude, |T| = fu / (f sqrt(1 + (f/p)^2)), around its crossover fc.
# fu is the largest f|T| below fc, where the dominant pole has passed and the others not yet come;
# 1/p^2 is the least-squares slope of (fu / (f|T|))^2 - 1 against f^2 from fc/3 to 3 fc.
proc agreement::loop_fit {frequencies magnitudes crossover} {
    if {[llength $frequencies] != [llength $magnitudes] || ![llength $frequencies]} {
        error "loop magnitude is empty or of unequal length"
    }
    set unity 0.0
    foreach f $frequencies magnitude $magnitudes {
        if {$f <= $crossover} {
            set unity [expr {max($unity, $f * $magnitude)}]
        }
    }
    set numerator 0.0
    set denominator 0.0
    set count 0
    foreach f $frequencies magnitude $magnitudes {
        if {$f >= $crossover / 3.0 && $f <= 3.0 * $crossover} {
            set excess [expr {($unity / ($f * $magnitude)) ** 2 - 1.0}]
            set numerator [expr {$numerator + $excess * $f * $f}]
            set denominator [expr {$denominator + $f ** 4}]
            incr count
        }
    }
    if {$unity <= 0.0 || $count < 3} {
        error "too few loop points around the crossover $crossover Hz"
    }
    if {$numerator <= 0.0} {
        error "the loop magnitude shows no roll-off beyond its crossover"
    }
    return [list $unity [expr {sqrt($denominator / $numerator)}]]
}

# Sigma of Cs/Cf for two equal MIM caps of W x L um: the kit gives each sw_mm_cmim / sqrt(W L)
proc agreement::ratio_sigma {coefficient width length} {
    if {$width <= 0.0 || $length <= 0.0} {
        error "capacitor size $width x $length um is not positive"
    }
    return [expr {sqrt(2.0) * $coefficient / sqrt($width * $length)}]
}

# The MIM matching coefficient from the model files that the corner's header includes
proc agreement::mim_coefficient {header} {
    set channel [open $header]
    set text [read $channel]
    close $channel
    foreach {- path} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} $text] {
        set channel [open $path]
        set models [read $channel]
        close $channel
        if {[regexp {sw_mm_cmim\s*=\s*(\S+)} $models -> value]} {
            return $value
        }
    }
    error "no sw_mm_cmim in the models of $header"
}

# W and L of the sampling cap in the mdac cell
proc agreement::sampling_cap {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^XCSp\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $text -> settings]
        || ![regexp -nocase {\mw=([0-9.]+)} $settings -> width] || ![regexp -nocase {\ml=([0-9.]+)} $settings -> length]} {
        error "no sampling cap XCSp with its W and L in $netlist"
    }
    return [list $width $length]
}

# Phase delays of the transistor stage against its clock edges, averaged over the whole windows.
# The clock falls at sample + k period and rises at k period, each edge 0.2 ns long.
proc agreement::phase_delays {data sample_s period_s} {
    set rise_delays {}
    set fall_delays {}
    foreach window [stage::amplify_windows $data] {
        lassign $window rise early
        set cycle [expr {floor(($rise - $sample_s) / $period_s)}]
        lappend rise_delays [expr {$rise - ($sample_s + $cycle * $period_s + 0.1e-9)}]
        lappend fall_delays [expr {$early - (($cycle + 1) * $period_s + 0.1e-9)}]
    }
    set count [llength $rise_delays]
    return [list [expr {[tcl::mathop::+ {*}$rise_delays] / $count}] [expr {[tcl::mathop::+ {*}$fall_delays] / $count}]]
}

# Clock timing of the settling deck, from its .param line
proc agreement::deck_clock {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+tsample=(\d+(?:\.\d+)?)n\s+tamplify=(\d+(?:\.\d+)?)n} $text -> sample amplify]} {
        error "no tsample and tamplify in $path"
    }
    return [list [expr {$sample * 1e-9}] [expr {($sample + $amplify) * 1e-9}]]
}

proc agreement::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.6e" $name $value]
    }
    close $channel
}

# MODEL RUN

proc agreement::run_model {root folder parameters kick vdd} {
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set params [file join $model_folder params.txt]
    write_parameters $params $parameters
    set binary [file join $model_folder settle.vvp]
    exec iverilog -g2012 -o $binary [file join $root model jasra_stage.sv] [file join $root model settle_tb.sv] 2>@1
    set wave [file join $model_folder settle.txt]
    exec vvp -n $binary +jasra_params=$params +wave=$wave +kick_v=$kick +vdd=$vdd > [file join $model_folder vvp.log] 2>@1
    return [stage_settle::figures [wave::read $wave]]
}

proc agreement::main {root folder header netlist vdd} {
    variable benches
    foreach bench $benches {
        dict set figures $bench [run_bench $root $bench $header $netlist $folder]
    }
    report $root $folder $header $netlist $vdd $figures
}

# Parameters from the block figures, the model's run, and the figures printed
proc agreement::report {root folder header netlist vdd figures} {
    set settle [dict get $figures stage_settle]
    set loop [dict get $figures loop]

    # STAGE PARAMETERS
    lassign [sampling_cap $netlist] width length
    lassign [deck_clock [file join $root benches stage_settle.sp]] sample_s period_s
    set transistor_wave [wave::read [file join $folder stage_settle stage_settle.txt]]
    lassign [phase_delays $transistor_wave $sample_s $period_s] rise_delay fall_delay
    set noise [dict get $figures noise]
    set beta [expr {[dict get $noise cf_pf] / [dict get $noise top_plate_pf]}]
    lassign [loop_magnitude [file join $folder loop]] frequencies magnitudes
    lassign [loop_fit $frequencies $magnitudes [expr {1e6 * [dict get $loop dm_unity_mhz]}]] unity pole
    set parameters [dict create \
        gbw_hz [expr {$unity / $beta}] \
        a0_db [dict get $figures ota_ac dc_gain_db] \
        pole_hz $pole \
        slew_a [expr {1e-6 * [dict get $figures ota_slew slew_ua]}] \
        gm_s [expr {1e-3 * [dict get $figures ota_slew gm_ms]}] \
        beta $beta \
        ratio_sigma [ratio_sigma [mim_coefficient $header] $width $length] \
        offset_v [expr {1e-3 * [dict get $figures comparator_offset offset_mv]}] \
        noise_v2 [dict get $noise out_noise_v2] \
        rise_delay_ns [expr {1e9 * $rise_delay}] \
        fall_delay_ns [expr {1e9 * $fall_delay}]]

    # The model gets the transistors' step: the load's kick is what the step holds beyond the residue
    set first [lindex [stage::amplify_windows $transistor_wave] 1]
    set conversion [stage::conversion $transistor_wave $first]
    set residue [stage::ideal_residue [dict get $conversion vin] [dict get $conversion vref] [dict get $conversion decision]]
    set kick [expr {[dict get $settle step_v] - abs($residue)}]

    set model [run_model $root $folder $parameters $kick $vdd]
    set transistor_ns [dict get $settle settle_ns]
    set model_ns [dict get $model settle_ns]

    wave::figure settle_err_pct [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]
    wave::figure settle_diff_pct [expr {100.0 * ($model_ns - $transistor_ns) / $transistor_ns}]
    wave::figure model_settle_ns $model_ns
    wave::figure transistor_settle_ns $transistor_ns
    wave::figure model_step_v [dict get $model step_v]
    wave::figure transistor_step_v [dict get $settle step_v]
    wave::figure gbw_mhz [expr {1e-6 * [dict get $parameters gbw_hz]}]
    wave::figure open_loop_gbw_mhz [dict get $figures ota_ac gbw_mhz]
    wave::figure loop_unity_mhz [expr {1e-6 * $unity}]
    wave::figure a0_db [dict get $parameters a0_db]
    wave::figure pole_mhz [expr {1e-6 * [dict get $parameters pole_hz]}]
    wave::figure slew_ua [expr {1e6 * [dict get $parameters slew_a]}]
    wave::figure gm_ms [expr {1e3 * [dict get $parameters gm_s]}]
    wave::figure beta [dict get $parameters beta]
    wave::figure ratio_sigma_ppm [expr {1e6 * [dict get $parameters ratio_sigma]}]
    wave::figure offset_mv [expr {1e3 * [dict get $parameters offset_v]}]
    wave::figure noise_v2 [dict get $parameters noise_v2]
    wave::figure rise_delay_ns [dict get $parameters rise_delay_ns]
    wave::figure fall_delay_ns [dict get $parameters fall_delay_ns]
    wave::figure kick_v $kick
}

if {[info script] eq $::argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            puts stderr "agreement: $name is not set"
            exit 1
        }
    }
    if {[catch {agreement::main $root $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}
