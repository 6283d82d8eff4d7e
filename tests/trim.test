# Tests of the trim search in trim/trim.tcl, on made-up logs and on a stand-in in ngspice

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches ngspice.tcl]
set cases [file join $root tests cases trim]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pbuf-trim-tests-[pid]]
file mkdir $scratch

# Search lines of an ideal DAC: out - in = offset + level * step, as the search would try them
proc search_lines {offset step} {
    set sign [expr {$offset > 0 ? 1 : 0}]
    set direction [expr {$sign ? -1 : 1}]
    set lines [list [list 0 0 $offset]]
    set magnitude 0
    set found $offset
    foreach weight {32 16 8 4 2 1} {
        set trial [expr {$magnitude + $weight}]
        set error [expr {$offset + $direction * $trial * $step}]
        lappend lines [list $sign $trial $error]
        if {$error * $offset > 0} {
            set magnitude $trial
            set found $error
        }
    }
    if {$magnitude < 63} {
        set trial [expr {$magnitude + 1}]
        lappend lines [list $sign $trial [expr {$offset + $direction * $trial * $step}]]
    }
    return $lines
}

# The search on the stand-in in ngspice, in a folder of its own, and its figures
proc run_standin {name offset step {drift 0}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle ".param vdd=3.3 offset=$offset step=$step drift=$drift"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [trim::deck "trim search on the stand-in" \
        [list [file join $folder header.spice] [file join $::cases standin.spice]]]
    close $handle
    ngspice::run $folder run.sp
    return [trim::figures $folder]
}

proc rounded {figures} {
    dict with figures {}
    list $level $code [format %.1f [expr {$untrimmed * 1e6}]] [format %.1f [expr {$residual * 1e6}]] \
        [format %.1f [expr {$trimmed * 1e6}]]
}

test replay-known {out 1 mV above in with a 70 uV step ends on the negative level 14} -body {
    trim::replay [search_lines 1.0e-3 70e-6]
} -result {1 14}

test replay-neighbour {the neighbour is kept where it lies closer} -body {
    # level 7 leaves -55 uV and level 8 +15 uV
    trim::replay [search_lines -0.545e-3 70e-6]
} -result {0 8}

test replay-swapped-sign {an offset of the other sign gives the mirrored code} -body {
    list [trim::replay [search_lines 0.545e-3 70e-6]] [trim::replay [search_lines -1.0e-3 70e-6]]
} -result {{1 8} {0 14}}

test replay-wrong-trial {a log that tried another code than the search would have fails} -body {
    set lines [search_lines 1.0e-3 70e-6]
    trim::replay [lreplace $lines 3 3 [list 1 20 1e-5]]
} -returnCodes error -match glob -result {*tried 1 20 where 1 8 was due}

test replay-short {a search that stops early fails} -body {
    trim::replay [lrange [search_lines 1.0e-3 70e-6] 0 3]
} -returnCodes error -match glob -result {*stops early}

test log-missing {a missing log fails} -body {
    trim::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*missing}

test log-garbled {a search line with a word in place of a number fails} -body {
    trim::read_log [file join $cases garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test log-unfinished {a log without its code line fails} -body {
    trim::read_log [file join $cases unfinished.log]
} -returnCodes error -match glob -result {*did not end}

test figures-short-search {a log whose code the search lines do not support fails} -body {
    set folder [file join $scratch short]
    file mkdir $folder
    file copy -force [file join $cases short.log] [file join $folder run.log]
    trim::figures $folder
} -returnCodes error -match glob -result {*stops early}

test standin-known {the stand-in 1 mV high with a 70 uV step trims to -14, 20 uV left} -body {
    rounded [run_standin known 1.0e-3 70e-6]
} -result {-14 78 1000.0 20.0 20.0}

test standin-both-directions {-0.545 mV walks up and down and keeps the neighbour, level 8} -body {
    # trials 32, 16 and 8 overshoot, 4, 6 and 7 do not, and 8 is nearer than 7
    rounded [run_standin both -0.545e-3 70e-6]
} -result {8 8 -545.0 15.0 15.0}

test standin-drift {1 uV/K of drift after the trim leaves 73 uV at 85 C} -body {
    rounded [run_standin drift -0.545e-3 70e-6 1e-6]
} -result {8 8 -545.0 15.0 73.0}

test standin-swapped-dac {a DAC that moves out the wrong way runs to the end code, 5.41 mV left} -body {
    rounded [run_standin swapped 1.0e-3 -70e-6]
} -result {-63 127 1000.0 5410.0 5410.0}

test hold-missing {a missing hold table fails} -body {
    set folder [file join $scratch known]
    file delete [file join $folder hold_85.dat]
    trim::figures $folder
} -returnCodes error -match glob -result {*hold_85.dat: missing}

# An ascii raw file of one operating point, as ngspice writes it
proc write_raw {name values} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "Title: * operating point for the trim tests
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xamp.vbn)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(n.xdut.xamp.xcore.x1.nsg13_hv_nmos#di)\tvoltage
\t4\terror\tnotype
Values:
 0\t[join $values \n\t]"
    close $handle
    return $path
}

test operating-point-known {node voltages come out, currents and device-internal nodes do not} -body {
    trim::read_operating_point [write_raw known.raw {3.3 0.662446 -5.19e-4 0.1 -1.9e-6}]
} -result {vdd 3.3 xdut.xamp.vbn 0.662446}

test operating-point-short {a raw file with fewer values than variables fails} -body {
    trim::read_operating_point [write_raw short.raw {3.3}]
} -returnCodes error -match glob -result {*1 values for 5 variables}

test operating-point-missing {a missing raw file fails} -body {
    trim::read_operating_point [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {*missing}

test hold-path {the path starts and ends at the search's point, moves one of supply and level at a time and meets every point of the grid} -body {
    set path [trim::hold_path]
    set moves_ok 1
    set visited {}
    set previous [lindex $path 0]
    foreach point $path {
        lassign $point supply level
        lassign $previous previous_supply previous_level
        if {$supply != $previous_supply && $level != $previous_level} {
            set moves_ok 0
        }
        dict set visited $point 1
        set previous $point
    }
    list [lindex $path 0] [lindex $path end] $moves_ok [dict size $visited]
} -result {{3.3 1.9} {3.3 1.9} 1 9}

cleanupTests
file delete -force $scratch
