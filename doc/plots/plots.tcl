set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches post stage_settle.tcl]

lassign $argv agreement yield
if {$agreement eq "" || $yield eq ""} {
    puts stderr "usage: tclsh doc/plots/plots.tcl AGREEMENT_RUN YIELD_RUN"
    exit 1
}
set doc [file join $root doc]
set scratch [file join $root build plots]
file mkdir $scratch

proc gnuplot {script output settings} {
    set definitions [list "output='$output'"]
    dict for {name value} $settings {
        lappend definitions "$name=[expr {[string is double -strict $value] ? $value : "'$value'"}]"
    }
    exec gnuplot -e [join $definitions "; "] [file join $::here $script] 2>@1
}

# First full-scale window and final values of a settling wave
proc window {path} {
    set data [wave::read $path]
    lassign [lindex [stage::amplify_windows $data] 1] rise early
    set times [stage::column $data time]
    set differential [stage::difference [stage::column $data v(voutp)] [stage::column $data v(voutn)]]
    return [list $rise [stage::value_at $times $differential [expr {$early - 0.5e-9}]]]
}

# SETTLING AT THE SLOWEST CORNER
set folder [file join $agreement spec model_agreement ss_cold]
set transistor [file join $folder stage_settle stage_settle.txt]
set model [file join $folder model settle.txt]
lassign [window $transistor] start final_transistor
lassign [window $model] - final_model
gnuplot settle_error.gp [file join $doc plot-settle-ss_cold.png] [dict create \
    transistor $transistor model $model start $start \
    final_transistor $final_transistor final_model $final_model \
    title "Full-scale step at ss_cold (1.62 V, -40 C), error to the final value"]

# OTA GAIN AND NOISE AT TT
set folder [file join $agreement spec model_agreement tt]
gnuplot ota_ac.gp [file join $doc plot-ota-ac-tt.png] [dict create \
    data [file join $folder ota_ac ac.txt] \
    title "OTA open-loop gain and phase at tt, next stage as load (extracted)"]
gnuplot noise.gp [file join $doc plot-noise-tt.png] [dict create \
    data [file join $folder noise phase2_noise.txt] \
    title "Amplify-phase noise density on the next stage caps, tt, 27 C (extracted)"]

# YIELD HISTOGRAM
set values [file join $scratch yield_settle.txt]
set channel [open $values w]
set count 0
foreach log [glob -nocomplain [file join $yield spec stage_settle *sample* post.log]] {
    set text [read [set input [open $log]]]
    close $input
    if {![regexp -line {^settle_ns = (\S+)$} $text -> settle]} {
        error "no settle_ns in $log"
    }
    puts $channel $settle
    incr count
}
close $channel
if {$count == 0} {
    error "no yield samples under $yield"
}
gnuplot histogram.gp [file join $doc plot-yield-settle.png] [dict create \
    data $values width 0.25 xlabel "settle_ns (ns)" \
    title "Settling of $count mismatch samples at tt and ss_hot, 1.62 V, 125 C (schematic)"]
puts "wrote the datasheet plots from $count yield samples"
