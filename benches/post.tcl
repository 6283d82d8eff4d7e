#!/usr/bin/env tclsh
# Prints the figures of one bench from the tables its deck left in SIGNOFF_DIR (or the folder given)

source [file join [file dirname [info script]] measure.tcl]

set levels {1.4 1.9 2.4}

# edges of the input steps in follow.sp, and the end of its run
set follow_edges {0.2e-6 1.7e-6}
set follow_end 3.2e-6

# connect edge of kick.sp and trimmed_kick.sp
set kick_connect 0.5e-6

# loads of load.sp in pF
set loads {1 2 5 10 20 30 50}

set limits_file [file join [file dirname [info script]] .. signoff pbuf.limits.toml]

lassign $argv bench folder
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "post.tcl: no folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    set folder $env(SIGNOFF_DIR)
}

proc table {name columns} {
    return [measure::read_table [file join $::folder $name] $columns]
}

# Operating point of the follower or amplifier at one input level: in and out
proc operating_point {level} {
    lassign [lindex [table op_$level.dat 3] 0] scale vin vout
    return [list $vin $vout]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc run_loop {} {
    set gains {}
    set crossings {}
    set margins {}
    set gain_margins {}
    foreach level $::levels {
        lassign [operating_point $level] vin vout
        measure::check_alive "loop" $vin $vout
        lassign [measure::loop_figures [table loop_$level.dat 3]] gain ugf margin gain_margin
        lappend gains $gain
        lappend crossings [expr {$ugf / 1e6}]
        lappend margins $margin
        if {$gain_margin ne ""} {
            lappend gain_margins $gain_margin
        }
    }
    figure gain_db [measure::lowest $gains]
    figure ugf_mhz [measure::lowest $crossings]
    figure pm_deg [measure::lowest $margins]
    figure ugf_high_mhz [measure::highest $crossings]
    if {[llength $gain_margins] > 0} {
        figure gain_margin_db [measure::lowest $gain_margins]
    } else {
        puts "loop: the phase stays above -180 deg up to the end of the sweep, so no gain margin is printed"
    }
}

proc run_cmrr {} {
    set ratios {}
    foreach level $::levels {
        lassign [operating_point $level] vin vout
        # out is held at 1.9 V here, not at in
        measure::check_alive "cmrr" 1.9 $vout
        lassign [lindex [table differential_$level.dat 3] 0] frequency dm_re dm_im
        lassign [lindex [table common_$level.dat 3] 0] frequency cm_re cm_im
        set common [expr {hypot($cm_re, $cm_im)}]
        if {$common <= 0} {
            error "cmrr: common-mode gain is exactly zero at $level V"
        }
        lappend ratios [expr {20 * log10(hypot($dm_re, $dm_im) / $common)}]
    }
    figure cmrr_db [measure::lowest $ratios]
}

# The offset decks sweep the input over the levels in one DC sweep
proc run_offset {} {
    set rows [table offset.dat 3]
    if {[llength $rows] != [llength $::levels]} {
        error "offset: [llength $rows] levels in offset.dat instead of [llength $::levels]"
    }
    set offsets {}
    foreach level $::levels row $rows {
        lassign $row swept vin vout
        if {abs($swept - $level) > 1e-6} {
            error "offset: offset.dat holds $swept V where $level V was due"
        }
        measure::check_alive "offset" $vin $vout
        set offset [expr {($vout - $vin) * 1e3}]
        lappend offsets [expr {abs($offset)}]
        if {$level == 1.9} {
            figure vos_mv $offset
        }
    }
    figure vos_max_mv [measure::highest $offsets]
}

proc run_noise {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "noise" $vin $vout
    set rows [table noise.dat 2]
    set target 10e3
    foreach row $rows {
        lassign $row frequency density
        if {$frequency >= $target} {
            break
        }
        set below $row
    }
    if {![info exists below] || $frequency < $target} {
        error "noise: the spectrum does not reach 10 kHz on both sides"
    }
    lassign $below f0 d0
    set share [expr {log($target / $f0) / log($frequency / $f0)}]
    figure en_nv [expr {exp(log($d0) + $share * (log($density) - log($d0))) * 1e9}]
}

proc run_startup {} {
    set vdd $::env(SIGNOFF_VDD)
    set rows [table startup.dat 4]
    lassign [measure::startup_figures $rows $vdd 10e-6 5e-6] settle settled power
    figure settle_us [expr {$settle * 1e6}]
    figure settled_from_ramp_us [expr {$settled * 1e6}]
    figure power_mw [expr {$power * 1e3}]
}

# MS1's residual current, from the operating point of a running follower
proc run_startup_device {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "startup_device" $vin $vout
    lassign [lindex [table startup_device.dat 2] 0] scale current
    figure startup_device_na [expr {abs($current) * 1e9}]
}

proc run_follow {} {
    set rows [table follow.dat 3]
    lassign $::follow_edges rise_edge fall_edge
    lassign [measure::settle_figures $rows $::follow_edges $::follow_end 1e-3] rise fall
    figure settle_us [expr {[measure::highest [list $rise $fall]] * 1e6}]
    figure settle_rise_us [expr {$rise * 1e6}]
    figure settle_fall_us [expr {$fall * 1e6}]
    lassign [measure::edge_figures $rows $rise_edge $fall_edge] rise_slew rise_overshoot
    lassign [measure::edge_figures $rows $fall_edge $::follow_end] fall_slew fall_overshoot
    figure slew_rise_v_us [expr {$rise_slew / 1e6}]
    figure slew_fall_v_us [expr {$fall_slew / 1e6}]
    figure overshoot_mv [expr {[measure::highest [list $rise_overshoot $fall_overshoot]] * 1e3}]
}

# Recovery after the kick at each input, named as 1v4 for 1.4 V, and the worst of the three
proc run_kick {} {
    set linear $measure::kick_linear
    set bands $measure::kick_bands

    set dips {}
    set fine {}
    set coarse {}
    set phases {slew {} linear {} tail {}}
    foreach level $::levels {
        set rows [table kick_$level.dat 3]
        lassign [measure::kick_figures $rows $::kick_connect $bands] dip settle_fine settle_coarse
        set name [string map {. v} $level]
        figure dip_${name}_mv [expr {$dip * 1e3}]
        figure settle_100uv_${name}_ns [expr {$settle_fine * 1e9}]
        figure settle_1mv_${name}_ns [expr {$settle_coarse * 1e9}]
        lappend dips $dip
        lappend fine $settle_fine
        lappend coarse $settle_coarse

        foreach phase {slew linear tail} time [measure::kick_phases $rows $::kick_connect $linear $bands] {
            figure ${phase}_${name}_ns [expr {$time * 1e9}]
            dict lappend phases $phase $time
        }
    }
    figure dip_mv [expr {[measure::highest $dips] * 1e3}]
    figure settle_100uv_ns [expr {[measure::highest $fine] * 1e9}]
    figure settle_1mv_ns [expr {[measure::highest $coarse] * 1e9}]
    dict for {phase times} $phases {
        figure ${phase}_ns [expr {[measure::highest $times] * 1e9}]
    }
}

proc run_psrr {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "psrr" $vin $vout
    set names {dc 10k 100k 1m}
    set figures [measure::psrr_figures [table psrr.dat 3] {1e-3 10e3 100e3 1e6}]
    foreach name $names value $figures {
        figure psrr_${name}_db $value
    }
}

proc run_range {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "range" $vin $vout
    foreach edge [measure::range_figures [table range.dat 3] 1.9 1e-3] name {in_low_v in_high_v} {
        lassign $edge value kind
        figure $name $value
        if {$kind eq "open"} {
            puts "range: out stays within 1 mV of in up to the sweep's end at [format %.3f $value] V"
        }
    }
}

proc run_cin {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "cin" $vin $vout
    set rows [table cin.dat 3]
    foreach target {100e3 1e6} name {100k 1m} {
        lassign [measure::at_frequency $rows $target] frequency re im
        figure cin_${name}_ff [expr {$im / (2 * acos(-1) * $frequency) * 1e15}]
    }
}

proc run_shares {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "shares" $vin $vout
    lassign [lindex [table units.dat 8] 0] scale gm_unit id_pair copy_pair id_fold copy_fold id_mirror copy_mirror
    measure::check_copy pair $id_pair $copy_pair 0.01
    measure::check_copy fold $id_fold $copy_fold 0.01
    measure::check_copy mirror $id_mirror $copy_mirror 0.01
    lassign [lindex [table shares.dat 5] 0] frequency total pair fold mirror

    # four units a side in every group
    set shares [measure::noise_shares $total [list pair $pair fold $fold mirror $mirror] 4 [expr {4 * $gm_unit}]]
    figure en_nv [expr {$total * 1e9}]
    dict for {name density} $shares {
        figure ${name}_nv [expr {$density * 1e9}]
        figure ${name}_pct [expr {100 * ($density / $total) ** 2}]
    }
}

# Out - in of the follower at a trim code (0 to 127, trim6 the sign) from a table row, and the
# code's level, which is positive where it raises out
proc trim_point {row} {
    lassign $row code vin vout
    measure::check_alive "trim" $vin $vout
    set code [expr {round($code)}]
    set magnitude [expr {$code % 64}]
    return [list [expr {$code >= 64 ? -$magnitude : $magnitude}] [expr {$vout - $vin}]]
}

# The offset moved by each end code
proc run_trim_range {} {
    foreach code {0 63 127} {
        set row [lindex [table code_$code.dat 3] 0]
        lassign [trim_point [lreplace $row 0 0 $code]] level offset($code)
    }
    set down [expr {$offset(0) - $offset(127)}]
    set up [expr {$offset(63) - $offset(0)}]
    figure range_mv [expr {[measure::lowest [list $down $up]] * 1e3}]
    figure range_down_mv [expr {$down * 1e3}]
    figure range_up_mv [expr {$up * 1e3}]
    figure step_uv [expr {($up + $down) / 126 * 1e6}]

    # the mean step from -40 to 85 C, and its change over that range against its value at 27 C
    foreach code {0 63 127} {
        set rows [table drift_$code.dat 3]
        if {[llength $rows] != 3} {
            error "trim_range: [llength $rows] temperatures for code $code instead of 3"
        }
        set drift($code) {}
        foreach row $rows {
            lassign $row temp vin vout
            measure::check_alive "trim_range" $vin $vout
            lappend drift($code) [expr {$vout - $vin}]
        }
    }
    foreach name {cold room hot} index {0 1 2} {
        set step($name) [expr {([lindex $drift(63) $index] - [lindex $drift(127) $index]) / 126}]
    }
    figure step_cold_uv [expr {$step(cold) * 1e6}]
    figure step_room_uv [expr {$step(room) * 1e6}]
    figure step_hot_uv [expr {$step(hot) * 1e6}]
    figure step_drift_pct [expr {($step(hot) - $step(cold)) / $step(room) * 100}]
}

# Every step over the 127 levels. Sign and magnitude hold zero twice, so the negative zero is
# only compared with the positive one.
proc run_trim_steps {} {
    set rows [table codes.dat 3]
    if {[llength $rows] != 128} {
        error "trim_steps: [llength $rows] codes instead of 128"
    }
    set offsets {}
    foreach row $rows {
        lassign [trim_point $row] level offset
        if {$level == 0 && [dict exists $offsets 0]} {
            set negative_zero $offset
        } else {
            dict set offsets $level $offset
        }
    }
    lassign [measure::trim_figures $offsets] mean worst lowest highest
    figure step_uv [expr {$mean * 1e6}]
    figure step_worst $worst
    figure step_lowest $lowest
    figure step_highest $highest
    figure zero_split_uv [expr {abs($negative_zero - [dict get $offsets 0]) * 1e6}]
}

# Lower limit of a row of the specification
proc spec_minimum {row} {
    set handle [open $::limits_file]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {[string match {spec]]*} $block] && [regexp -line {^name = "(\w+)"$} $block -> name] && $name eq $row} {
            if {![regexp -line {^min = (\S+)$} $block -> value] || ![string is double -strict $value]} {
                error "$::limits_file: row $row has no numeric min"
            }
            return $value
        }
    }
    error "$::limits_file: no row $row"
}

# The rows of the loop that each level misses, then the unbroken run about 1.9 V
proc run_levels {} {
    lassign [operating_point 1.9] vin vout
    measure::check_alive "levels" $vin $vout
    set limits [list [spec_minimum dc_gain] [expr {[spec_minimum ugf] * 1e6}] [spec_minimum phase_margin]]

    set levels {}
    set misses {}
    set figures {}
    foreach row [table levels.dat 2] {
        set level [format %g [lindex $row 0]]
        lappend levels $level
        # ac leaves no table at a level whose operating point failed
        if {![file exists [file join $::folder loop_$level.dat]]} {
            lappend misses [list "no operating point"]
            lappend figures ""
            continue
        }
        set rows [table loop_$level.dat 3]
        # a level without a crossing or with positive feedback misses, any other error stops the bench
        if {[catch {measure::loop_figures $rows} result]} {
            if {[string match "*never falls*" $result]} {
                lappend misses [list "no crossing"]
            } elseif {[string match "*not negative feedback*" $result]} {
                lappend misses [list "no negative feedback"]
            } else {
                error "levels: $result at $level V"
            }
            lappend figures ""
            continue
        }
        set level_figures [lrange $result 0 2]
        lappend misses [measure::loop_misses $level_figures $limits]
        lappend figures $level_figures
    }

    lassign [measure::passing_run $levels $misses 1.9] low high
    foreach edge [list $low $high] name {dyn_low_v dyn_high_v} {
        figure $name [lindex $edge 0]
    }
    foreach edge [list $low $high] side {low high} direction {-1 1} way {down up} {
        lassign $edge level kind missed
        if {$kind eq "open"} {
            puts "levels: the loop meets every dynamic row $way to the sweep's end at $level V"
            continue
        }
        set outside [lindex $levels [expr {[lsearch -exact $levels $level] + $direction}]]
        set line "levels: the $side edge is set by [join $missed { and }] at $outside V"
        set values [lindex $figures [lsearch -exact $levels $outside]]
        if {$values ne ""} {
            lassign $values gain ugf margin
            append line [format " (%.1f dB, %.2f MHz, %.1f deg)" $gain [expr {$ugf / 1e6}] $margin]
        }
        puts $line
    }
}

# Crossing and margin at each load, the lowest of the three inputs, and the largest load that
# keeps the phase_margin row's limit
proc run_load {} {
    foreach level $::levels {
        lassign [operating_point $level] vin vout
        measure::check_alive "load" $vin $vout
    }
    set limit [spec_minimum phase_margin]
    set crossings {}
    set margins {}
    foreach load $::loads {
        set load_crossings {}
        set load_margins {}
        foreach level $::levels {
            lassign [measure::loop_figures [table loop_${level}_${load}p.dat 3]] gain ugf margin
            lappend load_crossings [expr {$ugf / 1e6}]
            lappend load_margins $margin
        }
        lappend crossings [measure::lowest $load_crossings]
        lappend margins [measure::lowest $load_margins]
    }

    foreach load $::loads crossing $crossings margin $margins {
        figure ugf_${load}p_mhz $crossing
        figure pm_${load}p_deg $margin
    }
    set largest [measure::largest_load $::loads $margins $limit]
    if {$largest eq ""} {
        puts "load: the phase margin is under $limit deg already at [lindex $::loads 0] pF, so no largest load is printed"
        return
    }
    figure max_load_pf $largest
    if {$largest == [lindex $::loads end]} {
        puts "load: every load up to the list's end at $largest pF keeps $limit deg"
    }
}

# Supply current with en low at each input, named as 1v4 for 1.4 V, and the largest
proc run_off {} {
    # en starts to fall at 1 us in off.sp
    set edge 1e-6
    set span 10e-6

    set currents {}
    foreach level $::levels {
        set rows [table off_$level.dat 4]
        set current [measure::off_figure $rows $edge $span]
        figure idd_off_[string map {. v} $level]_ua [expr {$current * 1e6}]
        lappend currents $current
    }
    figure idd_off_ua [expr {[measure::highest $currents] * 1e6}]
}

# Current into out and capacitance at out with en low, out held at 1.4 and 2.4 V
proc run_off_out {} {
    set leaks {}
    set capacitances {}
    foreach level {1.4 2.4} {
        lassign [measure::port_figures [table leak_$level.dat 2] [table cap_$level.dat 3]] current capacitance
        set name [string map {. v} $level]
        figure out_leak_${name}_na [expr {$current * 1e9}]
        figure out_cap_off_${name}_pf [expr {$capacitance * 1e12}]
        lappend leaks [expr {abs($current)}]
        lappend capacitances $capacitance
    }
    figure out_leak_na [expr {[measure::highest $leaks] * 1e9}]
    figure out_cap_off_pf [expr {[measure::highest $capacitances] * 1e12}]
}

# The columns at these places of every row
proc pick_columns {rows columns} {
    return [lmap row $rows {lmap column $columns {lindex $row $column}}]
}

# Wake at each input, and the slower
proc run_wake {} {
    # en starts to rise at 2 us in wake.sp
    set edge 2e-6

    set times {}
    foreach level {1.4 2.4} {
        set rows [pick_columns [table wake_$level.dat 4] {0 2 3}]
        set time [measure::wake_figure $rows $edge 1e-3]
        figure wake_[string map {. v} $level]_us [expr {$time * 1e6}]
        lappend times $time
    }
    figure wake_us [expr {[measure::highest $times] * 1e6}]
}

# Wake after the supply ramp, then after each of three toggles of en while in ramps
proc run_enable {} {
    # edges of en in enable.sp, each window ending where en next falls or the run ends
    set supply_edge 20e-6
    set falls {40e-6 70e-6 100e-6}
    set rises {43e-6 73e-6 103e-6}
    set end 130e-6

    set rows [pick_columns [table enable.dat 4] {0 2 3}]
    set time [measure::wake_figure $rows $supply_edge 1e-3 [lindex $falls 0]]
    figure wake_after_supply_us [expr {$time * 1e6}]

    set times {}
    foreach rise $rises stop [concat [lrange $falls 1 end] $end] number {1 2 3} {
        set time [measure::wake_figure $rows $rise 1e-3 $stop]
        figure wake_${number}_us [expr {$time * 1e6}]
        lappend times $time
    }
    figure wake_spread_us [expr {([measure::highest $times] - [measure::lowest $times]) * 1e6}]
}

if {[info commands run_$bench] eq ""} {
    puts stderr "post.tcl: unknown bench '$bench'"
    exit 1
}
if {[catch {run_$bench} message]} {
    puts $message
    exit [expr {[string match "*no figure*" $message] ? 0 : 1}]
}
