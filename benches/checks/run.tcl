namespace eval checks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable here [file join $root benches checks]
    variable work [file join $root build checks]
    variable jobs_at_once 2

    # CORNERS
    # The last two are the crossings: fast and hot at low supply, slow and cold at high supply.
    variable corners {
        tt           {tt 1.8  27}
        ss_cold      {ss 1.62 -40}
        ss_hot       {ss 1.62 125}
        ff_cold      {ff 1.98 -40}
        ff_hot_low   {ff 1.62 125}
        ss_cold_high {ss 1.98 -40}
    }

    variable decks {mdac_switch_ron phasegen_timing comparator_decision decode_table ladder_taps path_residue}

    # LIMITS
    variable ron_most 500.0
    variable window_least_ns 45.0
    variable vref 0.5
}

# PARSING

# Figures printed as "name = value", keeping a value that ngspice left empty as ""
proc checks::parse {text} {
    set values [dict create]
    foreach line [split [string map [list \r \n] $text] \n] {
        if {![regexp {^\s*([A-Za-z]\w*) = (.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            set value ""
        }
        dict set values $name $value
    }
    return $values
}

# Lines of an ngspice log that mean the run cannot be trusted
proc checks::errors {text} {
    set found {}
    foreach line [split [string map [list \r \n] $text] \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc checks::need {values name} {
    if {![dict exists $values $name]} {
        error "figure $name is missing"
    }
    set value [dict get $values $name]
    if {$value eq ""} {
        error "figure $name has no value"
    }
    return $value
}

proc checks::ns {seconds} {
    return [format "%.2f ns" [expr {1e9 * $seconds}]]
}

# FIGURES
# Each proc returns rows of label, text and miss, with an empty miss when the row meets its rule

proc checks::figures_mdac_switch_ron {values supply} {
    variable ron_most
    set levels {500 600 700 750 800 900 950 1000}
    set in_loop 0.0
    set to_vrefn 0.0
    foreach case {selp seln selz} {
        foreach level $levels {
            foreach plate {cfp csp cfn csn} {
                set current [need $values current_${case}_${level}_$plate]
                if {$current == 0} {
                    set ron Inf
                } else {
                    set ron [expr {1e-3 / abs($current)}]
                }

                # the Cs plate that goes to vrefn sees 0.5 V only
                set on_vrefn [expr {($case eq "selp" && $plate eq "csn") || ($case eq "seln" && $plate eq "csp")}]
                if {$on_vrefn} {
                    if {$level == 500} {
                        set to_vrefn [expr {max($to_vrefn, $ron)}]
                    }
                } else {
                    set in_loop [expr {max($in_loop, $ron)}]
                }
            }
        }
    }

    set rows {}
    foreach {label ron} [list "flip and reference switch Ron, worst over 0.5 to 1.0 V" $in_loop \
                             "vrefn switch Ron at 0.5 V" $to_vrefn] {
        set miss ""
        if {!($ron <= $ron_most)} {
            set miss "above $ron_most Ohm"
        }
        lappend rows [list $label [format "%.0f Ohm" $ron] $miss]
    }
    return $rows
}

proc checks::figures_phasegen_timing {values supply} {
    variable window_least_ns
    set rows {}
    lappend rows [list "p1 fall to p2 rise, 50 %" [ns [need $values gap12]] ""]
    foreach {name label} {edge12 "p1 below 10 % to p2 above 10 %" edge21 "p2 below 10 % to p1 above 10 %"} {
        set value [need $values $name]
        lappend rows [list $label [ns $value] [expr {$value > 0 ? "" : "p1 and p2 overlap"}]]
    }
    set early [expr {min([need $values early12], [need $values early21])}]
    lappend rows [list "main phase below 10 % to opposite early phase above 10 %" [ns $early] \
                      [expr {$early > 0 ? "" : "an early phase overlaps the opposite main phase"}]]
    lappend rows [list "p1e fall ahead of p1 fall" [ns [need $values lead1]] \
                      [expr {[need $values lead1] > 0 ? "" : "p1e does not fall first"}]]
    set window [need $values window]
    lappend rows [list "p2 rise to p2e fall" [ns $window] \
                      [expr {1e9 * $window >= $window_least_ns ? "" : "under $window_least_ns ns"}]]
    lappend rows [list "p1 rise, 10 to 90 %" [ns [need $values rise]] ""]
    return $rows
}

proc checks::figures_comparator_decision {values supply} {
    set worst 0.0
    set undecided {}
    set wrong {}
    foreach index {1 2 3} {
        if {![dict exists $values delay$index] || [dict get $values delay$index] eq ""} {
            lappend undecided $index
            continue
        }
        set worst [expr {max($worst, [dict get $values delay$index])}]
        if {[need $values wrong$index] > 0.5 * $supply} {
            lappend wrong $index
        }
    }
    set text [ns $worst]
    set miss ""
    if {[llength $undecided]} {
        set text "none"
        set miss "no decision in cycle [join $undecided {, }]"
    } elseif {[llength $wrong]} {
        set miss "wrong decision in cycle [join $wrong {, }]"
    }
    return [list [list "clk rise to decision at 10 mV overdrive, worst" $text $miss]]
}

proc checks::figures_decode_table {values supply} {
    set samples {3 13 23 33 43 53 63 73 83 93 103 113 123 133}
    set wrong {}
    foreach sample $samples {
        foreach node {hi lo p2} {
            set level [need $values state_${sample}n_$node]
            if {$level > 0.1 * $supply && $level < 0.9 * $supply} {
                error "input $node is not at a logic level at $sample ns"
            }
            set $node [expr {$level > 0.5 * $supply}]
        }
        set selp [expr {$p2 && $hi}]
        set seln [expr {$p2 && !$lo}]
        set selz [expr {$p2 && $lo && !$hi}]
        set expected [dict create selp $selp seln $seln selz $selz \
                          selpb [expr {!$selp}] selnb [expr {!$seln}] selzb [expr {!$selz}] dhi $hi dlo $lo]
        dict for {node bit} $expected {
            set level [need $values state_${sample}n_$node]
            set good [expr {$bit ? $level > 0.9 * $supply : $level < 0.1 * $supply}]
            if {!$good} {
                lappend wrong "$node at $sample ns"
            }
        }
    }
    set rows {}
    lappend rows [list "p2 rise to selp rise" [ns [need $values delay_rise]] ""]
    if {[llength $wrong]} {
        lappend rows [list "truth table, [llength $samples] states" "wrong" "wrong [join $wrong {, }]"]
    } else {
        lappend rows [list "truth table, [llength $samples] states" "pass" ""]
    }
    return $rows
}

proc checks::figures_ladder_taps {values supply} {
    set difference [expr {1000.0 * ([need $values thp] - [need $values thn])}]
    set current [expr {-1e6 * [need $values current]}]
    return [list [list "thp - thn, reference current" [format "%.1f mV, %.0f uA" $difference $current] ""]]
}

proc checks::figures_path_residue {values supply} {
    variable vref
    set worst_error 0.0
    set worst_decision 0.0
    set worst_select 0.0
    set range_miss ""
    set late {}
    for {set index 0} {[dict exists $values conversion_${index}_vin]} {incr index} {
        set vin [need $values conversion_${index}_vin]
        set residue [need $values conversion_${index}_residue]
        set hi [expr {[need $values conversion_${index}_hi] > 0.5 * $supply}]
        set lo [expr {[need $values conversion_${index}_lo] > 0.5 * $supply}]
        if {$hi && !$lo} {
            error "conversion $index has hi set and lo clear"
        }
        set code [expr {$hi ? 1 : ($lo ? 0 : -1)}]
        set ideal [expr {2.0 * $vin - $code * $vref}]
        set worst_error [expr {max($worst_error, abs($residue - $ideal))}]
        if {abs($residue) > $vref} {
            set range_miss [format "residue %.3f V out of range in conversion %d" $residue $index]
        }

        # the decision must be ready before p2 rises, or the select waits for it
        set decision [expr {max([need $values conversion_${index}_decision_hi], [need $values conversion_${index}_decision_lo])}]
        if {$decision > [need $values conversion_${index}_gap]} {
            lappend late $index
        }
        set worst_decision [expr {max($worst_decision, $decision)}]
        set worst_select [expr {max($worst_select, [need $values conversion_${index}_select])}]
    }
    if {$index != 6} {
        error "expected six conversions, found $index"
    }
    set timing_miss [expr {[llength $late] ? "decision after p2 rise in conversion [join $late {, }]" : ""}]
    return [list [list "worst residue error, six conversions" [format "%.1f mV" [expr {1000.0 * $worst_error}]] $range_miss] \
                [list "p1 fall to both decisions, worst" [ns $worst_decision] $timing_miss] \
                [list "p2 rise to select rise, worst" [ns $worst_select] ""]]
}

# CORNER COPIES

proc checks::corner_copy {deck corner} {
    variable root
    variable here
    variable work
    variable corners
    lassign [dict get $corners $corner] process supply temp

    set source [file join $here $deck.sp]
    if {![file exists $source]} {
        error "deck $source is missing"
    }
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel

    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "model library $library is missing"
    }

    set output [list [lindex $lines 0] \
                    ".lib $library $process" \
                    ".temp $temp" \
                    ".param vdd=$supply" \
                    ".options reltol=1e-4"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set path [file join $root $path]
            if {![file exists $path]} {
                error "$deck includes $path, which is missing (make netlists)"
            }
            set line ".include $path"
        }
        lappend output $line
    }

    set copy [file join $work $deck.$corner.sp]
    set channel [open $copy w]
    puts -nonewline $channel [join $output \n]
    close $channel
    return $copy
}

# RUNS

proc checks::start {} {
    variable queue
    variable running
    variable jobs_at_once
    variable work
    while {$running < $jobs_at_once && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job deck corner
        if {[catch {corner_copy $deck $corner} message]} {
            finish $deck $corner "" $message
            continue
        }
        if {[catch {open |[list ngspice -b [file join $work $deck.$corner.sp] 2>@1] r} channel]} {
            finish $deck $corner "" $channel
            continue
        }
        fconfigure $channel -blocking 0
        set ::checks::output($deck,$corner) ""
        fileevent $channel readable [list checks::collect $channel $deck $corner]
        incr running
    }
    if {$running == 0 && ![llength $queue]} {
        set ::checks::done 1
    }
}

proc checks::collect {channel deck corner} {
    variable running
    append ::checks::output($deck,$corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} {
        set status "ngspice: [lindex [split $message \n] end]"
    }
    incr running -1
    finish $deck $corner $::checks::output($deck,$corner) $status
    start
}

proc checks::finish {deck corner text status} {
    variable work
    variable corners
    variable results
    variable failures
    set supply [lindex [dict get $corners $corner] 1]

    set log [file join $work $deck.$corner.log]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel

    set problems {}
    if {$status ne ""} {
        lappend problems $status
    }
    lappend problems {*}[lrange [errors $text] 0 4]
    set values [parse $text]
    if {![dict size $values]} {
        lappend problems "no figure printed"
    } elseif {[catch {figures_$deck $values $supply} rows]} {
        lappend problems $rows
    } else {
        dict set results $deck $corner $rows
    }
    if {[llength $problems]} {
        dict set failures "$deck $corner" $problems
    }
    puts "$deck $corner: [expr {[llength $problems] ? "failed" : "done"}]"
    flush stdout
}

# SUMMARY

proc checks::summary {decks selected} {
    variable results
    set header [list block figure {*}$selected]
    set table [list $header]
    set misses {}
    foreach deck $decks {
        set block [lindex [split $deck _] 0]
        set labels {}
        foreach corner $selected {
            if {[dict exists $results $deck $corner]} {
                foreach row [dict get $results $deck $corner] {
                    if {[lindex $row 0] ni $labels} {
                        lappend labels [lindex $row 0]
                    }
                }
            }
        }
        if {![llength $labels]} {
            set labels {"(no figures)"}
        }
        foreach label $labels {
            set line [list $block $label]
            foreach corner $selected {
                set text "failed"
                if {[dict exists $results $deck $corner]} {
                    set text "-"
                    foreach row [dict get $results $deck $corner] {
                        lassign $row name value miss
                        if {$name eq $label} {
                            set text $value
                            if {$miss ne ""} {
                                append text " *"
                                lappend misses "$block at $corner: $label, $miss ($value)"
                            }
                        }
                    }
                }
                lappend line $text
            }
            lappend table $line
        }
    }

    set widths {}
    foreach column [lindex $table 0] {
        lappend widths 0
    }
    foreach line $table {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    foreach line $table {
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        puts [string trimright [join $cells "  "]]
    }
    return $misses
}

# MAIN

proc checks::main {arguments} {
    variable decks
    variable corners
    variable work
    variable queue
    variable running 0
    variable results [dict create]
    variable failures [dict create]

    set chosen_decks {}
    set chosen_corners {}
    foreach argument $arguments {
        if {$argument in $decks} {
            lappend chosen_decks $argument
        } elseif {[dict exists $corners $argument]} {
            lappend chosen_corners $argument
        } else {
            puts stderr "unknown deck or corner '$argument'"
            puts stderr "decks: $decks"
            puts stderr "corners: [dict keys $corners]"
            return 2
        }
    }
    if {![llength $chosen_decks]} {
        set chosen_decks $decks
    }
    if {![llength $chosen_corners]} {
        set chosen_corners [dict keys $corners]
    }

    file mkdir $work
    # ngspice leaves model check files in its working folder
    cd $work
    set ::env(OMP_NUM_THREADS) 1

    set queue {}
    foreach deck $chosen_decks {
        foreach corner $chosen_corners {
            lappend queue [list $deck $corner]
        }
    }
    set ::checks::done 0
    start
    if {!$::checks::done} {
        vwait ::checks::done
    }

    puts ""
    foreach corner $chosen_corners {
        lassign [dict get $corners $corner] process supply temp
        puts [format "%-12s %s, %s V, %s C" $corner $process $supply $temp]
    }
    puts ""
    set misses [summary $chosen_decks $chosen_corners]

    if {[llength $misses]} {
        puts "\nmisses (marked *):"
        foreach miss $misses {
            puts "  $miss"
        }
    }
    if {[dict size $failures]} {
        puts "\nfailed runs (logs in $work):"
        dict for {run problems} $failures {
            puts "  $run"
            foreach problem $problems {
                puts "    $problem"
            }
        }
    }
    return [expr {[llength $misses] || [dict size $failures] ? 1 : 0}]
}

if {[info script] eq $::argv0} {
    exit [checks::main $::argv]
}
