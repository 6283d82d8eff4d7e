#!/usr/bin/env tclsh
# Settling of the model's follower after the follow bench's 1 V steps and the kick bench's kick,
# measured as benches/post.tcl measures the transistors
#
# usage: tclsh model/settle.tcl FOLDER ?STEP_PS?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

lassign $argv folder step
if {$folder eq ""} {
    puts stderr "usage: tclsh model/settle.tcl FOLDER ?STEP_PS?"
    exit 1
}
if {$step eq ""} {
    set step 1000.0
}

# One testbench in a folder of its own, with its parameters given as -P overrides
proc run {name bench parameters} {
    global folder root
    set place [file join $folder $name]
    file mkdir $place
    set command [list iverilog -g2012 -s $bench -o [file join $place $bench.vvp]]
    dict for {parameter value} $parameters {
        lappend command -P$bench.$parameter=$value
    }
    lappend command [file join $root model pbuf.sv] [file join $root model $bench.sv]
    if {[catch {exec {*}$command >& [file join $place compile.log]}]} {
        error "$name: iverilog failed, see [file join $place compile.log]"
    }
    if {[catch {exec sh -c {cd "$1" && vvp -n "$2"} sh $place $bench.vvp > [file join $place run.log] 2>@1}]} {
        error "$name: vvp failed, see [file join $place run.log]"
    }
    return $place
}

if {[catch {
    set place [run step step_tb [list STEP_PS $step]]
    set rows [measure::read_table [file join $place step.dat] 3]
    lassign [measure::settle_figures $rows {0.2e-6 1.7e-6} 3.2e-6 1e-3] rise fall
    puts [format "settle_us = %.4f" [expr {max($rise, $fall) * 1e6}]]
    puts [format "settle_rise_us = %.4f" [expr {$rise * 1e6}]]
    puts [format "settle_fall_us = %.4f" [expr {$fall * 1e6}]]

    foreach level {1.4 1.9 2.4} {
        set place [run kick_$level kick_tb [list STEP_PS $step LEVEL $level]]
        set rows [measure::read_table [file join $place kick.dat] 3]
        lassign [measure::kick_figures $rows 0.5e-6 $measure::kick_bands] dip fine coarse
        set name [string map {. v} $level]
        puts [format "dip_%s_mv = %.2f" $name [expr {$dip * 1e3}]]
        puts [format "settle_100uv_%s_ns = %.1f" $name [expr {$fine * 1e9}]]
        puts [format "settle_1mv_%s_ns = %.1f" $name [expr {$coarse * 1e9}]]
    }
} message]} {
    puts stderr "settle: $message"
    exit 1
}
