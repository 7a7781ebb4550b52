set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $model_dir linearity.tcl]
source [file join $model_dir spectrum.tcl]

namespace eval records {
    variable settings [dict create \
        agreement build/signoff/agreement \
        corners {tt ss_cold} \
        out build/records \
        step 0.1 \
        jobs 2 \
        conversions 65536 \
        points 4096 \
        cycles 1031 \
        amplitude 0.472 \
        seeds 40]
    variable failures {}
    variable running 0
}

proc records::fail {step message} {
    variable failures
    lappend failures $step
    puts "FAIL $step: $message"
}

# PARAMETER SETS

proc records::params_path {corner} {
    variable settings
    file join [dict get $settings agreement] spec model_agreement $corner model params.txt
}

# Runs model_agreement two simulations at a time when a corner lacks its parameter set, and leaves the
# commit beside the run. signoff empties its folder first, so every corner runs again.
proc records::agreement {} {
    variable settings
    set corners [dict get $settings corners]
    set missing 0
    foreach corner $corners {
        incr missing [expr {![file exists [params_path $corner]]}]
    }
    if {!$missing} {
        puts "Parameter sets taken from [dict get $settings agreement]."
        return
    }
    set folder [dict get $settings agreement]
    set command [list signoff sim signoff/jasra.toml model_agreement --corner [join $corners ,] \
                     -j [expr {min(2, [llength $corners])}] --out $folder]
    puts "\$ $command"
    set failed [catch {exec {*}$command 2>@1} output]
    puts $output
    if {$failed} {
        fail agreement "signoff sim ended with an error"
    }
    if {[file isdirectory $folder]} {
        set channel [open [file join $folder commit.txt] w]
        puts $channel [commit]
        close $channel
    }
}

proc records::commit {} {
    variable ::root
    set head [exec git -C $root rev-parse --short HEAD]
    if {[catch {exec git -C $root diff --quiet HEAD -- model Makefile}]} {
        append head " with uncommitted changes in model/ or the Makefile"
    }
    return $head
}

# The parameter set of each corner, with the model's settling time that model_agreement printed
proc records::show_parameters {} {
    variable settings
    set stamp [file join [dict get $settings agreement] commit.txt]
    if {[file exists $stamp]} {
        puts "Parameter sets written at commit [string trim [read [set channel [open $stamp]]]]."
        close $channel
    }
    foreach corner [dict get $settings corners] {
        set path [params_path $corner]
        puts ""
        puts "== parameters at $corner: $path"
        if {![file exists $path]} {
            fail parameters-$corner "no parameter set at $path"
            continue
        }
        set channel [open $path]
        puts -nonewline [read $channel]
        close $channel
        set log [file join [file dirname [file dirname $path]] command.log]
        if {[file exists $log]} {
            set channel [open $log]
            set text [read $channel]
            close $channel
            foreach name {model_settle_ns transistor_settle_ns settle_err_pct} {
                if {[regexp -line "^$name = (\\S+)" $text -> value]} {
                    puts "# model_agreement: $name = $value"
                }
            }
        }
    }
}

# SIMULATIONS

proc records::compile {} {
    variable settings
    variable ::root
    set binary [file join [dict get $settings out] pipeline_tb.vvp]
    file mkdir [dict get $settings out]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model jasra_stage.sv] \
                    [file join $root model pipeline_tb.sv] 2>@1} message]} {
        fail compile $message
        return ""
    }
    return $binary
}

# Each run is {name corner step plusargs}; its codes go to OUT/NAME.txt and its log to OUT/NAME.log
proc records::simulate {binary runs} {
    variable settings
    variable running
    variable results
    set results {}
    foreach run $runs {
        lassign $run name corner step plusargs
        set params [params_path $corner]
        if {![file exists $params]} {
            dict set results $name "no parameter set at $corner"
            continue
        }
        while {$running >= [dict get $settings jobs]} {
            vwait [namespace current]::running
        }
        set out [dict get $settings out]
        set command [list vvp -n $binary +jasra_params=$params +codes=[file join $out $name.txt] \
                         +step_ns=$step {*}$plusargs]
        dict set results $name running
        puts "\$ $command"
        set channel [open |[list {*}$command 2>@1] r]
        set log [open [file join $out $name.log] w]
        fileevent $channel readable [list [namespace current]::finished $name $channel $log [clock milliseconds]]
        incr running
    }
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $results
}

proc records::finished {name channel log start} {
    variable running
    variable results
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    if {[catch {close $channel} message]} {
        dict set results $name "vvp failed"
    } else {
        dict set results $name [format "ok, %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
    incr running -1
}

proc records::show_times {results} {
    puts ""
    dict for {name result} $results {
        puts "$name: $result"
    }
}

# Names a failed run, with the end of its log
proc records::check_run {results name} {
    variable settings
    set result [dict get $results $name]
    if {[string match ok* $result]} {
        return 1
    }
    set log [file join [dict get $settings out] $name.log]
    set tail ""
    if {[file exists $log]} {
        set channel [open $log]
        set tail [lrange [split [string trim [read $channel]] \n] end-3 end]
        close $channel
    }
    fail $name "$result [join $tail {; }]"
    return 0
}

# LINEARITY

proc records::linearity {} {
    variable settings
    set out [dict get $settings out]
    set step [dict get $settings step]
    set half [expr {$step / 2.0}]
    set ramp [list +input=ramp +conversions=[dict get $settings conversions] +ramp_from=-0.51 +ramp_to=0.51]
    lassign [dict get $settings corners] typical
    set worst [lindex [dict get $settings corners] end]

    # Step check at the slowest corner; the half-step run is the longest, so it starts first
    set runs [list [list ramp_${worst}_half $worst $half $ramp]]
    foreach corner [dict get $settings corners] {
        lappend runs [list ramp_$corner $corner $step $ramp]
    }
    set binary [compile]
    if {$binary eq ""} {
        return
    }
    puts ""
    set results [simulate $binary $runs]
    show_times $results

    puts ""
    puts "== linearity by code density, model (ramp of [dict get $settings conversions] conversions from -0.51 to +0.51 V)"
    puts [format "%-22s %8s %8s %8s %8s %6s %6s %8s %5s %s" run dnl_max dnl_min inl_max inl_min dnl@ inl@ hits missing "step ns"]
    foreach run $runs {
        lassign $run name corner run_step plusargs
        if {![check_run $results $name]} {
            continue
        }
        if {[catch {
            set figures [linearity::figures [linearity::read_codes [file join $out $name.txt] 10] ramp 10]
            linearity::write_table [file join $out $name.dat] $figures
        } message]} {
            fail $name $message
            continue
        }
        dict set measured $name $figures
        puts [format "%-22s %8.3f %8.3f %8.3f %8.3f %6d %6d %8.1f %5d %s" $name \
            {*}[lmap key {dnl_max dnl_min inl_max inl_min dnl_worst_code inl_worst_code hits_per_code missing_codes} {
                dict get $figures $key
            }] $run_step]
    }

    set full ramp_$worst
    set halved ramp_${worst}_half
    if {[info exists measured] && [dict exists $measured $full] && [dict exists $measured $halved]} {
        set moved 0.0
        foreach name {dnl inl} {
            foreach a [dict get $measured $full $name] b [dict get $measured $halved $name] {
                set moved [expr {max($moved, abs($a - $b))}]
            }
        }
        set differ 0
        foreach a [dict get $measured $full counts] b [dict get $measured $halved counts] {
            incr differ [expr {$a != $b}]
        }
        puts ""
        puts [format "Step check at %s: %d code counts differ, DNL and INL move by at most %.3f LSB." $worst $differ $moved]
    }
}

# SPECTRUM

proc records::spectrum {} {
    variable settings
    set out [dict get $settings out]
    set step [dict get $settings step]
    set half [expr {$step / 2.0}]
    set cycles [dict get $settings cycles]
    set sine [list +input=sine +conversions=[dict get $settings points] +cycles=$cycles \
                  +amplitude=[dict get $settings amplitude]]
    lassign [dict get $settings corners] typical
    set worst [lindex [dict get $settings corners] end]

    set runs [list [list sine_${worst}_half $worst $half $sine]]
    foreach corner [dict get $settings corners] {
        lappend runs [list sine_$corner $corner $step $sine]
    }
    for {set seed 1} {$seed <= [dict get $settings seeds]} {incr seed} {
        lappend runs [list sine_${typical}_seed$seed $typical $step [list {*}$sine +mismatch_seed=$seed]]
    }
    set binary [compile]
    if {$binary eq ""} {
        return
    }
    puts ""
    set results [simulate $binary $runs]
    show_times $results

    puts ""
    puts [format "== spectrum, model (%d points, %d cycles, %.3f V peak differential, 10 MS/s)" \
              [dict get $settings points] $cycles [dict get $settings amplitude]]
    puts [format "%-22s %8s %8s %6s %8s %5s %3s %s" run sndr_db sfdr_db enob dbfs spur h "step ns"]
    foreach run $runs {
        lassign $run name corner run_step plusargs
        if {![check_run $results $name]} {
            continue
        }
        if {[catch {
            set figures [spectrum::figures [spectrum::read_samples [file join $out $name.txt]] $cycles 512]
            spectrum::write_table [file join $out $name.dat] $figures 10e6 512
        } message]} {
            fail $name $message
            continue
        }
        dict set measured $name $figures
        puts [format "%-22s %8.2f %8.2f %6.2f %8.2f %5d %3d %s" $name \
            {*}[lmap key {sndr_db sfdr_db enob signal_dbfs spur_bin spur_harmonic} {dict get $figures $key}] \
            $run_step]
    }
    if {![info exists measured]} {
        return
    }

    set full sine_$worst
    set halved sine_${worst}_half
    if {[dict exists $measured $full] && [dict exists $measured $halved]} {
        puts ""
        puts [format "Step check at %s: SNDR moves by %.2f dB and SFDR by %.2f dB at half the step." $worst \
            [expr {[dict get $measured $halved sndr_db] - [dict get $measured $full sndr_db]}] \
            [expr {[dict get $measured $halved sfdr_db] - [dict get $measured $full sfdr_db]}]]
    }

    set seeded [lsearch -all -inline [dict keys $measured] sine_${typical}_seed*]
    if {[llength $seeded]} {
        puts ""
        puts "== Cs/Cf mismatch at $typical, [llength $seeded] of [dict get $settings seeds] seeds measured"
        puts [format "%-8s %8s %8s %8s" figure min median max]
        foreach key {sndr_db sfdr_db enob} {
            puts [format "%-8s %8.2f %8.2f %8.2f" $key \
                {*}[spectrum::summary [lmap name $seeded {dict get $measured $name $key}]]]
        }
    }
}

proc records::main {arguments} {
    variable settings
    variable failures
    set arguments [lassign $arguments record]
    if {$record ni {linearity spectrum}} {
        error "usage: records.tcl linearity|spectrum ?-agreement FOLDER? ?-corners LIST? ?-step NS? ..."
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {![string match -* $option] || ![dict exists $settings $key]} {
            error "unknown option $option"
        }
        dict set settings $key $value
    }
    if {[dict get $settings jobs] > 2} {
        error "at most two simulations run at a time"
    }

    puts "Written by model/records.tcl: $record record of the stage model at commit [commit], step [dict get $settings step] ns."
    agreement
    show_parameters
    $record
    puts ""
    if {[llength $failures]} {
        puts "RECORD FAILED: [join $failures {, }]"
        return 1
    }
    puts "RECORD COMPLETE"
    return 0
}

if {[info script] eq $::argv0} {
    if {[catch {records::main $argv} status]} {
        puts "records: $status"
        exit 1
    }
    exit $status
}
