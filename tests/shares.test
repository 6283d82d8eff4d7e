# Tests of the noise shares in benches/measure.tcl and the shares bench's post.tcl step

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pbuf-shares-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Unit noise that gives density at the input, with four units a side and gm1 of 1 mS
proc unit_noise {density} {
    return [expr {$density * 1e-3 / sqrt(8.0)}]
}

proc rounded {shares} {
    dict map {name value} $shares {format %.2f [expr {$value * 1e9}]}
}

test shares-known {12, 8 and 9 nV/rtHz out of 20 leave 10.54 nV/rtHz} -body {
    rounded [measure::noise_shares 20e-9 [list pair [unit_noise 12e-9] fold [unit_noise 8e-9] mirror [unit_noise 9e-9]] 4 1e-3]
} -result {pair 12.00 fold 8.00 mirror 9.00 rest 10.54}

test shares-unit-count {two units a side give half the power of four} -body {
    rounded [measure::noise_shares 20e-9 [list pair [unit_noise 12e-9]] 2 1e-3]
} -result {pair 8.49 rest 18.11}

test shares-both-orders {each group keeps its own figure whatever the order} -body {
    set first [measure::noise_shares 20e-9 [list pair [unit_noise 12e-9] mirror [unit_noise 9e-9]] 4 1e-3]
    set second [measure::noise_shares 20e-9 [list mirror [unit_noise 9e-9] pair [unit_noise 12e-9]] 4 1e-3]
    list [rounded [dict remove $first rest]] [rounded [dict remove $second rest]] \
        [expr {[dict get $first rest] == [dict get $second rest]}]
} -result {{pair 12.00 mirror 9.00} {mirror 9.00 pair 12.00} 1}

test shares-over-total {groups that exceed the total fail} -body {
    measure::noise_shares 10e-9 [list pair [unit_noise 12e-9]] 4 1e-3
} -returnCodes error -match glob -result {*against a total*}

test shares-no-gm {a zero gm1 fails} -body {
    measure::noise_shares 20e-9 [list pair [unit_noise 12e-9]] 4 0
} -returnCodes error -match glob -result {*positive gm1*}

test copy-within {a copy within 1% of its twin passes} -body {
    measure::check_copy pair 10e-6 10.05e-6 0.01
} -result {}

test copy-off {a copy 2% off its twin fails, whichever is larger} -body {
    list [catch {measure::check_copy pair 10e-6 10.2e-6 0.01}] [catch {measure::check_copy pair 10.2e-6 10e-6 0.01}]
} -result {1 1}

# post.tcl on a folder of tables written for these tests
proc post {folder} {
    set code [catch {exec tclsh [file join $::root benches post.tcl] shares $folder 2>@1} output]
    return [list $code $output]
}

# altered copies of the known case, kept apart from tcltest's own folder
set copies [file join [file dirname $scratch] pbuf-shares-copies-[pid]]
file mkdir $copies

proc copy_case {name} {
    set folder [file join $::copies $name]
    file delete -force $folder
    file copy [file join $::cases shares_known] $folder
    return $folder
}

test post-shares {the known case prints the total, each group and the rest, with their shares} -body {
    lassign [post [file join $cases shares_known]] code output
    list $code [lmap line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        format "%s %.2f" $name $value
    }]
} -result {0 {{en_nv 20.00} {pair_nv 12.00} {pair_pct 36.00} {fold_nv 8.00} {fold_pct 16.00} {mirror_nv 9.00} {mirror_pct 20.25} {rest_nv 10.54} {rest_pct 27.75}}}

test post-shares-missing {a missing shares table fails} -body {
    set folder [copy_case missing]
    file delete [file join $folder shares.dat]
    lindex [post $folder] 0
} -result 1

test post-shares-garbled {a garbled shares table fails} -body {
    set folder [copy_case garbled]
    set handle [open [file join $folder shares.dat] w]
    puts $handle " frequency total pair fold mirror\n 1.0e+04 2.0e-08 nan 2.8e-12 3.2e-12"
    close $handle
    lindex [post $folder] 0
} -result 1

test post-shares-copy {a copy whose current differs from its twin's fails} -body {
    set folder [copy_case copy]
    set handle [open [file join $folder units.dat] w]
    puts $handle " vdd gm_pair id_pair copy_pair id_fold copy_fold id_mirror copy_mirror\n 3.3 2.5e-04 1.0e-05 1.0e-05 2.5e-05 2.6e-05 1.5e-05 1.5e-05"
    close $handle
    post $folder
} -match glob -result {1 {fold: the copy carries*}}

cleanupTests
file delete -force $scratch $copies
