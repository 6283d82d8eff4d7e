# Tests of the model's loop-gain crossing in model/loop.tcl and model/loop_tb.sv, and of its trim pins

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model loop.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pbuf-model-tests-[pid]]
file mkdir $scratch

# the testbench's tone grid
set tones {4.0e6 5.04e6 6.34e6 7.98e6 10.0e6 12.6e6 15.9e6 20.0e6 25.2e6 31.7e6}

# Integrator loop gain sign * crossing / (j f) on the tone grid
proc integrator_rows {crossing {sign 1}} {
    set rows {}
    foreach frequency $::tones {
        lappend rows [list $frequency 0.0 [expr {-$sign * $crossing / $frequency}]]
    }
    return $rows
}

# pbuf_amp close to an ideal integrator: the zero cancelled (RZ = 1/GM6), out2's pole
# near 1.5 GHz, no slew limit and no load branch, so the crossing is GM1 / (2 pi CC)
proc integrator_parameters {gm1} {
    return [dict create GM1 $gm1 FP 1e10 FN 2e10 FM 3e10 FMZ 1e12 CGD 0.0 CGS 1e-15 CTAIL 1e-15 \
        RSW 1.0 R1 1e6 C1 1e-12 ITAIL 1.0 V1 0.9 CIN 1e-15 CC 10e-12 RZ 50.0 GM6 20e-3 R2 1e6 \
        C2 0.0 CB 1e-18 RB 1e4 I7 1.0 VOUT_REF 1.9 CLOAD 1e-12 VOS_SYS 0.0 VOS_SIGMA 0.0]
}

test unity-integrator {integrator crossing at 10 MHz reads 10 MHz with 90 deg of margin} -body {
    lassign [loop::unity [integrator_rows 10e6]] crossing margin
    list [format %.4f [expr {$crossing / 1e6}]] [format %.2f $margin]
} -result {10.0000 90.00}

test unity-doubled {twice the loop gain reads twice the crossing} -body {
    lassign [loop::unity [integrator_rows 20e6]] crossing margin
    format %.4f [expr {$crossing / 1e6}]
} -result {20.0000}

test unity-lagging-pole {a pole at the crossing: 0.786 of it and 51.8 deg} -body {
    # 10 MHz / (j f (1 + j f / 10 MHz))
    set rows {}
    foreach frequency $::tones {
        set x [expr {$frequency / 10e6}]
        set re [expr {-10e6 / $frequency * $x / (1 + $x * $x)}]
        set im [expr {-10e6 / $frequency / (1 + $x * $x)}]
        lappend rows [list $frequency $re $im]
    }
    lassign [loop::unity $rows] crossing margin
    list [format %.3f [expr {$crossing / 10e6}]] [format %.1f $margin]
} -result {0.786 51.8}

test unity-swapped-sign {a loop gain that leads by 90 deg is refused} -body {
    loop::unity [integrator_rows 10e6 -1]
} -returnCodes error -match glob -result {*not negative feedback*}

test unity-no-crossing {a loop gain above 1 at every tone is refused} -body {
    loop::unity [integrator_rows 100e6]
} -returnCodes error -match glob -result {*does not fall through 1*}

test tones-missing {a missing log fails} -body {
    loop::read_tones [file join $cases no_such_model.log]
} -returnCodes error -match glob -result {*missing}

test tones-garbled {a tone line with a word in place of a number fails} -body {
    loop::read_tones [file join $cases model_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test tones-unfinished {a log that stops before the testbench's last line fails} -body {
    loop::read_tones [file join $cases model_unfinished.log]
} -returnCodes error -match glob -result {*did not finish}

test tones-known {a finished log gives its tones in order} -body {
    set rows [loop::read_tones [file join $cases model_known.log]]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0]
} -result {3 4.000000e+06 1.000000e+07}

# Compile the named sources with the model and run top, in a scratch folder; returns
# {failed text}
proc run_model_bench {name top sources} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set command [list iverilog -g2012 -s $top -o $image [file join $::root model pbuf.sv]]
    foreach source $sources {
        lappend command [file join $::root $source]
    }
    exec {*}$command
    set failed [catch {exec vvp -n $image > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [list $failed $text]
}

# The integrator with out's pole brought in by the load: with RZ = 1/GM6 the loop is
# GM1/(s CC) over 1 + s/p2, p2 = GM6/(CLOAD + C1 + C1 CLOAD/CC), so it crosses where
# x^2 (1 + x^2/p2^2) = u^2 for u = 10 MHz, with 90 - atan(x/p2) of margin. This case fails
# today at 20 pF (about 70 deg against 85.9) and is listed in tests/misses.
proc two_pole {load} {
    set u 10e6
    set p [expr {20e-3 / ($load + 1e-12 + 1e-12 * $load / 10e-12) / (2 * acos(-1))}]
    set x [expr {sqrt($p * $p / 2 * (sqrt(1 + 4 * $u * $u / ($p * $p)) - 1))}]
    return [list $x [expr {90 - atan($x / $p) * 180 / acos(-1)}]]
}

test loads-two-pole {at 5 and 20 pF the integrator crosses within 2% and 2 deg of its two-pole equation} -body {
    set gm1 [expr {2 * acos(-1) * 10e6 * 10e-12}]
    set result {}
    foreach load {5e-12 20e-12} {
        set parameters [dict merge [integrator_parameters $gm1] [dict create CLOAD $load]]
        set log [loop::run [file join $scratch two_pole_$load] $parameters 3.3]
        lassign [loop::unity [loop::read_tones $log]] crossing margin
        lassign [two_pole $load] expected_crossing expected_margin
        lappend result [expr {abs($crossing / $expected_crossing - 1) < 0.02 && abs($margin - $expected_margin) < 2}]
    }
    set result
} -result {1 1}

# The load bench at typ (make datasheet of 2026-12-25) loses 23.1 deg of phase margin and 15%
# of its crossing from 5 to 20 pF, the lowest of its three inputs; the model at its typ set
# must move the same way, since it builds its matrices from CLOAD.
test loads-move-crossing {from 5 to 20 pF the typ model loses 20 to 26 deg and 10 to 20% of its crossing} -body {
    set figures {}
    foreach load {5e-12 20e-12} {
        set log [loop::run [file join $scratch load_$load] [dict create CLOAD $load] 3.3]
        lappend figures {*}[loop::unity [loop::read_tones $log]]
    }
    lassign $figures crossing_5 margin_5 crossing_20 margin_20
    set lost [expr {$margin_5 - $margin_20}]
    set drop [expr {1 - $crossing_20 / $crossing_5}]
    list [expr {$lost > 20 && $lost < 26}] [expr {$drop > 0.10 && $drop < 0.20}]
} -result {1 1}

test en-off-wake-unknown {en low holds out and gives IDD_OFF, en high brings out back after T_WAKE, and a mid-level and an unknown en warn} -body {
    lassign [run_model_bench en model_en_tb {tests/cases/model_en_tb.sv}] failed text
    list $failed [regexp -line {^model_en_tb: pass$} $text] \
        [regexp {en at 1.650 V sits between the thresholds} $text] [regexp {en is unknown} $text]
} -result {0 1 1 1}

test exact-against-euler {the exact update and the old forward-Euler form give a 1 MHz sine's amplitude within 1%} -body {
    lassign [run_model_bench sine model_sine_tb {tests/model_reference/pbuf_euler.sv tests/cases/model_sine_tb.sv}] failed text
    if {$failed || ![regexp -line {^model_sine_tb: exact (\S+) (\S+) euler (\S+) (\S+)$} $text -> exact_re exact_im euler_re euler_im]} {
        error "the sine bench did not finish: $text"
    }
    set exact [expr {hypot($exact_re, $exact_im)}]
    set euler [expr {hypot($euler_re, $euler_im)}]
    expr {abs($exact / $euler - 1) < 0.01}
} -result 1

test model-swapped {the follower with its pair's inputs swapped latches to a rail} -body {
    set folder [file join $scratch swapped]
    file mkdir $folder
    set handle [open [file join $folder swapped_tb.sv] w]
    puts $handle {`timescale 1ps / 1fs
module swapped_tb;
    real in = 1.9, en = 3.3, vdd = 3.3, vss = 0.0, out, idd;
    pbuf #(.SWAPPED(1)) dut (.in(in), .en(en), .vdd(vdd), .vss(vss), .out(out), .idd(idd));
    initial begin
        #5us;
        $display("swapped_tb: out %.4f", out);
        $finish;
    end
endmodule}
    close $handle
    lassign [run_model_bench swapped swapped_tb [list [file join $folder swapped_tb.sv]]] failed text
    if {![regexp -line {^swapped_tb: out (\S+)$} $text -> out]} {
        error "the bench did not finish: $text"
    }
    expr {$out < 0.5 || $out > 2.8}
} -result 1

test model-integrator {the model tuned as an integrator crosses at GM1 / (2 pi CC) = 10 MHz} -body {
    set gm1 [expr {2 * acos(-1) * 10e6 * 10e-12}]
    set log [loop::run [file join $scratch integrator] [integrator_parameters $gm1] 3.3]
    lassign [loop::unity [loop::read_tones $log]] crossing margin
    list [format %.2f [expr {$crossing / 1e6}]] [expr {$margin > 85 && $margin <= 90}]
} -result {10.00 1}

test model-inverted {the model with its pair's sign swapped latches, and no crossing is read} -body {
    set gm1 [expr {-2 * acos(-1) * 10e6 * 10e-12}]
    set log [loop::run [file join $scratch inverted] [integrator_parameters $gm1] 3.3]
    loop::unity [loop::read_tones $log]
} -returnCodes error -match regexp -result {not negative feedback|already below 1}

# trim_tb in Icarus in a folder of its own, with parameters set by defparam: vvp's exit code
# and its log
proc run_trim_tb {name parameters} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder parameters.sv] w]
    puts $handle "module trim_parameters;"
    dict for {parameter value} $parameters {
        puts $handle "    defparam $parameter = $value;"
    }
    puts $handle "endmodule"
    close $handle

    set image [file join $folder trim.vvp]
    set log [file join $folder trim.log]
    exec iverilog -g2012 -s trim_tb -s trim_parameters -o $image \
        [file join $::root model pbuf.sv] [file join $::root model trim_tb.sv] \
        [file join $folder parameters.sv]
    set failed [catch {exec vvp -n $image > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [list $failed $text]
}

test trim-codes {the trimmed model moves out - in by the level times TRIM_STEP, and a slow pin warns once each way} -body {
    lassign [run_trim_tb codes {}] failed text
    list $failed [regexp -line {^trim_tb: pass, 9 codes within} $text] \
        [regexp -all {trim0 at \S+ V sits between the thresholds} $text]
} -result {0 1 2}

test trim-wrong-step {the testbench fails on an expected step 5% above the model's} -body {
    lassign [run_trim_tb wrong_step {trim_tb.dut.TRIM_STEP 70e-6 trim_tb.EXPECTED_STEP 73.5e-6}] failed text
    list $failed [regexp {FATAL.*code 1 moves out - in by 70.000 uV instead of 73.500 uV} $text] [regexp {trim_tb: pass} $text]
} -result {1 1 0}

test trim-swapped-sign {the testbench fails when the expected step has the other sign} -body {
    lassign [run_trim_tb swapped_sign {trim_tb.dut.TRIM_STEP 70e-6 trim_tb.EXPECTED_STEP -70e-6}] failed text
    list $failed [regexp {FATAL} $text] [regexp {trim_tb: pass} $text]
} -result {1 1 0}

cleanupTests
file delete -force $scratch
