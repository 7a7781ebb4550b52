package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches checks run.tcl]

# PARSING

test parse-1 {figures come back by name, an empty value as ""} -body {
    set values [checks::parse "gap12 = 1.45e-09\nnoise line\nwindow = \nrise = 2.2e-10\n"]
    list [dict get $values gap12] [dict get $values window] [dict get $values rise]
} -result {1.45e-09 {} 2.2e-10}

test parse-2 {a value that is no number is kept as empty} -body {
    dict get [checks::parse "thp = 0.81x\n"] thp
} -result {}

test errors-1 {error and convergence lines are found} -body {
    llength [checks::errors "Error: no such vector\nall good\ndoAnalyses: TRAN:  Timestep too small\n"]
} -result 2

test need-1 {a missing figure fails} -body {
    checks::need [dict create] window
} -returnCodes error -match glob -result {*missing*}

test need-2 {an empty figure fails} -body {
    checks::need [dict create window ""] window
} -returnCodes error -match glob -result {*no value*}

# SWITCH RESISTANCE

# 1 mV across every switch, with one plate at one level carrying a current of its own
proc switch_currents {special_plate special_level special_current} {
    set values [dict create]
    foreach case {selp seln selz} {
        foreach level {500 600 700 750 800 900 950 1000} {
            foreach plate {cfp csp cfn csn} {
                set current -1e-5
                if {$plate eq $special_plate && $level == $special_level && $case eq "selz"} {
                    set current $special_current
                }
                dict set values current_${case}_${level}_$plate $current
            }
        }
    }
    return $values
}

test ron-1 {the worst in-loop switch is found wherever it sits} -body {
    set low [checks::figures_mdac_switch_ron [switch_currents cfp 500 -1.25e-6] 1.8]
    set high [checks::figures_mdac_switch_ron [switch_currents csn 1000 -1.25e-6] 1.8]
    list [lindex $low 0 1] [lindex $low 0 2] [lindex $high 0 1]
} -result {{800 Ohm} {above 500.0 Ohm} {800 Ohm}}

test ron-2 {100 Ohm everywhere meets the rule} -body {
    set rows [checks::figures_mdac_switch_ron [switch_currents cfp 500 -1e-5] 1.8]
    list [lindex $rows 0 1] [lindex $rows 0 2]
} -result {{100 Ohm} {}}

# PHASE TIMING

proc phase_values {window edge12} {
    dict create gap12 1.45e-9 edge12 $edge12 edge21 1.2e-9 early12 0.6e-9 early21 0.6e-9 \
        lead1 0.6e-9 window $window rise 0.2e-9
}

test phase-1 {a 44 ns window misses, a 47.9 ns window meets} -body {
    set short [checks::figures_phasegen_timing [phase_values 44e-9 1.2e-9] 1.8]
    set long [checks::figures_phasegen_timing [phase_values 47.9e-9 1.2e-9] 1.8]
    list [lindex $short 5 2] [lindex $long 5 2]
} -result {{under 45.0 ns} {}}

test phase-2 {overlapping phases are a miss} -body {
    lindex [checks::figures_phasegen_timing [phase_values 47.9e-9 -0.1e-9] 1.8] 1 2
} -result {p1 and p2 overlap}

# PATH RESIDUE

# Six conversions with exact residues unless one is given an error
proc path_values {errored error decision} {
    set values [dict create]
    set index 0
    foreach vin {-0.45 -0.19 -0.06 0.06 0.19 0.45} {
        set code [expr {$vin > 0.125 ? 1 : ($vin < -0.125 ? -1 : 0)}]
        set residue [expr {2 * $vin - 0.5 * $code + ($index == $errored ? $error : 0)}]
        dict set values conversion_${index}_vin $vin
        dict set values conversion_${index}_residue $residue
        dict set values conversion_${index}_hi [expr {$code == 1 ? 1.8 : 0}]
        dict set values conversion_${index}_lo [expr {$code >= 0 ? 1.8 : 0}]
        dict set values conversion_${index}_decision_hi $decision
        dict set values conversion_${index}_decision_lo 0.5e-9
        dict set values conversion_${index}_gap 1.4e-9
        dict set values conversion_${index}_select 0.2e-9
        incr index
    }
    return $values
}

test path-1 {a residue 2 mV off reads 2.0 mV at either end} -body {
    list [lindex [checks::figures_path_residue [path_values 0 0.002 1e-9] 1.8] 0 1] \
        [lindex [checks::figures_path_residue [path_values 5 -0.002 1e-9] 1.8] 0 1]
} -result {{2.0 mV} {2.0 mV}}

test path-2 {a decision after p2 rises is a miss} -body {
    set late [checks::figures_path_residue [path_values 0 0 1.6e-9] 1.8]
    set early [checks::figures_path_residue [path_values 0 0 1.0e-9] 1.8]
    list [string match "decision after p2 rise*" [lindex $late 1 2]] [lindex $early 1 2]
} -result {1 {}}

test path-3 {a run with five conversions fails} -body {
    set values [path_values 0 0 1e-9]
    foreach name [dict keys $values conversion_5_*] {
        dict unset values $name
    }
    checks::figures_path_residue $values 1.8
} -returnCodes error -match glob -result {*six conversions*}

cleanupTests
