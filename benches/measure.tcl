# Figures of the pbuf benches, from the tables that the decks write with wrdata

namespace eval measure {
    # a follower that misses its input by this much is dead or latched
    variable dead_limit 10e-3
}

# The whole text of a file that a run must have written
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Columns of a wrdata table, checked for shape and numbers
proc measure::read_table {path columns} {
    set lines [split [string trim [read_text $path]] \n]

    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$path: expected $columns columns in '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path: not a number in '$line'"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# Worst of a list of figures
proc measure::lowest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc measure::highest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Refuse a follower whose output has left its input
proc measure::check_alive {what vin vout} {
    variable dead_limit
    if {abs($vout - $vin) >= $dead_limit} {
        error "$what: no figure, the follower is dead or latched (out misses in by [format %.1f [expr {($vout - $vin) * 1e3}]] mV at [format %.2f $vin] V)"
    }
}

# Loop gain T(f) as frequency, real and imaginary parts, to frequency, gain in dB and phase in
# degrees, the phase unwrapped so that a lag past -180 deg reads as such
proc measure::loop_points {rows} {
    set previous_phase ""
    set turns 0
    set points {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous_phase ne ""} {
            set phase [expr {$phase + 360 * $turns}]
            while {$phase - $previous_phase > 180} {
                set phase [expr {$phase - 360}]
                incr turns -1
            }
            while {$phase - $previous_phase < -180} {
                set phase [expr {$phase + 360}]
                incr turns
            }
        }
        set previous_phase $phase
        lappend points [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    return $points
}

# First fall of the gain through 0 dB, interpolated on log frequency, as the frequency and the
# phase there, or nothing when the gain never falls through
proc measure::unity_crossing {points} {
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 g0 p0
        lassign [lindex $points $index] f1 g1 p1
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            return [list [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}] [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    return {}
}

# Loop gain T(f) as frequency, real and imaginary parts: DC gain, unity crossing and phase margin
proc measure::loop_figures {rows} {
    set points [loop_points $rows]

    lassign [lindex $points 0] first_frequency gain_db first_phase
    if {abs($first_phase) > 90} {
        error "loop gain is not positive at $first_frequency Hz (phase $first_phase deg), so the loop is not negative feedback"
    }

    set crossing [unity_crossing $points]
    if {$crossing eq ""} {
        error "loop gain never falls through 0 dB"
    }
    lassign $crossing ugf phase_at_ugf

    # gain margin where the phase first passes -180 deg, if it does in the sweep
    set gain_margin ""
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 g0 p0
        lassign [lindex $points $index] f1 g1 p1
        if {$p0 > -180 && $p1 <= -180} {
            set gain_margin [expr {-($g0 + ($g1 - $g0) * (-180 - $p0) / ($p1 - $p0))}]
            break
        }
    }
    return [list $gain_db $ugf [expr {180 + $phase_at_ugf}] $gain_margin]
}

# Last time that |value - final| exceeded the band, interpolated, for samples from start to stop
proc measure::last_outside {times values final band start {stop Inf}} {
    set last $start
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time < $start || $time > $stop} {
            continue
        }
        set error [expr {abs([lindex $values $index] - $final)}]
        if {$error > $band} {
            set last $time
            if {$index + 1 < $count && [lindex $times [expr {$index + 1}]] <= $stop} {
                set next_time [lindex $times [expr {$index + 1}]]
                set next_error [expr {abs([lindex $values [expr {$index + 1}]] - $final)}]
                if {$next_error <= $band} {
                    set last [expr {$time + ($error - $band) / ($error - $next_error) * ($next_time - $time)}]
                }
            }
        }
    }
    return $last
}

# Settling of out after each input edge, to the band about its own value at the window's end
proc measure::settle_figures {rows edges window_end band} {
    set times {}
    set inputs {}
    set outputs {}
    foreach row $rows {
        lassign $row time vin vout
        lappend times $time
        lappend inputs $vin
        lappend outputs $vout
    }
    if {[lindex $times end] < $window_end} {
        error "the run ends at [lindex $times end] s, before the window's end at $window_end s"
    }

    set results {}
    set ends [concat [lrange $edges 1 end] $window_end]
    foreach edge $edges end $ends {
        set last_index -1
        for {set index 0} {$index < [llength $times]} {incr index} {
            if {[lindex $times $index] <= $end} {
                set last_index $index
            }
        }
        set final_out [lindex $outputs $last_index]
        check_alive "settling" [lindex $inputs $last_index] $final_out

        set settled [last_outside $times $outputs $final_out $band $edge [lindex $times $last_index]]
        lappend results [expr {$settled - $edge}]
    }
    return $results
}

# Slew rate from 20% to 80% of the step on out, and overshoot past the final value, for one edge
proc measure::edge_figures {rows edge window_end} {
    set start ""
    foreach row $rows {
        lassign $row time vin vout
        if {$time <= $edge} {
            set start $vout
        }
        if {$time <= $window_end} {
            set final $vout
        }
    }
    if {$start eq ""} {
        error "no sample before the edge at $edge s"
    }
    set step [expr {$final - $start}]
    if {abs($step) < 1e-3} {
        error "out does not step at $edge s"
    }
    set direction [expr {$step > 0 ? 1 : -1}]

    set low [expr {$start + 0.2 * $step}]
    set high [expr {$start + 0.8 * $step}]
    set t_low ""
    set t_high ""
    set peak 0.0
    set previous ""
    foreach row $rows {
        lassign $row time vin vout
        if {$time < $edge || $time > $window_end} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            foreach name {t_low t_high} level [list $low $high] {
                set crossed [expr {$direction * ($vout - $level) >= 0 && $direction * ($v0 - $level) < 0}]
                if {[set $name] eq "" && $crossed} {
                    set $name [expr {$t0 + ($level - $v0) / ($vout - $v0) * ($time - $t0)}]
                }
            }
        }
        set peak [expr {max($peak, $direction * ($vout - $final))}]
        set previous [list $time $vout]
    }
    if {$t_low eq "" || $t_high eq "" || $t_high <= $t_low} {
        error "out never crosses 20% and 80% of its step after $edge s"
    }
    return [list [expr {0.6 * abs($step) / ($t_high - $t_low)}] $peak]
}

# Supply ramp: settling after the ramp and power over the run's last stretch
proc measure::startup_figures {rows vdd ramp_end average_span} {
    set times {}
    set currents {}
    set errors {}
    foreach row $rows {
        lassign $row time current vin vout
        lappend times $time
        lappend currents [expr {abs($current)}]
        lappend errors [expr {$vout - $vin}]
    }
    set end [lindex $times end]
    if {$end < $ramp_end + $average_span} {
        error "the run ends at $end s, too early for the ramp and the average"
    }
    lassign [lindex $rows end] time current vin vout
    check_alive "start-up" $vin $vout

    # time-weighted mean current over the last stretch
    set mean_current [mean_from $times $currents [expr {$end - $average_span}]]

    set final_current [lindex $currents end]
    set current_settled [last_outside $times $currents $final_current [expr {0.01 * $final_current}] 0]
    set follow_settled [last_outside $times $errors 0 [expr {$measure::dead_limit - 1e-12}] 0]
    set settled [highest [list $current_settled $follow_settled]]
    return [list [highest [list 0 [expr {$settled - $ramp_end}]]] $settled [expr {$vdd * $mean_current}]]
}

# The row of a frequency table at target, which must be one of the sweep's points
proc measure::at_frequency {rows target} {
    foreach row $rows {
        if {abs([lindex $row 0] / $target - 1) < 1e-3} {
            return $row
        }
    }
    error "no point at $target Hz in the sweep"
}

# Supply rejection in dB at each target frequency, from out over vdd as frequency, real, imaginary
proc measure::psrr_figures {rows targets} {
    set figures {}
    foreach target $targets {
        lassign [at_frequency $rows $target] frequency re im
        set gain [expr {hypot($re, $im)}]
        if {$gain <= 0} {
            error "supply gain is exactly zero at $target Hz"
        }
        lappend figures [expr {-20 * log10($gain)}]
    }
    return $figures
}

# Lowest and highest input about center at which abs(out - in) stays within band, from a DC
# sweep as sweep, in, out. Each edge is interpolated, or is the sweep's end, marked as open.
proc measure::range_figures {rows center band} {
    set inputs {}
    set errors {}
    foreach row $rows {
        lassign $row sweep vin vout
        lappend inputs $vin
        lappend errors [expr {abs($vout - $vin)}]
    }
    set start ""
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        if {[lindex $inputs $index] >= $center} {
            set start $index
            break
        }
    }
    if {$start eq "" || [lindex $errors $start] > $band} {
        error "out misses in by more than [format %.1f [expr {$band * 1e3}]] mV at $center V"
    }

    set edges {}
    foreach direction {-1 1} {
        set index $start
        set open 0
        while {1} {
            set next [expr {$index + $direction}]
            if {$next < 0 || $next >= [llength $inputs]} {
                set open 1
                break
            }
            if {[lindex $errors $next] > $band} {
                break
            }
            set index $next
        }
        if {$open} {
            lappend edges [list [lindex $inputs $index] open]
            continue
        }
        set e0 [lindex $errors $index]
        set e1 [lindex $errors $next]
        set v0 [lindex $inputs $index]
        set v1 [lindex $inputs $next]
        lappend edges [list [expr {$v0 + ($band - $e0) / ($e1 - $e0) * ($v1 - $v0)}] closed]
    }
    return $edges
}

# Input-referred noise of each group from the current noise of one unit, as
# {name unit_noise} pairs, with units a side and gm1 of one side. Both sides count, so a
# group gives sqrt(2 units) unit_noise / gm1. Returns the groups' densities and what is left
# of the total once they are taken out. Groups that exceed the total by more than 1% mean
# that a copy or a count is wrong, so they fail.
proc measure::noise_shares {total groups units gm1} {
    if {$gm1 <= 0 || $total <= 0} {
        error "noise shares need a positive gm1 and total"
    }
    set shares {}
    set taken 0.0
    foreach {name unit_noise} $groups {
        set density [expr {sqrt(2.0 * $units) * $unit_noise / $gm1}]
        lappend shares $name $density
        set taken [expr {$taken + $density ** 2}]
    }
    if {$taken > 1.02 * $total ** 2} {
        error "noise shares: the groups give [format %.3g [expr {sqrt($taken)}]] against a total of [format %.3g $total]"
    }
    lappend shares rest [expr {sqrt(max(0.0, $total ** 2 - $taken))}]
    return $shares
}

# A copy of a unit must carry its twin's current to within tolerance
proc measure::check_copy {name current copy tolerance} {
    if {$current == 0 || abs($copy / $current - 1) > $tolerance} {
        error "$name: the copy carries $copy A against its twin's $current A, so its size or bias differs"
    }
}

# Rows of the loop that one level misses, from its DC gain in dB, crossing in Hz and margin in
# degrees against the lower limits of dc_gain, ugf and phase_margin in the same units
proc measure::loop_misses {figures limits} {
    if {[llength $figures] != 3 || [llength $limits] != 3} {
        error "expected three figures and three limits, not '$figures' and '$limits'"
    }
    set misses {}
    foreach value $figures limit $limits name {dc_gain ugf phase_margin} {
        if {$value < $limit} {
            lappend misses $name
        }
    }
    return $misses
}

# Lowest and highest level of the unbroken run about center of levels that miss nothing, from
# rising levels and what each misses. Each edge comes with what the next level out misses, or is
# the last level, marked as open.
proc measure::passing_run {levels misses center} {
    if {[llength $levels] != [llength $misses]} {
        error "[llength $levels] levels but [llength $misses] verdicts"
    }
    set start ""
    for {set index 0} {$index < [llength $levels]} {incr index} {
        if {$index > 0 && [lindex $levels $index] <= [lindex $levels [expr {$index - 1}]]} {
            error "the levels do not rise at [lindex $levels $index] V"
        }
        if {abs([lindex $levels $index] - $center) < 1e-9} {
            set start $index
        }
    }
    if {$start eq ""} {
        error "no level at $center V"
    }
    if {[llength [lindex $misses $start]] > 0} {
        error "the loop misses [join [lindex $misses $start] { and }] at $center V"
    }

    set edges {}
    foreach direction {-1 1} {
        set index $start
        while {1} {
            set next [expr {$index + $direction}]
            if {$next < 0 || $next >= [llength $levels]} {
                lappend edges [list [lindex $levels $index] open {}]
                break
            }
            if {[llength [lindex $misses $next]] > 0} {
                lappend edges [list [lindex $levels $index] closed [lindex $misses $next]]
                break
            }
            set index $next
        }
    }
    return $edges
}

# Largest of rising loads up to which every load keeps the margin, or nothing when the lightest
# misses it already
proc measure::largest_load {loads margins limit} {
    if {[llength $loads] != [llength $margins] || [llength $loads] == 0} {
        error "[llength $loads] loads but [llength $margins] margins"
    }
    for {set index 1} {$index < [llength $loads]} {incr index} {
        if {[lindex $loads $index] <= [lindex $loads [expr {$index - 1}]]} {
            error "the loads do not rise at [lindex $loads $index]"
        }
    }
    set largest ""
    foreach load $loads margin $margins {
        if {$margin < $limit} {
            break
        }
        set largest $load
    }
    return $largest
}

# Trim DAC from out - in at every level from -N to N (a dict of level to offset): the mean step,
# and each step as a share of it, the share farthest from 1 and the lowest and highest
proc measure::trim_figures {offsets} {
    set levels [lsort -integer [dict keys $offsets]]
    set low [lindex $levels 0]
    set high [lindex $levels end]
    if {[llength $levels] < 3 || $low != -$high} {
        error "expected levels from -N to N, not [llength $levels] from $low to $high"
    }
    if {[llength $levels] != $high - $low + 1} {
        error "[expr {$high - $low + 1 - [llength $levels]}] levels missing between $low and $high"
    }
    set mean [expr {([dict get $offsets $high] - [dict get $offsets $low]) / double($high - $low)}]
    if {$mean == 0} {
        error "the end codes give the same offset"
    }

    set shares {}
    set worst ""
    for {set level $low} {$level < $high} {incr level} {
        set share [expr {([dict get $offsets [expr {$level + 1}]] - [dict get $offsets $level]) / $mean}]
        lappend shares $share
        if {$worst eq "" || abs($share - 1) > abs($worst - 1)} {
            set worst $share
        }
    }
    return [list $mean $worst [lowest $shares] [highest $shares]]
}

# Time in us, for messages
proc measure::us {time} {
    return [format %.4g [expr {$time * 1e6}]]
}

# Recovery of the follower after a capacitor is switched onto out at connect, from rows of time,
# in and out: how far out dips below its value at the connect, and for each band the time from the
# connect until out - in stays within that band of its value before the connect. We compare with
# out - in before the connect rather than with zero, so that a sample's own offset is not counted.
# The kick's bands about out - in before the connect (0.1 mV and 1 mV), and the edge of the
# input pair's linear range beyond which the recovery counts as slewing
namespace eval measure {
    variable kick_bands {1e-4 1e-3}
    variable kick_linear 0.1
}

proc measure::kick_figures {rows connect bands} {
    set times {}
    set errors {}
    set outputs {}
    set before ""
    foreach row $rows {
        lassign $row time vin vout
        lappend times $time
        lappend errors [expr {$vout - $vin}]
        lappend outputs $vout
        if {$time <= $connect} {
            set before [list $vin $vout]
        }
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$before eq "" || $end <= $connect} {
        error "kick: the run from [us $start] to [us $end] us does not hold the connect at [us $connect] us"
    }
    lassign $before vin vout
    check_alive "kick" $vin $vout
    set reference [expr {$vout - $vin}]
    set start_out $vout

    # quiet before the connect
    set quiet [expr {0.1 * [lowest $bands]}]
    foreach time $times error $errors {
        if {$time > $connect} {
            break
        }
        if {abs($error - $reference) > $quiet} {
            error "kick: out - in moves by [format %.4f [expr {($error - $reference) * 1e3}]] mV at [us $time] us, before the connect"
        }
    }

    set dip 0.0
    foreach time $times vout $outputs {
        if {$time > $connect} {
            set dip [expr {max($dip, $start_out - $vout)}]
        }
    }
    if {$dip <= [highest $bands]} {
        error "kick: out dips by only [format %.4f [expr {$dip * 1e3}]] mV after the connect, so the capacitor took no charge"
    }
    lassign [lindex $rows end] time vin vout
    check_alive "kick" $vin $vout

    # Every band must hold over the last fifth of the run. A later crossing could be the start
    # of a slow tail that the run cuts off, so it gives no figure.
    set results [list $dip]
    set deltas [lmap error $errors {expr {$error - $reference}}]
    set latest [expr {$start + 0.8 * ($end - $start)}]
    foreach band $bands {
        set settled [last_outside $times $deltas 0 $band $connect]
        if {$settled > $latest} {
            error "kick: out - in is outside [format %g [expr {$band * 1e3}]] mV at [us $settled] us, too close to the run's end at [us $end] us"
        }
        lappend results [expr {$settled - $connect}]
    }
    return $results
}

# Phases of the recovery after the kick, from the same rows as kick_figures: the slew phase from
# the connect until abs(out - in - reference) first falls back below linear, the linear phase
# from there to the last exit from the coarse band, and the tail from there to the last exit
# from the fine band. The three add up to the fine band's settling time.
proc measure::kick_phases {rows connect linear bands} {
    if {[llength $bands] != 2} {
        error "kick: expected a fine and a coarse band, not '$bands'"
    }
    lassign [lsort -real $bands] fine coarse
    if {$fine <= 0 || $linear <= $coarse} {
        error "kick: the linear range of [format %g [expr {$linear * 1e3}]] mV must lie above both bands"
    }
    lassign [kick_figures $rows $connect [list $fine $coarse]] dip settle_fine settle_coarse

    foreach row $rows {
        lassign $row time vin vout
        if {$time <= $connect} {
            set reference [expr {$vout - $vin}]
        }
    }

    # First sample past the linear range, then the first one back inside it. kick_figures has
    # already seen out - in settle within the coarse band, so the return is always found.
    set outside ""
    set previous ""
    foreach row $rows {
        lassign $row time vin vout
        if {$time <= $connect} {
            continue
        }
        set error [expr {abs($vout - $vin - $reference)}]
        if {$outside eq ""} {
            if {$error > $linear} {
                set outside $time
            }
        } elseif {$error <= $linear} {
            lassign $previous t0 e0
            set inside [expr {$t0 + ($e0 - $linear) / ($e0 - $error) * ($time - $t0)}]
            break
        }
        set previous [list $time $error]
    }
    if {$outside eq ""} {
        error "kick: out - in never leaves the linear range of [format %g [expr {$linear * 1e3}]] mV, so there is no slew phase"
    }

    set slew [expr {$inside - $connect}]
    return [list $slew [expr {$settle_coarse - $slew}] [expr {$settle_fine - $settle_coarse}]]
}

# Time-weighted mean of values from the time from to the last sample
proc measure::mean_from {times values from} {
    set end [lindex $times end]
    if {$from >= $end} {
        error "nothing to average after [us $from] us, the run ends at [us $end] us"
    }
    set area 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $from} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$t0 < $from} {
            set v0 [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
            set t0 $from
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($end - $from)}]
}

# Supply current with en low, from rows of time, supply current, in and out with en falling at
# edge: the mean magnitude over the run's last span. The follower must run before the edge, so
# that a buffer that never started cannot pass as one powered down.
proc measure::off_figure {rows edge span} {
    set times {}
    set currents {}
    set before ""
    foreach row $rows {
        lassign $row time current vin vout
        lappend times $time
        lappend currents [expr {abs($current)}]
        if {$time <= $edge} {
            set before [list $vin $vout]
        }
    }
    set end [lindex $times end]
    if {$before eq "" || $end <= $edge} {
        error "off: the run from [us [lindex $times 0]] to [us $end] us does not hold en falling at [us $edge] us"
    }
    if {$end - $span < $edge} {
        error "off: the run ends at [us $end] us, so its last [us $span] us start before en falls at [us $edge] us"
    }
    check_alive "off" {*}$before
    return [mean_from $times $currents [expr {$end - $span}]]
}

# Current into a port held by a source, and the port's capacitance, from the source's current
# at the operating point and in an AC run of 1 V at one frequency, as scale and current, and
# frequency, real and imaginary parts. The source's current flows into its positive node, so
# the port takes the opposite.
proc measure::port_figures {op_rows ac_rows} {
    if {[llength $op_rows] != 1 || [llength $ac_rows] != 1} {
        error "port: expected one operating point and one frequency, not [llength $op_rows] and [llength $ac_rows]"
    }
    set current [expr {-[lindex $op_rows 0 1]}]
    lassign [lindex $ac_rows 0] frequency re im
    if {$frequency <= 0} {
        error "port: the AC point is at $frequency Hz"
    }
    set capacitance [expr {-$im / (2 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        error "port: the port reads [format %.4g $capacitance] F at $frequency Hz, which is not a capacitance"
    }
    return [list $current $capacitance]
}

# Wake after en rises at edge, from rows of time, in and out: the time from the edge until out
# stays within band of in, up to stop or the run's end. Out must miss in at the edge, or the
# buffer was never powered down. It must settle before the last fifth of the window, since a
# later crossing could be the start of a slow tail that the window cuts off.
proc measure::wake_figure {rows edge band {stop ""}} {
    set times {}
    set errors {}
    set at_edge ""
    foreach row $rows {
        lassign $row time vin vout
        lappend times $time
        lappend errors [expr {$vout - $vin}]
        if {$time <= $edge} {
            set at_edge [expr {$vout - $vin}]
        }
    }
    set end [lindex $times end]
    if {$at_edge eq "" || $end <= $edge} {
        error "wake: the run from [us [lindex $times 0]] to [us $end] us does not hold en rising at [us $edge] us"
    }
    if {$stop eq ""} {
        set stop $end
    } elseif {$end < $stop} {
        error "wake: the run ends at [us $end] us, before the window's end at [us $stop] us"
    }
    if {abs($at_edge) <= $band} {
        error "wake: out is already within [format %g [expr {$band * 1e3}]] mV of in when en rises at [us $edge] us, so the buffer was not powered down"
    }

    set last_error ""
    foreach time $times error $errors {
        if {$time <= $stop} {
            set last_error $error
        }
    }
    if {abs($last_error) > $band} {
        error "wake: out never settles within [format %g [expr {$band * 1e3}]] mV of in, it misses by [format %.4g [expr {$last_error * 1e3}]] mV at [us $stop] us"
    }
    set settled [last_outside $times $errors 0 $band $edge $stop]
    if {$settled > $edge + 0.8 * ($stop - $edge)} {
        error "wake: out - in is outside [format %g [expr {$band * 1e3}]] mV at [us $settled] us, too close to the window's end at [us $stop] us"
    }
    return [expr {$settled - $edge}]
}
