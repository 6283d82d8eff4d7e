# Tests of the bench figures in benches/measure.tcl and benches/post.tcl

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# scratch tables go to a folder of this run's own, outside the project
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pbuf-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Write rows to a table file with a header line, as wrdata does
proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Loop gain A0/(1 + j f/f1)/(1 + j f/f2)... on a log grid, as frequency, real, imaginary
proc loop_rows {gain poles {sign 1}} {
    set rows {}
    for {set decade -3} {$decade <= 9} {incr decade} {
        for {set step 0} {$step < 40} {incr step} {
            set frequency [expr {10 ** ($decade + $step / 40.0)}]
            set re [expr {$sign * $gain}]
            set im 0.0
            foreach pole $poles {
                # divide by (1 + j f/pole)
                set a 1.0
                set b [expr {$frequency / $pole}]
                set denominator [expr {$a * $a + $b * $b}]
                set next_re [expr {($re * $a + $im * $b) / $denominator}]
                set next_im [expr {($im * $a - $re * $b) / $denominator}]
                set re $next_re
                set im $next_im
            }
            lappend rows [list $frequency $re $im]
        }
    }
    return $rows
}

# Output that settles exponentially after each edge
proc step_rows {edges levels taus end} {
    set rows {}
    for {set time 0.0} {$time <= $end + 1e-15} {set time [expr {$time + 1e-9}]} {
        set vin [lindex $levels 0]
        set vout $vin
        foreach edge $edges tau $taus index {1 2} {
            if {$time >= $edge} {
                set from [lindex $levels [expr {$index - 1}]]
                set to [lindex $levels $index]
                set vin $to
                set vout [expr {$to - ($to - $from) * exp(-($time - $edge) / $tau)}]
            }
        }
        lappend rows [list $time $vin $vout]
    }
    return $rows
}

test loop-integrator-pole {integrator with a pole at its crossing: 0.786 of the crossing and 51.83 deg} -body {
    # A0 f1 = 10 MHz, second pole at 10 MHz
    lassign [measure::loop_figures [loop_rows 1e7 {1.0 1e7}]] gain ugf margin
    list [format %.1f $gain] [format %.3f [expr {$ugf / 1e7}]] [format %.1f $margin]
} -result {140.0 0.786 51.8}

test loop-one-pole {one pole: crossing at A0 f1, margin 90 deg} -body {
    lassign [measure::loop_figures [loop_rows 1e4 {1e3}]] gain ugf margin
    list [format %.1f $gain] [format %.3f [expr {$ugf / 1e7}]] [format %.1f $margin]
} -result {80.0 1.000 90.0}

test loop-three-poles {three poles below the crossing: the phase is unwrapped past -180 deg} -body {
    lassign [measure::loop_figures [loop_rows 1e6 {1e2 1e5 1e5}]] gain ugf margin
    expr {$margin < 0}
} -result 1

test loop-positive-feedback {a loop gain that starts negative is refused} -body {
    measure::loop_figures [loop_rows 1e5 {1e2 1e7} -1]
} -returnCodes error -match glob -result {*not negative feedback*}

test loop-no-crossing {a loop gain above 0 dB everywhere is refused} -body {
    measure::loop_figures [loop_rows 1e6 {1e9}]
} -returnCodes error -match glob -result {*never falls*}

test worst-both-orders {lowest and highest pick the worst in either order} -body {
    list [measure::lowest {3 1 2}] [measure::lowest {1 3 2}] [measure::lowest {2 3 1}] \
        [measure::highest {3 1 2}] [measure::highest {1 2 3}] [measure::highest {-5 -1 -3}]
} -result {1 1 1 3 3 -1}

test settle-exponential {settling to 1 mV after a 1 V step takes tau ln(1000)} -body {
    set rows [step_rows {0.2e-6 1.7e-6} {1.4 2.4 1.4} {20e-9 30e-9} 3.2e-6]
    lassign [measure::settle_figures $rows {0.2e-6 1.7e-6} 3.2e-6 1e-3] rise fall
    list [format %.1f [expr {$rise * 1e9}]] [format %.1f [expr {$fall * 1e9}]]
} -result {138.2 207.2}

test settle-slower-edge-either-order {the slower edge is found whichever edge it is} -body {
    set first [step_rows {0.2e-6 1.7e-6} {1.4 2.4 1.4} {40e-9 10e-9} 3.2e-6]
    set second [step_rows {0.2e-6 1.7e-6} {1.4 2.4 1.4} {10e-9 40e-9} 3.2e-6]
    set worst {}
    foreach rows [list $first $second] {
        lappend worst [format %.1f [expr {[measure::highest [measure::settle_figures $rows {0.2e-6 1.7e-6} 3.2e-6 1e-3]] * 1e9}]]
    }
    set worst
} -result {276.3 276.3}

test settle-dead {a follower stuck at a rail gives no figure} -body {
    set rows {}
    for {set step 0} {$step <= 3200} {incr step} {
        lappend rows [list [expr {$step * 1e-9}] 1.9 3.3]
    }
    measure::settle_figures $rows {0.2e-6 1.7e-6} 3.2e-6 1e-3
} -returnCodes error -match glob -result {*no figure*}

test settle-short-run {a run that ends before the window is refused} -body {
    measure::settle_figures [step_rows {0.2e-6 1.7e-6} {1.4 2.4 1.4} {20e-9 20e-9} 2e-6] {0.2e-6 1.7e-6} 3.2e-6 1e-3
} -returnCodes error -match glob -result {*before the window*}

# Supply ramp to 3.3 V over 10 us; current 500 uA settling with tau, out following from a given time
proc startup_rows {tau follows} {
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 10e-9}]
        set current [expr {$time < 10e-6 ? 0.0 : -500e-6 * (1 - exp(-($time - 10e-6) / $tau))}]
        set vout [expr {$time < $follows ? 0.0 : 1.9}]
        lappend rows [list $time $current 1.9 $vout]
    }
    return $rows
}

test startup-current {the current enters its 1% band tau ln(100) after the ramp} -body {
    lassign [measure::startup_figures [startup_rows 0.5e-6 5e-6] 3.3 10e-6 5e-6] settle settled power
    list [format %.3f [expr {$settle * 1e6}]] [format %.3f [expr {$settled * 1e6}]] [format %.4f [expr {$power * 1e3}]]
} -result {2.303 12.303 1.6500}

test startup-follow {out that follows late sets the figure} -body {
    lassign [measure::startup_figures [startup_rows 0.1e-6 14e-6] 3.3 10e-6 5e-6] settle
    format %.2f [expr {$settle * 1e6}]
} -result 4.00

test startup-early {settling before the ramp ends reads zero, never negative} -body {
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        lappend rows [list [expr {$step * 10e-9}] -500e-6 1.9 1.9]
    }
    lindex [measure::startup_figures $rows 3.3 10e-6 5e-6] 0
} -result 0

test startup-dead {a buffer that never follows gives no figure} -body {
    measure::startup_figures [startup_rows 0.5e-6 40e-6] 3.3 10e-6 5e-6
} -returnCodes error -match glob -result {*no figure*}

test table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_table.dat] 3
} -returnCodes error -match glob -result {*missing*}

test table-garbled {a garbled line fails} -body {
    measure::read_table [file join $cases garbled.dat] 3
} -returnCodes error -match glob -result {*not a number*}

test table-columns {a short line fails} -body {
    measure::read_table [file join $cases short_line.dat] 3
} -returnCodes error -match glob -result {*columns*}

test table-empty {a table with only its header fails} -body {
    measure::read_table [file join $cases header_only.dat] 3
} -returnCodes error -match glob -result {*no data*}

# post.tcl on folders of tables written for these tests
proc post {bench folder} {
    set script [file join $::root benches post.tcl]
    set code [catch {exec tclsh $script $bench [file join $::cases $folder] 2>@1} output]
    return [list $code $output]
}

test post-offset {offsets of 0.3, -0.2 and 0.1 mV: vos_mv at 1.9 V, vos_max_mv the largest} -body {
    post offset offset_known
} -result {0 {vos_mv = -0.2
vos_max_mv = 0.3}}

test post-offset-dead {a latched follower prints no figure} -body {
    post offset offset_latched
} -match glob -result {0 {offset: no figure*}}

test post-offset-missing {a missing level fails} -body {
    post offset offset_missing
} -match glob -result {1 {*2 levels in offset.dat instead of 3*}}

test post-offset-shifted {a sweep that does not end on the levels fails} -body {
    post offset offset_shifted
} -match glob -result {1 {*holds 2.9 V where 2.4 V was due*}}

test post-cmrr {common-mode gains of 1e-4, 1e-3 and 1e-5 against 1e2: the lowest is 100 dB} -body {
    post cmrr cmrr_known
} -result {0 {cmrr_db = 100}}

test post-noise {20 nV/rtHz at 10 kHz, from points on either side of a 1/sqrt(f) spectrum} -setup {
    set folder [makeDirectory noise_known]
    write_table [file join $folder op_1.9.dat] " in v(in) v(out)" {{1.9 1.9 1.9}}
    set rows {}
    foreach exponent {3.9 3.95 4.05 4.1} {
        set frequency [expr {10 ** $exponent}]
        lappend rows [list $frequency [expr {20e-9 * pow($frequency / 1e4, -0.5)}]]
    }
    write_table [file join $folder noise.dat] " frequency inoise_spectrum" $rows
} -body {
    set script [file join $::root benches post.tcl]
    catch {exec tclsh $script noise $folder 2>@1} output
    set output
} -cleanup {
    removeDirectory noise_known
} -result {en_nv = 20}

test post-unknown-bench {an unknown bench fails} -body {
    lindex [post nothing offset_known] 0
} -result 1

test loop-gain-margin {three poles at 1 kHz, gain 4: the phase reaches -180 deg at sqrt(3) kHz, where the gain is 1/2, so 6.0 dB} -body {
    lassign [measure::loop_figures [loop_rows 4.0 {1e3 1e3 1e3}]] gain ugf margin gain_margin
    list [format %.1f $gain] [format %.1f $gain_margin]
} -result {12.0 6.0}

test loop-no-gain-margin {one pole never reaches -180 deg, so there is no gain margin} -body {
    lindex [measure::loop_figures [loop_rows 1e4 {1e3}]] 3
} -result {}

test edge-slew {a ramp of 1 V in 100 ns reads 10 V/us both ways, with the overshoot above the final value} -body {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 1e-9}]
        set rise [expr {min(max(($time - 50e-9) / 100e-9, 0.0), 1.0)}]
        set bump [expr {$time > 150e-9 && $time < 170e-9 ? 5e-3 : 0.0}]
        lappend rows [list $time 0 [expr {1.4 + $rise + $bump}]]
    }
    set falling {}
    foreach row $rows {
        lassign $row time vin vout
        lappend falling [list $time 0 [expr {3.8 - $vout}]]
    }
    set result {}
    foreach trace [list $rows $falling] {
        lassign [measure::edge_figures $trace 40e-9 400e-9] slew overshoot
        lappend result [format %.2f [expr {$slew / 1e6}]] [format %.1f [expr {$overshoot * 1e3}]]
    }
    set result
} -result {10.00 5.0 10.00 5.0}

# out over vdd of gain (1 + j f / zero), on the sweep of psrr.sp
proc supply_rows {gain zero} {
    set rows {}
    for {set decade -3} {$decade < 8} {incr decade} {
        for {set step 0} {$step < 10} {incr step} {
            set frequency [expr {10 ** ($decade + $step / 10.0)}]
            lappend rows [list $frequency $gain [expr {$gain * $frequency / $zero}]]
        }
    }
    return $rows
}

test psrr-known {a supply gain of 1e-5 with a zero at 10 kHz: 100, 97.0, 80.0 and 60.0 dB} -body {
    set figures [measure::psrr_figures [supply_rows 1e-5 1e4] {1e-3 10e3 100e3 1e6}]
    lmap value $figures {format %.1f $value}
} -result {100.0 97.0 80.0 60.0}

test psrr-doubled {twice the supply gain reads 6 dB less} -body {
    format %.2f [lindex [measure::psrr_figures [supply_rows 2e-5 1e4] {1e-3}] 0]
} -result {93.98}

test psrr-missing-point {a frequency that is not a point of the sweep fails} -body {
    measure::psrr_figures [supply_rows 1e-5 1e4] {15e3}
} -returnCodes error -match glob -result {no point at *}

# Follower sweep whose error grows as 0.1 V/V^2 outside low to high, so 1 mV lies 0.1 V out
proc range_rows {low high {stop 3.3}} {
    set rows {}
    for {set step 0} {$step <= round($stop / 2e-3)} {incr step} {
        set vin [expr {$step * 2e-3}]
        set outside [expr {$vin < $low ? $low - $vin : ($vin > $high ? $vin - $high : 0.0)}]
        lappend rows [list $vin $vin [expr {$vin - 0.1 * $outside * $outside}]]
    }
    return $rows
}

test range-known {edges at 0.5 and 3.0 V with 1 mV reached 0.1 V beyond each} -body {
    set edges [measure::range_figures [range_rows 0.5 3.0] 1.9 1e-3]
    lmap edge $edges {list [format %.3f [lindex $edge 0]] [lindex $edge 1]}
} -result {{0.400 closed} {3.100 closed}}

test range-unequal-both-orders {unequal margins are kept apart on each side} -body {
    set first [measure::range_figures [range_rows 0.8 2.6] 1.9 1e-3]
    set second [measure::range_figures [range_rows 1.2 2.2] 1.9 1e-3]
    lmap edge [concat $first $second] {format %.3f [lindex $edge 0]}
} -result {0.700 2.700 1.100 2.300}

test range-open-end {a follower that holds to the end of the sweep gives the end, marked open} -body {
    lassign [lindex [measure::range_figures [range_rows 0.5 3.5] 1.9 1e-3] 1] edge kind
    list [format %.3f $edge] $kind
} -result {3.300 open}

test range-dead {a follower that misses at the centre gives no range} -body {
    set rows {}
    foreach row [range_rows 0.5 3.0] {
        lassign $row sweep vin vout
        lappend rows [list $sweep $vin 3.1]
    }
    measure::range_figures $rows 1.9 1e-3
} -returnCodes error -match glob -result {*misses in*}

test loop-misses-known {each row is missed below its own limit, at half the crossing and with the margin's sign swapped} -body {
    set limits {80 8e6 60}
    lmap figures {{85 9e6 65} {79 9e6 65} {85 4e6 65} {85 16e6 65} {85 9e6 -65} {40 4e6 -65}} {
        measure::loop_misses $figures $limits
    }
} -result {{} dc_gain ugf {} phase_margin {dc_gain ugf phase_margin}}

test loop-misses-short {a level with two figures is refused} -body {
    measure::loop_misses {85 9e6} {80 8e6 60}
} -returnCodes error -match glob -result {expected three figures*}

# Levels from 1.0 to 2.8 V in 0.1 V steps, passing except where a verdict is given
proc level_verdicts {given} {
    set levels {}
    set misses {}
    for {set step 10} {$step <= 28} {incr step} {
        set level [format %g [expr {$step / 10.0}]]
        lappend levels $level
        lappend misses [expr {[dict exists $given $level] ? [dict get $given $level] : {}}]
    }
    return [list $levels $misses]
}

test passing-run-unequal-both-orders {a wide low side and a narrow high side, then the other way round, each with what the next level misses} -body {
    set result {}
    foreach given {{1.2 ugf 2.5 phase_margin} {1.6 dc_gain 2.2 {ugf phase_margin}}} {
        lassign [level_verdicts $given] levels misses
        lappend result {*}[measure::passing_run $levels $misses 1.9]
    }
    set result
} -result {{1.3 closed ugf} {2.4 closed phase_margin} {1.7 closed dc_gain} {2.1 closed {ugf phase_margin}}}

test passing-run-unbroken {a passing level beyond a missing one does not widen the run} -body {
    lassign [level_verdicts {1 dc_gain 1.5 {{no crossing}} 2.7 ugf}] levels misses
    measure::passing_run $levels $misses 1.9
} -result {{1.6 closed {{no crossing}}} {2.6 closed ugf}}

test passing-run-open {a loop that passes everywhere gives the ends of the levels, marked open} -body {
    lassign [level_verdicts {}] levels misses
    measure::passing_run $levels $misses 1.9
} -result {{1 open {}} {2.8 open {}}}

test passing-run-centre-misses {a loop that misses at 1.9 V gives no run} -body {
    lassign [level_verdicts {1.9 phase_margin}] levels misses
    measure::passing_run $levels $misses 1.9
} -returnCodes error -match glob -result {*misses phase_margin at 1.9 V}

test passing-run-no-centre {levels without 1.9 V are refused} -body {
    measure::passing_run {1.0 1.5 2.0} {{} {} {}} 1.9
} -returnCodes error -match glob -result {no level at 1.9 V}

test passing-run-not-rising {levels out of order are refused} -body {
    measure::passing_run {1.0 1.9 1.5 2.0} {{} {} {} {}} 1.9
} -returnCodes error -match glob -result {*do not rise*}

test passing-run-lengths {a verdict short is refused} -body {
    measure::passing_run {1.0 1.9 2.0} {{} {}} 1.9
} -returnCodes error -match glob -result {3 levels but 2 verdicts}

test largest-load-known {margins falling through 60 deg between 20 and 30 pF give 20 pF} -body {
    measure::largest_load {1 2 5 10 20 30 50} {102.1 99.3 91.2 80.1 65.6 56.8 46.4} 60
} -result 20

test largest-load-unbroken {a margin that recovers past a miss does not count, whichever load misses} -body {
    list [measure::largest_load {1 2 5 10} {70 65 59 61} 60] [measure::largest_load {1 2 5 10} {70 59 65 61} 60]
} -result {2 1}

test largest-load-ends {every load keeps the margin, then none does at half or with the sign swapped} -body {
    set margins {102.1 99.3 91.2 80.1 65.6 56.8 46.4}
    list [measure::largest_load {1 2 5 10 20 30 50} $margins 40] \
        [measure::largest_load {1 2 5 10 20 30 50} [lmap margin $margins {expr {$margin / 2}}] 60] \
        [measure::largest_load {1 2 5 10 20 30 50} [lmap margin $margins {expr {-$margin}}] 60]
} -result {50 {} {}}

test largest-load-refused {loads out of order or without their margins are refused} -body {
    list [catch {measure::largest_load {1 5 2} {70 70 70} 60}] [catch {measure::largest_load {1 2 5} {70 70} 60}]
} -result {1 1}

# A levels folder as levels.sp leaves it, from 1.0 to 2.8 V in 0.1 V steps: pass, or the kind
# of loop given for a level (dc_gain, ugf, phase_margin, crossing, feedback, zero, missing or garbled)
proc levels_folder {name given {out 1.9}} {
    set folder [makeDirectory $name]
    write_table [file join $folder op_1.9.dat] " vdd v(in) v(out)" [list [list 3.3 1.9 $out]]
    set rows {}
    for {set step 10} {$step <= 28} {incr step} {
        set level [format %g [expr {$step / 10.0}]]
        lappend rows [list $level $level]
        set kind [expr {[dict exists $given $level] ? [dict get $given $level] : "pass"}]
        set path [file join $folder loop_$level.dat]
        switch $kind {
            pass {set loop [loop_rows 1e6 {10 2e7}]}
            dc_gain {set loop [loop_rows 5e3 {2e3 2e7}]}
            ugf {set loop [loop_rows 5e5 {10 2e7}]}
            phase_margin {set loop [loop_rows 2e6 {10 8e6}]}
            crossing {set loop [loop_rows 1e6 {1e9}]}
            feedback {set loop [loop_rows 1e6 {10 2e7} -1]}
            zero {set loop [loop_rows 0.0 {10 2e7}]}
            missing {continue}
            garbled {
                file copy [file join $::cases garbled.dat] $path
                continue
            }
        }
        write_table $path " frequency loop_gain loop_gain" $loop
    }
    write_table [file join $folder levels.dat] " v-sweep v(in)" $rows
    return $folder
}

proc post_in {bench folder} {
    set script [file join $::root benches post.tcl]
    set code [catch {exec tclsh $script $bench $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

test post-levels-known {edges at 1.3 and 2.4 V, set by the crossing at 1.2 V and the margin at 2.5 V, with passing levels beyond} -setup {
    set folder [levels_folder levels_known {1 dc_gain 1.2 ugf 2.5 phase_margin}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_known
} -match glob -result {0 {dyn_low_v = 1.3
dyn_high_v = 2.4
levels: the low edge is set by ugf at 1.2 V (114.0 dB, 4.* MHz, *)
levels: the high edge is set by phase_margin at 2.5 V (126.0 dB, 11.4* MHz, 34.* deg)}}

test post-levels-other-order {a narrow low side set by the DC gain and a wide high side with no crossing} -setup {
    set folder [levels_folder levels_other {1.7 dc_gain 2.7 crossing}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_other
} -match glob -result {0 {dyn_low_v = 1.8
dyn_high_v = 2.6
levels: the low edge is set by dc_gain at 1.7 V (74.0 dB, 9.1* MHz, 65.* deg)
levels: the high edge is set by no crossing at 2.7 V}}

test post-levels-failed-levels {a level with no table and a level of positive feedback count as misses} -setup {
    set folder [levels_folder levels_failed {1.4 missing 2.2 feedback}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_failed
} -result {0 {dyn_low_v = 1.5
dyn_high_v = 2.1
levels: the low edge is set by no operating point at 1.4 V
levels: the high edge is set by no negative feedback at 2.2 V}}

test post-levels-zero {a loop gain of exactly zero at one level stops the bench rather than counting as a miss} -setup {
    set folder [levels_folder levels_zero {2.2 zero}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_zero
} -match glob -result {1 {levels: loop gain is zero at * Hz at 2.2 V}}

test post-levels-open {a loop that passes at every level reaches both ends of the sweep} -setup {
    set folder [levels_folder levels_open {}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_open
} -result {0 {dyn_low_v = 1
dyn_high_v = 2.8
levels: the loop meets every dynamic row down to the sweep's end at 1 V
levels: the loop meets every dynamic row up to the sweep's end at 2.8 V}}

test post-levels-dead {a latched follower prints no figure} -setup {
    set folder [levels_folder levels_dead {} 3.2]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_dead
} -match glob -result {0 {levels: no figure*}}

test post-levels-garbled {a garbled loop table fails, however far out its level is} -setup {
    set folder [levels_folder levels_garbled {1.2 ugf 1 garbled}]
} -body {
    lindex [post_in levels $folder] 0
} -cleanup {
    removeDirectory levels_garbled
} -result 1

test post-levels-unfinished {a run without its list of levels fails} -setup {
    set folder [levels_folder levels_unfinished {}]
    file delete [file join $folder levels.dat]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_unfinished
} -match glob -result {1 {*levels.dat: missing}}

test post-levels-centre-misses {a loop that misses at 1.9 V fails} -setup {
    set folder [levels_folder levels_centre {1.9 ugf}]
} -body {
    post_in levels $folder
} -cleanup {
    removeDirectory levels_centre
} -match glob -result {1 {*misses ugf at 1.9 V}}

# A load folder as load.sp leaves it, with a crossing of A0 f1 = gbw and a second pole at
# 100 MHz / load in pF, over the inputs 1.4, 1.9 and 2.4 V
proc load_folder {name gbws pole_scales {missing ""}} {
    set folder [makeDirectory $name]
    foreach level {1.4 1.9 2.4} gbw $gbws scale $pole_scales {
        write_table [file join $folder op_$level.dat] " vdd v(in) v(out)" [list [list 3.3 $level $level]]
        foreach load {1 2 5 10 20 30 50} {
            set name loop_${level}_${load}p.dat
            if {$name ne $missing} {
                write_table [file join $folder $name] " frequency loop_gain loop_gain" \
                    [loop_rows [expr {$gbw / 10.0}] [list 10 [expr {$scale * 1e8 / $load}]]]
            }
        }
    }
    return $folder
}

proc post_figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test post-load-both-orders {the lowest crossing and margin at each load, whichever input they come from, and 5 pF as the largest load with 60 deg} -setup {
    set first [load_folder load_first {0.9e7 1e7 1e7} {1 1 0.9}]
    set second [load_folder load_second {1e7 1e7 0.9e7} {0.9 1 1}]
} -body {
    # analytic values for one pole at 10 Hz and the second at 0.9 times 100 MHz / load
    set expected {1 8.964 83.70 5 8.311 63.55 10 7.277 49.72 50 4.014 23.93}
    set result {}
    foreach folder [list $first $second] {
        lassign [post_in load $folder] code output
        set values [post_figures $output]
        set good [expr {$code == 0 && [dict size $values] == 15 && [dict get $values max_load_pf] == 5}]
        foreach {load ugf margin} $expected {
            set good [expr {$good && abs([dict get $values ugf_${load}p_mhz] / $ugf - 1) < 2e-3
                && abs([dict get $values pm_${load}p_deg] - $margin) < 0.05}]
        }
        lappend result $good
    }
    set result
} -cleanup {
    removeDirectory load_first
    removeDirectory load_second
} -result {1 1}

test post-load-missing {a missing loop table fails} -setup {
    set folder [load_folder load_missing {1e7 1e7 1e7} {1 1 1} loop_2.4_20p.dat]
} -body {
    post_in load $folder
} -cleanup {
    removeDirectory load_missing
} -match glob -result {1 {*loop_2.4_20p.dat: missing}}

test post-load-dead {a follower latched at one input prints no figure} -setup {
    set folder [load_folder load_dead {1e7 1e7 1e7} {1 1 1}]
    write_table [file join $folder op_2.4.dat] " vdd v(in) v(out)" {{3.3 2.4 0.1}}
} -body {
    post_in load $folder
} -cleanup {
    removeDirectory load_dead
} -match glob -result {0 {load: no figure*}}

# Follower at level with its own offset, kicked by dip at landing (5 ns after the connect at
# 0.5 us) and recovering with tau, on a 1 ns grid
proc kick_rows {level offset dip tau end} {
    set landing 505e-9
    set rows {}
    for {set step 0} {$step <= round($end / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        set vout [expr {$level + $offset}]
        if {$time >= $landing - 1e-15} {
            set vout [expr {$vout - $dip * exp(-($time - $landing) / $tau)}]
        }
        lappend rows [list $time $level $vout]
    }
    return $rows
}

test kick-exponential {a 0.5 V dip with tau 20 ns is back within 0.1 and 1 mV at 5 ns + tau ln(5000) and ln(500), whatever the offset} -body {
    lassign [measure::kick_figures [kick_rows 1.9 0.4e-3 0.5 20e-9 3e-6] 0.5e-6 {1e-4 1e-3}] dip fine coarse
    list [format %.1f [expr {$dip * 1e3}]] [format %.1f [expr {$fine * 1e9}]] [format %.1f [expr {$coarse * 1e9}]]
} -result {500.0 175.3 129.3}

test kick-short-run {a run that ends before the connect gives no figure} -body {
    measure::kick_figures [kick_rows 1.9 0 0.5 20e-9 0.4e-6] 0.5e-6 {1e-4 1e-3}
} -returnCodes error -match glob -result {*does not hold the connect*}

test kick-no-dip {a capacitor that takes no charge gives no figure} -body {
    measure::kick_figures [kick_rows 1.9 0 0 20e-9 3e-6] 0.5e-6 {1e-4 1e-3}
} -returnCodes error -match glob -result {*took no charge}

test kick-late {out that enters the 0.1 mV band only in the run's last fifth gives no figure} -body {
    # tau 250 ns: within 1 mV at 2.06 us, within 0.1 mV at 2.63 us, after 2.4 us
    measure::kick_figures [kick_rows 1.9 0 0.5 250e-9 3e-6] 0.5e-6 {1e-4 1e-3}
} -returnCodes error -match glob -result {*outside 0.1 mV at 2.63* us, too close to the run's end at 3 us}

test kick-moves-before {out that moves by 50 uV before the connect gives no figure} -body {
    set rows {}
    foreach row [kick_rows 1.9 0 0.5 20e-9 3e-6] {
        lassign $row time vin vout
        if {$time > 0.3e-6 && $time < 0.32e-6} {
            set vout [expr {$vout + 50e-6}]
        }
        lappend rows [list $time $vin $vout]
    }
    measure::kick_figures $rows 0.5e-6 {1e-4 1e-3}
} -returnCodes error -match glob -result {*moves by 0.0500 mV at 0.3 us, before the connect}

test post-kick {each input's figures under its own name, then the worst of the three} -setup {
    set folder [makeDirectory kick_known]
    foreach level {1.4 1.9 2.4} dip {0.3 0.5 0.4} tau {20e-9 10e-9 30e-9} {
        write_table [file join $folder kick_$level.dat] " time v(in) v(out)" [kick_rows $level -0.2e-3 $dip $tau 3e-6]
    }
} -body {
    set values [post_figures [lindex [post_in kick $folder] 1]]
    lmap name {dip_1v4_mv settle_100uv_1v9_ns settle_1mv_2v4_ns dip_mv settle_100uv_ns settle_1mv_ns} {
        format %.1f [dict get $values $name]
    }
} -cleanup {
    removeDirectory kick_known
} -result {300.0 90.2 184.7 500.0 253.8 184.7}

# Follower at level with its own offset, knocked down by dip at landing (5 ns after the connect
# at 0.5 us), climbing back at rate in V/s to 0.1 V below its value, then settling with tau
proc slew_rows {level offset dip rate tau end} {
    set landing 505e-9
    set ramp [expr {($dip - 0.1) / $rate}]
    set rows {}
    for {set step 0} {$step <= round($end / 1e-9)} {incr step} {
        set time [expr {$step * 1e-9}]
        set vout [expr {$level + $offset}]
        if {$time >= $landing - 1e-15} {
            set since [expr {$time - $landing}]
            if {$since < $ramp - 1e-15} {
                set vout [expr {$vout - $dip + $rate * $since}]
            } else {
                set vout [expr {$vout - 0.1 * exp(-($since - $ramp) / $tau)}]
            }
        }
        lappend rows [list $time $level $vout]
    }
    return $rows
}

proc phases_ns {phases} {
    lmap time $phases {format %.1f [expr {$time * 1e9}]}
}

test kick-phases-exponential {a 0.5 V dip with tau 20 ns: 5 ns + tau ln(5), then tau ln(100) and tau ln(10), adding up to the 0.1 mV time} -body {
    set rows [kick_rows 1.9 0.4e-3 0.5 20e-9 3e-6]
    set phases [measure::kick_phases $rows 0.5e-6 0.1 {1e-4 1e-3}]
    set total [expr {[tcl::mathop::+ {*}$phases] - [lindex [measure::kick_figures $rows 0.5e-6 {1e-4}] 1]}]
    list {*}[phases_ns $phases] [format %.3f [expr {$total * 1e9}]]
} -result {37.2 92.1 46.1 0.000}

test kick-phases-ramp {a 0.5 V dip climbing at 20 V/us to the linear range, then tau 15 ns: 25 ns of slew, tau ln(100) and tau ln(10)} -body {
    phases_ns [measure::kick_phases [slew_rows 1.4 -0.3e-3 0.5 20e6 15e-9 3e-6] 0.5e-6 0.1 {1e-4 1e-3}]
} -result {25.0 69.1 34.5}

test kick-phases-bands-either-order {the bands give the same phases in either order} -body {
    set rows [slew_rows 1.4 0 0.4 10e6 25e-9 3e-6]
    list [phases_ns [measure::kick_phases $rows 0.5e-6 0.1 {1e-4 1e-3}]] \
        [phases_ns [measure::kick_phases $rows 0.5e-6 0.1 {1e-3 1e-4}]]
} -result {{35.0 115.1 57.6} {35.0 115.1 57.6}}

test kick-phases-first-return {a second excursion past the linear range counts in the linear phase, not the slew} -body {
    set rows {}
    foreach row [kick_rows 1.9 0 0.5 20e-9 3e-6] {
        lassign $row time vin vout
        if {$time >= 0.55e-6 && $time <= 0.56e-6} {
            set vout [expr {$vin - 0.2}]
        }
        lappend rows [list $time $vin $vout]
    }
    phases_ns [measure::kick_phases $rows 0.5e-6 0.1 {1e-4 1e-3}]
} -result {37.2 92.1 46.1}

test kick-phases-no-slew {a dip inside the linear range gives no phases} -body {
    measure::kick_phases [kick_rows 1.9 0 0.08 20e-9 3e-6] 0.5e-6 0.1 {1e-4 1e-3}
} -returnCodes error -match glob -result {*never leaves the linear range of 100 mV*}

test kick-phases-linear-below-band {a linear range inside the coarse band gives no phases} -body {
    measure::kick_phases [kick_rows 1.9 0 0.5 20e-9 3e-6] 0.5e-6 0.5e-3 {1e-4 1e-3}
} -returnCodes error -match glob -result {*linear range of 0.5 mV must lie above both bands}

test kick-phases-one-band {one band gives no phases} -body {
    measure::kick_phases [kick_rows 1.9 0 0.5 20e-9 3e-6] 0.5e-6 0.1 {1e-4}
} -returnCodes error -match glob -result {*expected a fine and a coarse band*}

test kick-phases-late {a tail that the run cuts off gives no phases} -body {
    measure::kick_phases [kick_rows 1.9 0 0.5 250e-9 3e-6] 0.5e-6 0.1 {1e-4 1e-3}
} -returnCodes error -match glob -result {*too close to the run's end*}

# Kick tables whose slew, linear and tail phases are each worst at a different input
proc phases_folder {name parameters} {
    set folder [makeDirectory $name]
    foreach level {1.4 1.9 2.4} {dip rate tau} $parameters {
        write_table [file join $folder kick_$level.dat] " time v(in) v(out)" [slew_rows $level 0.1e-3 $dip $rate $tau 3e-6]
    }
    return $folder
}

test post-kick-phases-both-orders {each input's phases under its own name, and the worst of each phase from whichever input holds it} -setup {
    set first [phases_folder phases_first {0.5 10e6 10e-9 0.3 20e6 25e-9 0.4 20e6 15e-9}]
    set second [phases_folder phases_second {0.4 20e6 15e-9 0.3 20e6 25e-9 0.5 10e6 10e-9}]
} -body {
    set result {}
    foreach folder [list $first $second] {
        lassign [post_in kick $folder] code output
        set values [post_figures $output]
        lappend result $code [lmap name {slew_1v4_ns linear_1v9_ns tail_2v4_ns slew_ns linear_ns tail_ns settle_100uv_ns} {
            format %.1f [dict get $values $name]
        }]
    }
    set result
} -cleanup {
    removeDirectory phases_first
    removeDirectory phases_second
} -result {0 {45.0 115.1 34.5 45.0 115.1 57.6 187.7} 0 {20.0 115.1 23.0 45.0 115.1 57.6 187.7}}

test post-kick-missing-table {a missing table stops the kick bench} -setup {
    set folder [phases_folder phases_missing {0.5 10e6 10e-9 0.3 20e6 25e-9 0.4 20e6 15e-9}]
    file delete [file join $folder kick_2.4.dat]
} -body {
    post_in kick $folder
} -cleanup {
    removeDirectory phases_missing
} -match glob -result {1 {*kick_2.4.dat: missing}}

test post-kick-garbled-table {a garbled row stops the kick bench} -setup {
    set folder [phases_folder phases_garbled {0.5 10e6 10e-9 0.3 20e6 25e-9 0.4 20e6 15e-9}]
    set handle [open [file join $folder kick_1.9.dat] a]
    puts $handle "3.001e-06 1.9 1.9x"
    close $handle
} -body {
    post_in kick $folder
} -cleanup {
    removeDirectory phases_garbled
} -match glob -result {1 {*kick_1.9.dat: not a number in '3.001e-06 1.9 1.9x'}}

# Powered-down follower: in and out at level until en falls at 1 us, then a supply current that
# falls from 1 mA to off with tau 100 ns and steps to step_to at step_at, on a 100 ns grid
proc off_rows {level off {step_at Inf} {step_to 0} {end 40e-6} {vout ""}} {
    if {$vout eq ""} {
        set vout $level
    }
    set rows {}
    for {set step 0} {$step <= round($end / 100e-9)} {incr step} {
        set time [expr {$step * 100e-9}]
        set current 1e-3
        if {$time > 1e-6} {
            set current [expr {($time >= $step_at ? $step_to : $off) + 1e-3 * exp(-($time - 1e-6) / 100e-9)}]
        }
        lappend rows [list $time [expr {-$current}] $level $vout]
    }
    return $rows
}

test mean-from-ramp {a ramp from 0 to 1 over 10 s averages 0.75 from 5 s and 0.9 from 8 s, between samples too} -body {
    set times {0 2 4 6 8 10}
    set values {0 0.2 0.4 0.6 0.8 1.0}
    list [measure::mean_from $times $values 5] [measure::mean_from $times $values 8]
} -result {0.75 0.9}

test mean-from-late {nothing to average after the last sample fails} -body {
    measure::mean_from {0 1 2} {1 1 1} 2
} -returnCodes error -match glob -result {nothing to average*}

test off-known {2 nA once off, after a 1 mA supply current that falls with tau 100 ns} -body {
    format %.4f [expr {[measure::off_figure [off_rows 1.9 2e-9] 1e-6 10e-6] * 1e9}]
} -result 2.0000

test off-step {1 nA that steps to 3 nA at 35 us averages 2.01 nA over the last 10 us, the 100 ns before the step read as a ramp} -body {
    format %.4f [expr {[measure::off_figure [off_rows 1.9 1e-9 35e-6 3e-9] 1e-6 10e-6] * 1e9}]
} -result 2.0100

test off-short-run {a run that ends before en falls gives no figure} -body {
    measure::off_figure [off_rows 1.9 2e-9 Inf 0 0.9e-6] 1e-6 10e-6
} -returnCodes error -match glob -result {*does not hold en falling at 1 us}

test off-span-before-edge {a run whose last stretch starts before en falls gives no figure} -body {
    measure::off_figure [off_rows 1.9 2e-9 Inf 0 8e-6] 1e-6 10e-6
} -returnCodes error -match glob -result {*its last 10 us start before en falls at 1 us}

test off-dead {a follower that never started gives no figure, however small its current} -body {
    measure::off_figure [off_rows 1.9 2e-9 Inf 0 40e-6 0.0] 1e-6 10e-6
} -returnCodes error -match glob -result {off: no figure*}

test port-known {0.61 nA out of the source and 0.17 pF at 1 MHz} -body {
    lassign [measure::port_figures {{3.6 -0.61e-9}} [list [list 1e6 -1e-9 [expr {-2 * acos(-1) * 1e6 * 0.17e-12}]]]] current capacitance
    list [format %.3f [expr {$current * 1e9}]] [format %.3f [expr {$capacitance * 1e12}]]
} -result {0.610 0.170}

test port-not-capacitive {a current that leads the wrong way is not a capacitance} -body {
    measure::port_figures {{3.6 0}} {{1e6 0 1e-6}}
} -returnCodes error -match glob -result {*which is not a capacitance}

test port-two-points {a sweep of two frequencies is refused} -body {
    measure::port_figures {{3.6 0}} {{1e6 0 -1e-6} {2e6 0 -2e-6}}
} -returnCodes error -match glob -result {*one operating point and one frequency, not 1 and 2}

# Out from start before en rises at edge, then after delay settling to in with tau, on a 5 ns grid
proc wake_rows {level start edge delay tau end} {
    set rows {}
    for {set step 0} {$step <= round($end / 5e-9)} {incr step} {
        set time [expr {$step * 5e-9}]
        set vout $start
        if {$time >= $edge + $delay} {
            set vout [expr {$level + ($start - $level) * exp(-($time - $edge - $delay) / $tau)}]
        }
        lappend rows [list $time $level $vout]
    }
    return $rows
}

test wake-exponential {out from 0 V to 1.4 V with tau 100 ns after 0.5 us is within 1 mV at 0.5 us + tau ln(1400)} -body {
    format %.3f [expr {[measure::wake_figure [wake_rows 1.4 0 2e-6 0.5e-6 100e-9 12e-6] 2e-6 1e-3] * 1e6}]
} -result 1.224

test wake-from-above {out falling from 3.3 V to 2.4 V with tau 200 ns after 1 us: 1 us + tau ln(900)} -body {
    format %.3f [expr {[measure::wake_figure [wake_rows 2.4 3.3 2e-6 1e-6 200e-9 12e-6] 2e-6 1e-3] * 1e6}]
} -result 2.360

test wake-window {a window that ends before the run's end bounds the search} -body {
    set rows [wake_rows 1.4 0 2e-6 0.5e-6 100e-9 12e-6]
    lappend rows {12.1e-6 1.4 0.0}
    format %.3f [expr {[measure::wake_figure $rows 2e-6 1e-3 12e-6] * 1e6}]
} -result 1.224

test wake-short-run {a run that ends before en rises gives no figure} -body {
    measure::wake_figure [wake_rows 1.4 0 2e-6 0.5e-6 100e-9 1.5e-6] 2e-6 1e-3
} -returnCodes error -match glob -result {*does not hold en rising at 2 us}

test wake-short-window {a run that ends before its window does gives no figure} -body {
    measure::wake_figure [wake_rows 1.4 0 2e-6 0.5e-6 100e-9 10e-6] 2e-6 1e-3 12e-6
} -returnCodes error -match glob -result {*ends at 10 us, before the window's end at 12 us}

test wake-never {out that never reaches in gives no figure} -body {
    measure::wake_figure [wake_rows 1.4 0 2e-6 20e-6 100e-9 12e-6] 2e-6 1e-3
} -returnCodes error -match glob -result {*never settles within 1 mV of in, it misses by -1400 mV at 12 us}

test wake-late {out that settles only in the window's last fifth gives no figure} -body {
    # within 1 mV at 7.5 us + 0.1 us ln(1400), after 10 us
    measure::wake_figure [wake_rows 1.4 0 2e-6 7.5e-6 100e-9 12e-6] 2e-6 1e-3
} -returnCodes error -match glob -result {*outside 1 mV at 10.2* us, too close to the window's end at 12 us}

test wake-never-off {out already at in when en rises means the buffer was never powered down} -body {
    measure::wake_figure [wake_rows 1.4 1.4 2e-6 0.5e-6 100e-9 12e-6] 2e-6 1e-3
} -returnCodes error -match glob -result {*already within 1 mV of in when en rises at 2 us*}

test post-off {each input's current under its own name, then the largest} -setup {
    set folder [makeDirectory off_known]
    foreach level {1.4 1.9 2.4} off {2e-9 3e-9 1e-9} {
        write_table [file join $folder off_$level.dat] " time i(vdd) v(in) v(out)" [off_rows $level $off]
    }
} -body {
    set values [post_figures [lindex [post_in off $folder] 1]]
    lmap name {idd_off_1v4_ua idd_off_1v9_ua idd_off_2v4_ua idd_off_ua} {
        format %.4f [expr {[dict get $values $name] * 1e3}]
    }
} -cleanup {
    removeDirectory off_known
} -result {2.0000 3.0000 1.0000 3.0000}

test post-off-missing {a missing table stops the off bench} -setup {
    set folder [makeDirectory off_missing]
    foreach level {1.4 2.4} {
        write_table [file join $folder off_$level.dat] " time i(vdd) v(in) v(out)" [off_rows $level 2e-9]
    }
} -body {
    post_in off $folder
} -cleanup {
    removeDirectory off_missing
} -match glob -result {1 {*off_1.9.dat: missing}}

test post-off-garbled {a garbled row stops the off bench} -setup {
    set folder [makeDirectory off_garbled]
    foreach level {1.4 1.9 2.4} {
        write_table [file join $folder off_$level.dat] " time i(vdd) v(in) v(out)" [off_rows $level 2e-9]
    }
    set handle [open [file join $folder off_2.4.dat] a]
    puts $handle "4.01e-05 -2e-09 2.4"
    close $handle
} -body {
    post_in off $folder
} -cleanup {
    removeDirectory off_garbled
} -match glob -result {1 {*off_2.4.dat: expected 4 columns in '4.01e-05 -2e-09 2.4'}}

# Tables of off_out.sp with the source's current at the operating point and at 1 MHz
proc off_out_folder {name points} {
    set folder [makeDirectory $name]
    foreach level {1.4 2.4} {current capacitance} $points {
        write_table [file join $folder leak_$level.dat] " vdd i(vout)" [list [list 3.6 $current]]
        write_table [file join $folder cap_$level.dat] " frequency i(vout) i(vout)" \
            [list [list 1e6 -1e-9 [expr {-2 * acos(-1) * 1e6 * $capacitance}]]]
    }
    return $folder
}

test post-off-out-both-orders {the larger leak by magnitude and the larger capacitance, whichever level holds them} -setup {
    set first [off_out_folder off_out_first {0.61e-9 0.17e-12 -0.34e-9 0.18e-12}]
    set second [off_out_folder off_out_second {0.34e-9 0.18e-12 -0.72e-9 0.17e-12}]
} -body {
    set result {}
    foreach folder [list $first $second] {
        lassign [post_in off_out $folder] code output
        set values [post_figures $output]
        lappend result $code [lmap name {out_leak_1v4_na out_leak_2v4_na out_leak_na out_cap_off_pf} {
            format %.3f [dict get $values $name]
        }]
    }
    set result
} -cleanup {
    removeDirectory off_out_first
    removeDirectory off_out_second
} -result {0 {-0.610 0.340 0.610 0.180} 0 {-0.340 0.720 0.720 0.180}}

test post-off-out-missing {a missing AC table stops the bench} -setup {
    set folder [off_out_folder off_out_missing {0.61e-9 0.17e-12 -0.34e-9 0.18e-12}]
    file delete [file join $folder cap_2.4.dat]
} -body {
    post_in off_out $folder
} -cleanup {
    removeDirectory off_out_missing
} -match glob -result {1 {*cap_2.4.dat: missing}}

test post-off-out-garbled {a garbled operating point stops the bench} -setup {
    set folder [off_out_folder off_out_garbled {0.61e-9 0.17e-12 -0.34e-9 0.18e-12}]
    write_table [file join $folder leak_1.4.dat] " vdd i(vout)" {{3.6 nan}}
} -body {
    post_in off_out $folder
} -cleanup {
    removeDirectory off_out_garbled
} -match glob -result {1 {*leak_1.4.dat: not a number in '3.6 nan'}}

# Wake tables with a supply current column in front of in and out
proc wake_folder {name parameters} {
    set folder [makeDirectory $name]
    foreach level {1.4 2.4} {delay tau} $parameters {
        set rows [lmap row [wake_rows $level 0 2e-6 $delay $tau 12e-6] {linsert $row 1 -1e-4}]
        write_table [file join $folder wake_$level.dat] " time i(vdd) v(in) v(out)" $rows
    }
    return $folder
}

test post-wake-both-orders {each input's wake, and the slower from whichever input holds it} -setup {
    set first [wake_folder wake_first {0.5e-6 100e-9 0.3e-6 100e-9}]
    set second [wake_folder wake_second {0.3e-6 100e-9 0.5e-6 100e-9}]
} -body {
    set result {}
    foreach folder [list $first $second] {
        lassign [post_in wake $folder] code output
        set values [post_figures $output]
        lappend result $code [lmap name {wake_1v4_us wake_2v4_us wake_us} {format %.3f [dict get $values $name]}]
    }
    set result
} -cleanup {
    removeDirectory wake_first
    removeDirectory wake_second
} -result {0 {1.224 1.078 1.224} 0 {1.024 1.278 1.278}}

test post-wake-never {out that never settles at one input stops the bench} -setup {
    set folder [wake_folder wake_never {0.5e-6 100e-9 20e-6 100e-9}]
} -body {
    post_in wake $folder
} -cleanup {
    removeDirectory wake_never
} -match glob -result {1 {wake_1v4_us = 1.22444
wake: out never settles within 1 mV of in, it misses by -2400 mV at 12 us}}

test post-wake-unfinished {a run that stops before en rises fails} -setup {
    set folder [makeDirectory wake_unfinished]
    foreach level {1.4 2.4} {
        set rows [lmap row [wake_rows $level 0 2e-6 0.5e-6 100e-9 1.5e-6] {linsert $row 1 -1e-4}]
        write_table [file join $folder wake_$level.dat] " time i(vdd) v(in) v(out)" $rows
    }
} -body {
    post_in wake $folder
} -cleanup {
    removeDirectory wake_unfinished
} -match glob -result {1 {*does not hold en rising at 2 us}}

# The run of enable.sp: in at 1.4 V, then ramping to 2.4 V from 40 to 130 us. Out starts at 0,
# and 40 mV below in at each of the three rises, and once each wake's delay has passed it
# settles with its tau, on a 10 ns grid. The first pair is the wake after the supply ramp.
proc enable_rows {wakes} {
    set rises {20e-6 43e-6 73e-6 103e-6}
    set rows {}
    for {set step 0} {$step <= 13000} {incr step} {
        set time [expr {$step * 10e-9}]
        set vin [expr {$time <= 40e-6 ? 1.4 : 1.4 + ($time - 40e-6) / 90e-6}]
        set error [expr {-$vin}]
        foreach rise $rises {delay tau} $wakes start [list [expr {-$vin}] -0.04 -0.04 -0.04] {
            if {$time >= $rise} {
                set error $start
                if {$time >= $rise + $delay} {
                    set error [expr {$start * exp(-($time - $rise - $delay) / $tau)}]
                }
            }
        }
        lappend rows [list $time -1e-4 $vin [expr {$vin + $error}]]
    }
    return $rows
}

test post-enable {the wake after the supply, then each toggle's wake and their spread} -setup {
    set folder [makeDirectory enable_known]
    write_table [file join $folder enable.dat] " time i(vdd) v(in) v(out)" \
        [enable_rows {1e-6 200e-9 0.5e-6 100e-9 0.5e-6 150e-9 0.5e-6 200e-9}]
} -body {
    lassign [post_in enable $folder] code output
    set values [post_figures $output]
    list $code [lmap name {wake_after_supply_us wake_1_us wake_2_us wake_3_us wake_spread_us} {
        format %.3f [dict get $values $name]
    }]
} -cleanup {
    removeDirectory enable_known
} -result {0 {2.449 0.869 1.053 1.238 0.369}}

test post-enable-never {a toggle after which out never settles stops the bench} -setup {
    set folder [makeDirectory enable_never]
    write_table [file join $folder enable.dat] " time i(vdd) v(in) v(out)" \
        [enable_rows {1e-6 200e-9 0.5e-6 100e-9 40e-6 150e-9 0.5e-6 200e-9}]
} -body {
    post_in enable $folder
} -cleanup {
    removeDirectory enable_never
} -match glob -result {1 {*wake_1_us = 0.86*
wake: out never settles within 1 mV of in, it misses by -40 mV at 100 us}}

test post-enable-short {a run cut off before its last window ends fails} -setup {
    set folder [makeDirectory enable_short]
    write_table [file join $folder enable.dat] " time i(vdd) v(in) v(out)" \
        [lrange [enable_rows {1e-6 200e-9 0.5e-6 100e-9 0.5e-6 150e-9 0.5e-6 200e-9}] 0 12000]
} -body {
    post_in enable $folder
} -cleanup {
    removeDirectory enable_short
} -match glob -result {1 {*ends at 120 us, before the window's end at 130 us}}

cleanupTests
file delete -force $scratch
