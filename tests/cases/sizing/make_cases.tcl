set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. sizing device.tcl]

proc write_case {name lines} {
    set channel [open [file join $::here $name] w]
    puts $channel [join $lines \n]
    close $channel
}

set params {i0 1e-6 gm0 5e-5 qsat 8.0}
set header [linsert [device::all_columns] 0 v-sweep]
set lines [list " [join $header]"]
for {set k 0} {$k < 24} {incr k} {
    set current [expr {1e-9 * 10 ** ($k / 4.0)}]
    set gm [expr {[device::gm $params [expr {$current / 10.0}]] * 10.0}]
    set row [list [expr {0.3 + 0.03 * $k}] $current $gm [expr {$current / 20.0}] 1.0e-13 1.0e-14 2.5e-15]
    foreach vds $device::drain_voltages {
        lappend row [expr {$current * 0.98}] [expr {$current * 0.03 / $vds}]
    }
    set fields {}
    foreach value $row {
        lappend fields [format %.8e $value]
    }
    lappend lines " [join $fields]"
}
write_case valid_sweep.txt $lines

# Row 13 cut after six fields
write_case short_row.txt [lreplace $lines 12 12 [join [lrange [lindex $lines 12] 0 5]]]

# Exponents of row 8 spoiled
write_case text_field.txt [lreplace $lines 7 7 [string map {e-0 x-0} [lindex $lines 7]]]

# gm column dropped
set dropped [list " [join [lreplace $header 2 2]]"]
foreach line [lrange $lines 1 end] {
    lappend dropped [join [lreplace [regexp -all -inline {\S+} $line] 2 2]]
}
write_case no_gm_column.txt $dropped

write_case few_points.txt [lrange $lines 0 10]

# NOISE FILES
# gamma 2 at 27 C with 1/f noise of 1e-15 A^2 over f on top, a flat gamma 1.5 point, and a point under
# the current floor that the reader must drop
set four_kt [expr {4.0 * 1.380649e-23 * 300.15}]
set thermal [expr {2.0 * $four_kt * 1e-3}]
set flicker 1e-15
set low [expr {sqrt($thermal + $flicker / 2.5e8)}]
set high [expr {sqrt($thermal + $flicker / 1e9)}]
set flat [expr {sqrt(1.5 * $four_kt * 2e-3)}]
set noise [list "channel noise" \
    "operating nfet 0.5 0.8 1.000000e-03 1.000000e-04" [format "noise nfet 0.5 0.8 %.6e %.6e" $low $high] \
    "operating nfet 0.5 0.9 2.000000e-03 3.000000e-04" [format "noise nfet 0.5 0.9 %.6e %.6e" $flat $flat] \
    "operating nfet 0.5 0.3 1.000000e-09 5.000000e-11" "noise nfet 0.5 0.3 1.000000e-15 1.000000e-15"]
write_case noise_sample.txt $noise
write_case noise_garbled.txt [lreplace $noise 2 2 [format "noise nfet 0.5 0.8 %.6e 5.8x40E-12" $low]]
write_case noise_unpaired.txt [lreplace $noise 2 2 [format "noise nfet 1 0.8 %.6e %.6e" $low $high]]
