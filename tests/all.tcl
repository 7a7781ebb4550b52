package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

foreach path [lsort [glob -directory $here *.test]] {
    set log [file join [pwd] build tests [file rootname [file tail $path]].log]
    file mkdir [file dirname $log]
    set status [catch {exec tclsh $path >& $log} message]
    set text [read [set channel [open $log]]]
    close $channel
    puts -nonewline $text
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total p s f]} {
        lappend broken [file tail $path]
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
    if {$status && $f == 0} {
        lappend broken [file tail $path]
        incr failed
    }
}

if {[llength $broken]} {
    puts "test files that did not finish: $broken"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
