#!/usr/bin/env tclsh
# Runs every tests/*.test file in its own tclsh and totals the cases

set folder [file dirname [file normalize [info script]]]
set totals {passed 0 failed 0}
set broken {}

# listed misses: cases that fail today and stay in
set misses {}
set handle [open [file join $folder misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> file case reason]} {
        puts "own tests: unreadable line in tests/misses: $line"
        exit 1
    }
    dict set misses "$file $case" $reason
}
close $handle
set missed {}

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

    # a listed miss that failed counts as a miss, and one that passed must leave the list
    foreach key [dict keys $misses "$name *"] {
        set case [lindex $key 1]
        if {[regexp -line "^==== $case FAILED\$" $output]} {
            incr failed -1
            lappend missed "$key: [dict get $misses $key]"
        } else {
            lappend broken "$key is listed in tests/misses but did not fail"
        }
    }
    dict incr totals failed $failed
}

puts "own tests: [dict get $totals passed] passed, [dict get $totals failed] failed, [llength $missed] listed misses"
foreach line $missed {
    puts "own tests: listed miss $line"
}
foreach line $broken {
    puts "own tests: $line"
}
exit [expr {[dict get $totals failed] > 0 || [llength $broken] > 0}]
