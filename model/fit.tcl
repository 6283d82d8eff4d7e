#!/usr/bin/env tclsh
# pbuf model bench: block runs at one corner, then the model's loop gain and trim step against the transistors'

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root model loop.tcl]

# the level at which the blocks are characterised and both loops are compared
set level 1.9

# One ngspice run of a deck with the corner's header and cells, in a folder of its own
proc simulate {name deck {parameters {}}} {
    global env root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder

    set handle [open [file join $root $deck]]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle

    set handle [open [file join $folder run.sp] w]
    puts $handle "* pbuf model fit: $deck at $env(SIGNOFF_CORNER)"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    dict for {parameter value} $parameters {
        puts $handle ".param $parameter=$value"
    }
    foreach line $lines {
        # the deck's own includes are relative to the project
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        puts $handle $line
    }
    close $handle

    return [list $folder [ngspice::run $folder run.sp]]
}

# The "result NAME VALUE" lines that a block deck echoes, every one of names present
proc results {run names} {
    lassign $run folder text
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^result (\S+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no result $name in [file join $folder run.log]"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "result $name is not a number ('$value') in [file join $folder run.log]"
        }
    }
    return $values
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Whether the corner's netlist holds the offset-trim DAC, as the trimmed version's does
proc holds_trim {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    return [regexp -line -nocase {^\s*\.subckt\s+pbuf_trim\s} $text]
}

# The DAC alone at full magnitude, then the transistors' mean step by the range bench, as its
# post does: the end codes 63 and 127 are 126 steps apart.
proc fit_trim {gm1 v_drain} {
    set trim [results [simulate trim model/trim.sp [list v_drain $v_drain]] \
        {i_n_low i_p_low idd_low i_n_high i_p_high idd_high}]
    dict with trim {}

    # trim6 low must feed drain_n, which raises out, as the model has it
    if {$i_n_low <= 0 || $i_p_high <= 0 || abs($i_p_low) > 0.01 * $i_n_low || abs($i_n_high) > 0.01 * $i_p_high} {
        error "the DAC does not steer by trim6 as the model has it (drain_n and drain_p take $i_n_low and $i_p_low A with trim6 low, $i_n_high and $i_p_high A with it high)"
    }
    set unit [expr {($i_n_low + $i_p_high) / 126}]
    set step [expr {$unit / $gm1}]

    set folder [lindex [simulate trim_range benches/trim_range.sp] 0]
    foreach code {0 63 127} {
        lassign [lindex [measure::read_table [file join $folder code_$code.dat] 3] 0] scale vin vout
        measure::check_alive "trim_range" $vin $vout
        set offset($code) [expr {$vout - $vin}]
    }
    if {!($offset(63) > $offset(0) && $offset(0) > $offset(127))} {
        error "the transistors' end codes do not move out as the model has it (out - in [format %.4f [expr {$offset(127) * 1e3}]], [format %.4f [expr {$offset(0) * 1e3}]] and [format %.4f [expr {$offset(63) * 1e3}]] mV at codes 127, 0 and 63)"
    }
    set transistor_step [expr {($offset(63) - $offset(127)) / 126}]

    figure trim_step_error_pct [expr {100 * abs($step / $transistor_step - 1)}]
    figure trim_step_uv [expr {$step * 1e6}]
    figure transistor_step_uv [expr {$transistor_step * 1e6}]
    figure trim_unit_na [expr {$unit * 1e9}]
    figure idd_trim_ua [expr {($idd_low + $idd_high) / 2 * 1e6}]
}

proc main {} {
    global env level root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so there is no corner to run"
        }
    }

    set trimmed [holds_trim]

    # stage 2 first, since it sets the out1 level that stage 1 and pbuf_comp sit at
    set stage2 [results [simulate stage2 model/stage2.sp] {v1 i7 vsat6 vsat7 gm6 g2 c2_low g2_high c2_high}]
    set v1 [dict get $stage2 v1]
    set stage1 [results [simulate stage1 model/stage1.sp [list v1 $v1]] \
        {i_out1 itail idd v_drain_p gm1 gm1_high_re gm1_high_im g1 c1 cin}]
    set comp [results [simulate comp model/comp.sp [list v1 $v1]] {rz cc}]

    dict with stage1 {}
    dict with stage2 {}
    dict with comp {}

    # stage 1's lag at 10 MHz as one pole
    set lag [expr {-atan2($gm1_high_im, $gm1_high_re)}]
    if {$lag <= 0} {
        error "stage 1 does not lag at 10 MHz (phase [format %.2f [expr {-$lag * 180 / acos(-1)}]] deg)"
    }
    # out's extra conductance at 100 MHz and its lost capacitance are M7's gate line
    if {$g2_high <= $g2 || $c2_low <= $c2_high} {
        error "stage 2's output admittance has no gate-line branch to fit (g $g2 to $g2_high S, c $c2_low to $c2_high F)"
    }
    set parameters [dict create \
        GM1 $gm1 \
        FG1 [expr {10e6 / tan($lag)}] \
        R1 [expr {1 / $g1}] \
        C1 $c1 \
        ITAIL $itail \
        V1 $v1 \
        CIN $cin \
        CC $cc \
        RZ $rz \
        GM6 $gm6 \
        R2 [expr {1 / $g2}] \
        C2 $c2_high \
        CB [expr {$c2_low - $c2_high}] \
        RB [expr {1 / ($g2_high - $g2)}] \
        I7 $i7 \
        VOUT_REF $level \
        VSAT6 $vsat6 \
        VSAT7 $vsat7 \
        IDD $idd \
        VOS_SYS [expr {-$i_out1 / $gm1}]]

    # the model's loop in Icarus
    set log [loop::run [file join $env(SIGNOFF_DIR) model] $parameters $env(SIGNOFF_VDD)]
    lassign [loop::unity [loop::read_tones $log]] model_ugf model_pm

    # the transistors' loop, by the loop bench itself, the trimmed version's at code zero
    set loop [lindex [simulate loop [expr {$trimmed ? "benches/trimmed_loop.sp" : "benches/loop.sp"}]] 0]
    lassign [lindex [measure::read_table [file join $loop op_$level.dat] 3] 0] scale vin vout
    measure::check_alive "loop" $vin $vout
    lassign [measure::loop_figures [measure::read_table [file join $loop loop_$level.dat] 3]] gain ugf pm

    figure ugf_error_pct [expr {100 * abs($model_ugf / $ugf - 1)}]
    figure model_ugf_mhz [expr {$model_ugf / 1e6}]
    figure loop_ugf_mhz [expr {$ugf / 1e6}]
    figure model_pm_deg $model_pm
    figure loop_pm_deg $pm

    dict with parameters {}
    figure gm1_ms [expr {$GM1 * 1e3}]
    figure fg1_mhz [expr {$FG1 / 1e6}]
    figure r1_mohm [expr {$R1 / 1e6}]
    figure c1_pf [expr {$C1 * 1e12}]
    figure itail_ua [expr {$ITAIL * 1e6}]
    figure v1_v $V1
    figure cin_pf [expr {$CIN * 1e12}]
    figure cc_pf [expr {$CC * 1e12}]
    figure rz_kohm [expr {$RZ / 1e3}]
    figure gm6_ms [expr {$GM6 * 1e3}]
    figure r2_kohm [expr {$R2 / 1e3}]
    figure c2_pf [expr {$C2 * 1e12}]
    figure cb_pf [expr {$CB * 1e12}]
    figure rb_kohm [expr {$RB / 1e3}]
    figure i7_ua [expr {$I7 * 1e6}]
    figure vsat6_v $VSAT6
    figure vsat7_v $VSAT7
    figure idd_ua [expr {$IDD * 1e6}]
    figure vos_sys_uv [expr {$VOS_SYS * 1e6}]
    figure slew_v_per_us [expr {$ITAIL / $CC * 1e-6}]

    if {$trimmed} {
        fit_trim $GM1 $v_drain_p
    }
}

if {[catch main message]} {
    puts stderr "fit: $message"
    exit 1
}
