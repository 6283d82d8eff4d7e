#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own tclsh and totals the cases

set folder [file dirname [file normalize [info script]]]
set totals {passed 0 failed 0}
set broken {}

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        lappend broken "$name: no summary line, so it did not run to the end"
        continue
    }
    if {$skipped > 0} {
        lappend broken "$name: $skipped cases skipped"
    }
    dict incr totals passed $passed
    dict incr totals failed $failed
}

puts "own tests: [dict get $totals passed] passed, [dict get $totals failed] failed"
foreach line $broken {
    puts "own tests: $line"
}
exit [expr {[dict get $totals failed] > 0 || [llength $broken] > 0}]
