#!/usr/bin/env tclsh
# Prints the figures of one bench from the tables its deck left in SIGNOFF_DIR (or the folder given)

source [file join [file dirname [info script]] measure.tcl]

set levels {1.4 1.9 2.4}

# edges of the input steps in follow.sp, and the end of its run
set follow_edges {0.2e-6 1.7e-6}
set follow_end 3.2e-6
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

proc run_offset {} {
    set offsets {}
    foreach level $::levels {
        lassign [operating_point $level] vin vout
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
    set rows [table startup.dat 5]
    set trace {}
    foreach row $rows {
        lappend trace [lrange $row 0 3]
    }
    lassign [measure::startup_figures $trace $vdd 10e-6 5e-6] settle settled power
    figure settle_us [expr {$settle * 1e6}]
    figure settled_from_ramp_us [expr {$settled * 1e6}]
    figure power_mw [expr {$power * 1e3}]
    figure startup_device_na [expr {abs([lindex $rows end 4]) * 1e9}]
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

if {[info commands run_$bench] eq ""} {
    puts stderr "post.tcl: unknown bench '$bench'"
    exit 1
}
if {[catch {run_$bench} message]} {
    puts $message
    exit [expr {[string match "*no figure*" $message] ? 0 : 1}]
}
