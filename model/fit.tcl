#!/usr/bin/env tclsh
# pbuf model bench: block runs at one corner, then the model's loop gain against the transistors'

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

proc main {} {
    global env level root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set, so there is no corner to run"
        }
    }

    # stage 2 first, since it sets the out1 level that stage 1 and pbuf_comp sit at
    set stage2 [results [simulate stage2 model/stage2.sp] {v1 i7 vsat6 vsat7 gm6 g2 c2_low g2_high c2_high}]
    set v1 [dict get $stage2 v1]
    set stage1 [results [simulate stage1 model/stage1.sp [list v1 $v1]] \
        {i_out1 itail idd gm1 gm1_high_re gm1_high_im g1 c1 cin}]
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

    # the transistors' loop, by the loop bench itself
    set loop [lindex [simulate loop benches/loop.sp] 0]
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
}

if {[catch main message]} {
    puts stderr "fit: $message"
    exit 1
}
