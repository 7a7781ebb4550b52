package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model agreement.tcl]

set cases [file join $here cases model]
set scratch [file join $root build tests model]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Two-pole loop magnitude fu / (f sqrt(1 + (f/p)^2)) with a dominant pole at fu / 1e4
proc two_pole {unity pole} {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10.0 ** (3.0 + $k / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {1e4 / sqrt(1.0 + ($f * 1e4 / $unity) ** 2) / sqrt(1.0 + ($f / $pole) ** 2)}]
    }
    list $frequencies $magnitudes
}

# LOOP FIT
test model-1 {the loop fit recovers the unity frequency and second pole of a two-pole loop} -body {
    lassign [two_pole 5e7 1.5e8] frequencies magnitudes
    lassign [agreement::loop_fit $frequencies $magnitudes 4.7e7] unity pole
    list [near $unity 5e7 5e5] [near $pole 1.5e8 3e6]
} -result {1 1}

test model-2 {a second pole twice as far is found twice as far} -body {
    lassign [two_pole 5e7 3e8] frequencies magnitudes
    lassign [agreement::loop_fit $frequencies $magnitudes 4.9e7] unity pole
    near $pole 3e8 6e6
} -result 1

test model-3 {a loop with no roll-off beyond its crossover fails} -body {
    set frequencies {1e6 1e7 2e7 5e7 1e8 2e8}
    agreement::loop_fit $frequencies [lmap f $frequencies {expr {5e7 / $f}}] 5e7
} -returnCodes error -match glob -result {*no roll-off*}

test model-4 {empty loop data fail} -body {
    agreement::loop_fit {} {} 5e7
} -returnCodes error -match glob -result {*empty*}

# CAPACITOR RATIO
test model-5 {Cs/Cf sigma of two 25.3 um caps from the kit's coefficient} -body {
    format %.4e [agreement::ratio_sigma 4.7e-3 25.3 25.3]
} -result 2.6272e-04

test model-6 {the sampling cap's size is read from a lower-case netlist} -body {
    set path [file join $scratch cells.spice]
    set channel [open $path w]
    puts $channel ".subckt mdac a b\nXCSp xp bsp sky130_fd_pr__cap_mim_m3_1 w=25.3 l=20.1 mf=1 m=1\n.ends"
    close $channel
    agreement::sampling_cap $path
} -result {25.3 20.1}

test model-7 {a netlist without the sampling cap fails} -body {
    set path [file join $scratch empty.spice]
    set channel [open $path w]
    puts $channel ".subckt mdac a b\n.ends"
    close $channel
    agreement::sampling_cap $path
} -returnCodes error -match glob -result {*no sampling cap*}

# CLOCK AND PHASES
test model-8 {the settling deck's clock} -body {
    lmap value [agreement::deck_clock [file join $root benches stage_settle.sp]] {format %.3g $value}
} -result {5e-08 1.4e-07}

# p2 rises 3 ns after each clock fall and p2e falls 0.5 ns after each clock rise
proc phases {} {
    set data [dict create time {} v(p2) {} v(p2e) {} v(vdd) {}]
    foreach cycle {0 1 2} {
        set fall [expr {50e-9 + $cycle * 140e-9 + 0.1e-9}]
        set end [expr {($cycle + 1) * 140e-9 + 0.1e-9}]
        foreach {t p2 p2e} [list [expr {$fall + 2.9e-9}] 0 0 [expr {$fall + 3.1e-9}] 1.8 1.8 \
                                  [expr {$end + 0.4e-9}] 1.8 1.8 [expr {$end + 0.6e-9}] 0 0 \
                                  [expr {$end + 1.4e-9}] 0 0] {
            dict lappend data time $t
            dict lappend data v(p2) $p2
            dict lappend data v(p2e) $p2e
            dict lappend data v(vdd) 1.8
        }
    }
    return $data
}

test model-9 {phase delays follow the clock edges with their signs} -body {
    lassign [agreement::phase_delays [phases] 50e-9 140e-9] rise fall
    list [format %.2f [expr {1e9 * $rise}]] [format %.2f [expr {1e9 * $fall}]]
} -result {3.00 0.50}

test model-10 {post figures with an unreadable line fail} -body {
    agreement::read_figures "gm_ms = 4.1\nslew_ua is 480"
} -returnCodes error -match glob -result {*unreadable*}

# STAGE MODEL
proc build {name sources} {
    set binary [file join $::scratch $name.vvp]
    exec iverilog -g2012 -o $binary {*}$sources 2>@1
    return $binary
}

proc settle {params kick} {
    set binary [build settle [list [file join $::root model jasra_stage.sv] [file join $::root model settle_tb.sv]]]
    set wave [file join $::scratch settle.txt]
    exec vvp -n $binary +jasra_params=$params +wave=$wave +kick_v=$kick
    dict get [stage_settle::figures [wave::read $wave]] settle_ns
}

test model-11 {a first-order loop settles 1 V in ln(1 V / band) / omega_u} -body {
    set expected [expr {log(1.0 / 195.3125e-6) / (2.0 * acos(-1) * 1e8) * 1e9}]
    set settle [settle [file join $cases first_order.txt] 0.5]
    list [format %.2f $expected] [near $settle $expected 0.1]
} -result {13.59 1}

test model-12 {a slewing loop adds the slew from 1 V down to 50 mV at 31.4 V/us} -body {
    set omega [expr {2.0 * acos(-1) * 1e8}]
    set expected [expr {(0.95 / ($omega * 0.05) + log(0.05 / 195.3125e-6) / $omega) * 1e9}]
    set settle [settle [file join $cases slewing.txt] 0.5]
    list [format %.2f $expected] [near $settle $expected 0.1]
} -result {39.06 1}

test model-13 {the model bench passes on a corner's parameters} -body {
    set binary [build stage [list [file join $root model jasra_stage.sv] [file join $root model stage_tb.sv]]]
    exec vvp -n $binary +jasra_params=[file join $cases params_tt.txt]
} -match glob -result {PASS: 42 conversions*}

test model-14 {the reset test catches a decision left unknown in reset} -body {
    set copy [file join $scratch mutant]
    file delete -force $copy
    file mkdir [file join $copy model]
    file copy [file join $root model jasra_stage.sv] [file join $copy model jasra_stage.sv]
    exec patch -s -p1 -d $copy < [file join $cases reset_keeps_dhi.patch]
    set binary [build mutant [list [file join $copy model jasra_stage.sv] [file join $root model stage_tb.sv]]]
    catch {exec vvp -n $binary +jasra_params=[file join $cases params_tt.txt]} output
    regexp {FAIL: unknown output} $output
} -result 1

test model-15 {a parameter file lacking a parameter fails} -body {
    set binary [build stage [list [file join $root model jasra_stage.sv] [file join $root model stage_tb.sv]]]
    exec vvp -n $binary +jasra_params=[file join $cases lacking.txt]
} -returnCodes error -match glob -result {*lacks parameters*}

test model-16 {a garbled parameter line fails} -body {
    set binary [build stage [list [file join $root model jasra_stage.sv] [file join $root model stage_tb.sv]]]
    exec vvp -n $binary +jasra_params=[file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
