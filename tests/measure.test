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
    lindex [post offset offset_missing] 0
} -result 1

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

cleanupTests
file delete -force $scratch
