#!/usr/bin/env tclsh
# pbuf model bench: block runs at one corner, then the model's loop gain and trim step against the transistors'

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root model loop.tcl]

# the level at which the blocks are characterised and both loops are compared
set level 1.9

# en rises at 2 us in benches/wake.sp
set wake_edge 2e-6

# One ngspice run of a deck with the corner's header and cells, in a folder of its own, with
# parameters. Edits, as {pattern replacement ...}, cut a bench down to the part that the fit
# reads, and each pattern must match a line. The block decks carry no route loads, since the
# routes between blocks exist only in the macro's extraction, which the loop deck simulates.
proc simulate {name deck {parameters {}} {edits {}}} {
    global env root
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder

    set handle [open [file join $root $deck]]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    foreach {pattern replacement} $edits {
        set matched 0
        set lines [lmap line $lines {
            if {[regsub $pattern $line $replacement line]} {
                incr matched
            }
            set line
        }]
        if {!$matched} {
            error "$deck: no line matches '$pattern'"
        }
    }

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

# complex numbers as {re im}
proc add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

# Real unknowns k from complex equations sum(k_i a_i) = r, each given as {a_1 ... a_n r}, in
# least squares over their real and imaginary parts
proc least_squares {equations} {
    set n [expr {[llength [lindex $equations 0]] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach equation $equations {
        foreach part {0 1} {
            set row [lmap value $equation {lindex $value $part}]
            for {set i 0} {$i < $n} {incr i} {
                for {set j 0} {$j <= $n} {incr j} {
                    set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
                }
            }
        }
    }
    for {set col 0} {$col < $n} {incr col} {
        if {$normal($col,$col) == 0} {
            error "least squares: no information on unknown $col"
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $col} {
                continue
            }
            set factor [expr {$normal($i,$col) / $normal($col,$col)}]
            for {set j 0} {$j <= $n} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($col,$j)}]
            }
        }
    }
    set unknowns {}
    for {set i 0} {$i < $n} {incr i} {
        lappend unknowns [expr {$normal($i,$n) / $normal($i,$i)}]
    }
    return $unknowns
}

# The complex columns of a wrdata table of an AC run: frequency, then one {re im} per vector
proc ac_rows {path vectors} {
    set rows {}
    foreach row [measure::read_table $path [expr {1 + 2 * $vectors}]] {
        set values [list [lindex $row 0]]
        for {set k 0} {$k < $vectors} {incr k} {
            lappend values [lrange $row [expr {1 + 2 * $k}] [expr {2 + 2 * $k}]]
        }
        lappend rows $values
    }
    return $rows
}

# Stage 1 from its block run: the pair, its tail and the folding paths, with inn driven
# through the inn switch as the loop drives it. In the model inp is held, so the tail and
# MP1's path take up what the benches' source at inp adds. Each fit runs over the tones of
# 1 to 25 MHz, about the crossing.
proc fit_stage1 {folder} {
    set pi [expr {acos(-1)}]

    # vg vs vp idirect imirror imirror_in igate iinn at 1 kHz
    lassign [lindex [ac_rows [file join $folder inn_low.dat] 8] 0] frequency vg vs vp direct mirror mirror_in gate
    # GM1 = Re(igate / vg)
    set gm1 [lindex [over $gate $vg] 0]
    # GMS = GM1 Re((vp + vg) / 2 vs), since the tail settles where both devices' currents balance
    set gms [expr {$gm1 * [lindex [over [add $vp $vg] [scale $vs 2]] 0]}]
    if {$gm1 <= 0 || $gms <= 0} {
        error "stage 1 does not raise out1 with inn as the model has it (GM1 $gm1 S, GMS $gms S)"
    }

    # inn's capacitance and the switch at 1 MHz
    lassign [lindex [ac_rows [file join $folder inn_port.dat] 2] 0] frequency vg iinn
    set port [scale $iinn -1]
    # CIN = Im(-iinn) / w
    set cin [expr {[lindex $port 1] / (2 * $pi * $frequency)}]
    # RSW = Re((1 - vg) / -iinn)
    set rsw [lindex [over [subtract {1 0} $vg] $port] 0]

    set tail {}
    set direct_path {}
    set fold {}
    set mirror_path {}
    foreach row [ac_rows [file join $folder inn_tones.dat] 8] {
        lassign $row frequency vg vs vp direct mirror mirror_in
        set s [list 0 [expr {2 * $pi * $frequency}]]
        set i2 [subtract [scale $vg $gm1] [scale $vs $gms]]

        # tail: T = 2 GMS vs / (GM1 vg) and T (1 + s b) = 1 + s a, with a = CGS / GM1 and
        # b = (CGS + CTAIL / 2) / GMS
        set ratio [over [scale $vs [expr {2 * $gms / $gm1}]] $vg]
        lappend tail [list $s [scale [times $s $ratio] -1] [subtract $ratio {1 0}]]

        # MP1: idirect = GMS vs / (1 + s / wp)
        set through [over $direct [scale $vs $gms]]
        lappend direct_path [list [times $s $through] [subtract {1 0} $through]]

        # MP2: imirror_in (1 + s / wn) = -i2 + s CGD vg
        lappend fold [list [times $s $mirror_in] [scale [times $s $vg] -1] [scale [add $i2 $mirror_in] -1]]

        # mirror: M = imirror / imirror_in and M (1 + s / wm) = 1 - s / wmz
        set gain [over $mirror $mirror_in]
        lappend mirror_path [list [times $s $gain] $s [subtract {1 0} $gain]]
    }
    lassign [least_squares $tail] a b
    lassign [least_squares $direct_path] tau_p
    lassign [least_squares $fold] tau_n cgd
    lassign [least_squares $mirror_path] tau_m tau_z
    set cgs [expr {$a * $gm1}]
    set ctail [expr {2 * ($b * $gms - $cgs)}]
    foreach {name value} [list CGS $cgs "CTAIL + 2 CGS" [expr {$ctail + 2 * $cgs}] "1 / FP" $tau_p "1 / FN" $tau_n "1 / FM" $tau_m "1 / FMZ" $tau_z] {
        if {$value <= 0} {
            error "stage 1's fit gives $name = [format %.4g $value], which the model cannot take"
        }
    }

    return [dict create \
        GM1 $gm1 \
        GMS $gms \
        CGS $cgs \
        CTAIL $ctail \
        CGD $cgd \
        FP [expr {1 / (2 * $pi * $tau_p)}] \
        FN [expr {1 / (2 * $pi * $tau_n)}] \
        FM [expr {1 / (2 * $pi * $tau_m)}] \
        FMZ [expr {1 / (2 * $pi * $tau_z)}] \
        CIN $cin \
        RSW $rsw]
}

# Wake from benches/wake.sp as its post does: en's rising edge until out stays within 1 mV
# of in, the slower of the inputs at 1.4 and 2.4 V
proc fit_wake {} {
    global wake_edge
    set folder [lindex [simulate wake benches/wake.sp] 0]
    set times {}
    foreach input {1.4 2.4} {
        set rows [lmap row [measure::read_table [file join $folder wake_$input.dat] 4] {
            lassign $row time current vin vout
            list $time $vin $vout
        }]
        lappend times [measure::wake_figure $rows $wake_edge 1e-3]
    }
    return [measure::highest $times]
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

    # the end codes only, without the temperature sweeps
    set folder [lindex [simulate trim_range benches/trim_range.sp {} {{^\s*(dc temp|wrdata drift_).*$} ""}] 0]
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
    set run [simulate stage1 model/stage1.sp [list v1 $v1]]
    set stage1 [results $run {i_out1 itail idd v_drain_p g1 c1}]
    set comp [results [simulate comp model/comp.sp [list v1 $v1]] {rz cc}]
    set pair [fit_stage1 [lindex $run 0]]
    set wake [fit_wake]

    dict with stage1 {}
    dict with stage2 {}
    dict with comp {}

    # out's extra conductance at 100 MHz and its lost capacitance are M7's gate line
    if {$g2_high <= $g2 || $c2_low <= $c2_high} {
        error "stage 2's output admittance has no gate-line branch to fit (g $g2 to $g2_high S, c $c2_low to $c2_high F)"
    }
    set parameters [dict merge $pair [dict create \
        R1 [expr {1 / $g1}] \
        C1 $c1 \
        ITAIL $itail \
        V1 $v1 \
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
        T_WAKE $wake \
        VOS_SYS [expr {-$i_out1 / [dict get $pair GM1]}]]]

    # the model's loop in Icarus
    set log [loop::run [file join $env(SIGNOFF_DIR) model] $parameters $env(SIGNOFF_VDD)]
    lassign [loop::unity [loop::read_tones $log]] model_ugf model_pm

    # the transistors' loop, by the loop bench itself at the fit's level only, the trimmed
    # version's at code zero
    set loop [lindex [simulate loop [expr {$trimmed ? "benches/trimmed_loop.sp" : "benches/loop.sp"}] {} \
        [list {^(\s*foreach level)\s.*$} "\\1 $level"]] 0]
    lassign [lindex [measure::read_table [file join $loop op_$level.dat] 3] 0] scale vin vout
    measure::check_alive "loop" $vin $vout
    lassign [measure::loop_figures [measure::read_table [file join $loop loop_$level.dat] 3]] gain ugf pm

    figure ugf_error_pct [expr {100 * abs($model_ugf / $ugf - 1)}]
    figure pm_error_deg [expr {abs($model_pm - $pm)}]
    figure model_ugf_mhz [expr {$model_ugf / 1e6}]
    figure loop_ugf_mhz [expr {$ugf / 1e6}]
    figure model_pm_deg $model_pm
    figure loop_pm_deg $pm

    dict with parameters {}
    figure gm1_ms [expr {$GM1 * 1e3}]
    figure gms_ms [expr {$GMS * 1e3}]
    figure cgs_pf [expr {$CGS * 1e12}]
    figure ctail_pf [expr {$CTAIL * 1e12}]
    figure cgd_pf [expr {$CGD * 1e12}]
    figure fp_mhz [expr {$FP / 1e6}]
    figure fn_mhz [expr {$FN / 1e6}]
    figure fm_mhz [expr {$FM / 1e6}]
    figure fmz_mhz [expr {$FMZ / 1e6}]
    figure r1_mohm [expr {$R1 / 1e6}]
    figure c1_pf [expr {$C1 * 1e12}]
    figure itail_ua [expr {$ITAIL * 1e6}]
    figure v1_v $V1
    figure cin_pf [expr {$CIN * 1e12}]
    figure rsw_ohm $RSW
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
    figure t_wake_us [expr {$T_WAKE * 1e6}]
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
