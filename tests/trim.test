# Tests of the trim search in trim/trim.tcl, on made-up logs and on a stand-in in ngspice

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches ngspice.tcl]
set cases [file join $root tests cases trim]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pbuf-trim-tests-[pid]]
file mkdir $scratch

# Search lines of an ideal DAC: out - in = offset + level * step, as the search would try them
proc search_lines {offset step} {
    set sign [expr {$offset > 0 ? 1 : 0}]
    set direction [expr {$sign ? -1 : 1}]
    set lines [list [list 0 0 $offset]]
    set magnitude 0
    set found $offset
    foreach weight {32 16 8 4 2 1} {
        set trial [expr {$magnitude + $weight}]
        set error [expr {$offset + $direction * $trial * $step}]
        lappend lines [list $sign $trial $error]
        if {$error * $offset > 0} {
            set magnitude $trial
            set found $error
        }
    }
    if {$magnitude < 63} {
        set trial [expr {$magnitude + 1}]
        lappend lines [list $sign $trial [expr {$offset + $direction * $trial * $step}]]
    }
    return $lines
}

# The stand-in's header in a folder of its own, and the includes of a deck on it
proc standin_includes {name offset step {drift 0}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    if {$offset eq "seeded"} {
        puts $handle ".option seed=5\n.param offset=agauss(0, 1e-3, 1)"
    } else {
        puts $handle ".param offset=$offset"
    }
    puts $handle ".param vdd=3.3 step=$step drift=$drift"
    close $handle
    return [list [file join $folder header.spice] [file join $::cases standin.spice]]
}

# The search on the stand-in in ngspice, in a folder of its own, and its figures
proc run_standin {name offset step {drift 0} {nodesets {}}} {
    set includes [standin_includes $name $offset $step $drift]
    set folder [file join $::scratch $name]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [trim::deck "trim search on the stand-in" $includes $nodesets]
    close $handle
    ngspice::run $folder run.sp
    return [trim::figures $folder]
}

proc rounded {figures} {
    dict with figures {}
    list $level $code [format %.1f [expr {$untrimmed * 1e6}]] [format %.1f [expr {$residual * 1e6}]] \
        [format %.1f [expr {$trimmed * 1e6}]]
}

test replay-known {out 1 mV above in with a 70 uV step ends on the negative level 14} -body {
    trim::replay [search_lines 1.0e-3 70e-6]
} -result {1 14}

test replay-neighbour {the neighbour is kept where it lies closer} -body {
    # level 7 leaves -55 uV and level 8 +15 uV
    trim::replay [search_lines -0.545e-3 70e-6]
} -result {0 8}

test replay-swapped-sign {an offset of the other sign gives the mirrored code} -body {
    list [trim::replay [search_lines 0.545e-3 70e-6]] [trim::replay [search_lines -1.0e-3 70e-6]]
} -result {{1 8} {0 14}}

test replay-wrong-trial {a log that tried another code than the search would have fails} -body {
    set lines [search_lines 1.0e-3 70e-6]
    trim::replay [lreplace $lines 3 3 [list 1 20 1e-5]]
} -returnCodes error -match glob -result {*tried 1 20 where 1 8 was due}

test replay-short {a search that stops early fails} -body {
    trim::replay [lrange [search_lines 1.0e-3 70e-6] 0 3]
} -returnCodes error -match glob -result {*stops early}

test log-missing {a missing log fails} -body {
    trim::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*missing}

test log-garbled {a search line with a word in place of a number fails} -body {
    trim::read_log [file join $cases garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test log-unfinished {a log without its code line fails} -body {
    trim::read_log [file join $cases unfinished.log]
} -returnCodes error -match glob -result {*did not end}

test figures-short-search {a log whose code the search lines do not support fails} -body {
    set folder [file join $scratch short]
    file mkdir $folder
    file copy -force [file join $cases short.log] [file join $folder run.log]
    trim::figures $folder
} -returnCodes error -match glob -result {*stops early}

test standin-known {the stand-in 1 mV high with a 70 uV step trims to -14, 20 uV left} -body {
    rounded [run_standin known 1.0e-3 70e-6]
} -result {-14 78 1000.0 20.0 20.0}

test standin-both-directions {-0.545 mV walks up and down and keeps the neighbour, level 8} -body {
    # trials 32, 16 and 8 overshoot, 4, 6 and 7 do not, and 8 is nearer than 7
    rounded [run_standin both -0.545e-3 70e-6]
} -result {8 8 -545.0 15.0 15.0}

test standin-drift {1 uV/K of drift after the trim leaves 73 uV at 85 C} -body {
    rounded [run_standin drift -0.545e-3 70e-6 1e-6]
} -result {8 8 -545.0 15.0 73.0}

test standin-swapped-dac {a DAC that moves out the wrong way runs to the end code, 5.41 mV left} -body {
    rounded [run_standin swapped 1.0e-3 -70e-6]
} -result {-63 127 1000.0 5410.0 5410.0}

test standin-nodesets {node sets that follow the code leave the search as it was} -body {
    rounded [run_standin nodesets -0.545e-3 70e-6 0 {out {{1.9 + trim_bit3 * 0.001}} in 1.9}]
} -result {8 8 -545.0 15.0 15.0}

test standin-seeded {an offset drawn from the seed stays through every reload of the search} -body {
    # a draw that changed on reload would move the held point away from the searched one
    rounded [run_standin seeded seeded 70e-6]
} -result {10 10 -687.9 12.1 12.1}

test held-moved {a held point that moved away from the search's own error at the same code fails} -body {
    set folder [file join $scratch moved]
    file copy -force [file join $scratch both] $folder
    set log [measure::read_text [file join $folder run.log]]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle [string map {"trim search 0 8 1.5" "trim search 0 8 3.5"} $log]
    close $handle
    trim::figures $folder
} -returnCodes error -match glob -result {*held code leaves 1.5e-05 V at the search's own point, where the search saw 3.5e-05 V}

test held-middle {a held visit of the search's point that comes back off by 2 uV counts in the residual, and the nearest visit passes the check} -body {
    set folder [file join $scratch middle]
    file copy -force [file join $scratch both] $folder
    set path [file join $folder hold_85.dat]
    set lines [split [string trim [measure::read_text $path]] \n]
    set visits 0
    set edited {}
    foreach line $lines {
        lassign $line step held supply level vin vout
        if {[string is double -strict $held] && abs($held - 27) < 0.5 && abs($supply - 3.3) < 1e-6 && abs($level - 1.9) < 1e-6 && [incr visits] == 2} {
            set line [list $step $held $supply $level $vin [expr {$vout + 2e-6}]]
        }
        lappend edited $line
    }
    set handle [open $path w]
    puts $handle [join $edited \n]
    close $handle
    list $visits [rounded [trim::figures $folder]]
} -result {3 {8 8 -545.0 17.0 17.0}}

test hold-missing {a missing hold table fails} -body {
    set folder [file join $scratch known]
    file delete [file join $folder hold_85.dat]
    trim::figures $folder
} -returnCodes error -match glob -result {*hold_85.dat: missing}

# An ascii raw file of one operating point, as ngspice writes it
proc write_raw {name values} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "Title: * operating point for the trim tests
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.xamp.vbn)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(n.xdut.xamp.xcore.x1.nsg13_hv_nmos#di)\tvoltage
\t4\terror\tnotype
Values:
 0\t[join $values \n\t]"
    close $handle
    return $path
}

test operating-point-known {node voltages come out, currents and device-internal nodes do not} -body {
    trim::read_operating_point [write_raw known.raw {3.3 0.662446 -5.19e-4 0.1 -1.9e-6}]
} -result {vdd 3.3 xdut.xamp.vbn 0.662446}

test operating-point-short {a raw file with fewer values than variables fails} -body {
    trim::read_operating_point [write_raw short.raw {3.3}]
} -returnCodes error -match glob -result {*1 values for 5 variables}

test operating-point-missing {a missing raw file fails} -body {
    trim::read_operating_point [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {*missing}

test hold-path {the path starts and ends at the search's point, moves one of supply and level at a time and meets every point of the grid} -body {
    set path [trim::hold_path]
    set moves_ok 1
    set visited {}
    set previous [lindex $path 0]
    foreach point $path {
        lassign $point supply level
        lassign $previous previous_supply previous_level
        if {$supply != $previous_supply && $level != $previous_level} {
            set moves_ok 0
        }
        dict set visited $point 1
        set previous $point
    }
    list [lindex $path 0] [lindex $path end] $moves_ok [dict size $visited]
} -result {{3.3 1.9} {3.3 1.9} 1 9}

test start-deck {the start deck leaves code zero in low.raw and every pin high in high.raw} -body {
    set includes [standin_includes start 1.0e-3 70e-6]
    set folder [file join $scratch start]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [trim::start_deck "operating points of the stand-in" $includes]
    close $handle
    ngspice::run $folder run.sp
    set result {}
    foreach name {low high} {
        set nodes [trim::read_operating_point [file join $folder $name.raw]]
        # every pin high is level -63, out 63 steps below in plus the offset
        lappend result [format %.2f [dict get $nodes trim3]] [format %.2f [dict get $nodes trim6]] \
            [format %.1f [expr {([dict get $nodes out] - [dict get $nodes in]) * 1e6}]]
    }
    set result
} -result {0.00 0.00 1000.0 3.30 3.30 -3410.0}

# A text file in the scratch folder
proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test pin-buffers-known {the pin buffers of pbuf_trim, each with its trim pin's bit and its nets} -body {
    set buffers [trim::pin_buffers [file join $root cells pbuf_trim.spice] [file join $root cells pbuf_pin.spice]]
    list [llength $buffers] [lrange $buffers 0 2] [lrange $buffers end-2 end]
} -result {21 {xpin0 0 {trim0 on0 off0 source0}} {xpin6 6 {trim6 sign sign_n}}}

test pin-buffers-other-order {ports are found by name, so a buffer with its ports in another order reads the same} -body {
    set pin [write_file order/pin.spice ".subckt pbuf_pin pin on off vdd vss\n.ends\n"]
    set trim [write_file order/trim.spice ".subckt pbuf_trim vdd vss trim2\nXb2 trim2 up down vdd vss pbuf_pin\n.ends\n"]
    trim::pin_buffers $trim $pin
} -result {xb2 2 {trim2 up down}}

test pin-buffers-not-a-pin {a buffer read from a net that is no trim pin fails} -body {
    set trim [write_file garbled/trim.spice ".subckt pbuf_trim vdd vss en\nXpin0 vdd vss en on0 off0 pbuf_pin\n.ends\n"]
    trim::pin_buffers $trim [file join $root cells pbuf_pin.spice]
} -returnCodes error -match glob -result {*xpin0 reads en, not a trim pin}

test pin-buffers-short {a buffer with fewer nets than pbuf_pin has ports fails} -body {
    set trim [write_file short/trim.spice ".subckt pbuf_trim vdd vss trim0\nXpin0 vdd vss trim0 on0 pbuf_pin\n.ends\n"]
    trim::pin_buffers $trim [file join $root cells pbuf_pin.spice]
} -returnCodes error -match glob -result {*xpin0 has 4 nets for the 5 ports of pbuf_pin}

test pin-buffers-switched {a net that one buffer's outputs switch joins that buffer, one that two switch or a port does not} -body {
    set trim [write_file switched/trim.spice [join {
        ".subckt pbuf_trim vdd vss out trim0 trim1"
        "Xpin0 vdd vss trim0 on0 off0 pbuf_pin"
        "Xpin1 vdd vss trim1 on1 off1 pbuf_pin"
        "XU0 unit0 bias vdd vdd sg13_hv_pmos w=1u l=10u ng=1"
        "XS0 common off0 unit0 vdd sg13_hv_pmos w=1u l=0.5u ng=1"
        "XK0 unit0 off0 vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1"
        "XS1 common off1 unit1 vdd sg13_hv_pmos w=1u l=0.5u ng=1"
        "XO out on1 common vdd sg13_hv_pmos w=1u l=0.5u ng=1"
        "XR unit1 vdd rppd w=0.5u l=10u"
        ".ends"
    } \n]]
    trim::pin_buffers $trim [file join $root cells pbuf_pin.spice]
} -result {xpin0 0 {trim0 on0 off0 unit0} xpin1 1 {trim1 on1 off1 unit1}}

test pin-buffers-garbled-cell {a pbuf_pin without its on port, or without its .subckt line, fails} -body {
    set trim [file join $root cells pbuf_trim.spice]
    list [catch {trim::pin_buffers $trim [write_file cell/no_on.spice ".subckt pbuf_pin vdd vss pin out off\n.ends\n"]} message] \
        [string match {*pbuf_pin has no port on} $message] \
        [catch {trim::pin_buffers $trim [write_file cell/no_subckt.spice "* pbuf_pin\n"]} message] \
        [string match {*no .subckt pbuf_pin} $message]
} -result {1 1 1 1}

test pin-buffers-missing {a missing schematic, one without buffers and one without pbuf_trim fail} -body {
    set trim [write_file none/trim.spice ".subckt pbuf_trim a b vss\nXMB a b vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"]
    set missing [catch {trim::pin_buffers [file join $scratch no_such.spice] [file join $root cells pbuf_pin.spice]} message]
    lappend missing [string match *no_such.spice:\ missing $message]
    lappend missing [catch {trim::pin_buffers $trim [file join $root cells pbuf_pin.spice]} message]
    lappend missing [string match *no\ pbuf_pin\ instance $message]
    set trim [write_file none/pin_only.spice "Xpin0 vdd vss trim0 on0 off0 pbuf_pin\n"]
    lappend missing [catch {trim::pin_buffers $trim [file join $root cells pbuf_pin.spice]} message]
    lappend missing [string match {*no .subckt pbuf_trim} $message]
} -result {1 1 1 1 1 1}

set buffers {xpin3 3 {trim3 on3 off3} xpin6 6 {trim6 sign sign_n}}

test node-bit-names {pin buffer nodes as the schematic, a block's extraction and a flat macro name them} -body {
    lmap node {
        xdut.xamp.xtrim.xpin3.p_mid xdut.xamp.xtrim.xpin3_p_mid xdut.xamp.xtrim_xpin3_p_mid
        xdut.xamp.xtrim.on3 xdut.xamp.xtrim_off3 xdut.xamp.xtrim_sign_n xdut.xamp.xtrim.sign trim6
    } {trim::node_bit $node $buffers}
} -result {3 3 3 3 3 6 6 6}

test node-bit-others {nodes of no pin buffer, some of them with a buffer's name inside} -body {
    lmap node {
        xdut.xamp.xtrim.source3 xdut.xamp.xen.p_mid xdut.xamp.xtrim.xpin30_p_mid xdut.xamp.xtrim.con3
        xdut.xamp.xtrim.sign_mid out
    } {trim::node_bit $node $buffers}
} -result {{} {} {} {} {} {}}

test nodesets-known {switched nodes follow their bit and the rest keep code zero} -body {
    set low {out 1.9 xdut.xamp.xtrim.xpin3.p_mid 3.3 xdut.xamp.xtrim.on3 0 xdut.xamp.xtrim_source3 0.0001
        xdut.xamp.xtrim.sign 0 xdut.xamp.xtrim.xpin3.n_mid 1.2}
    set high {out 1.895 xdut.xamp.xtrim.xpin3.p_mid 1.0 xdut.xamp.xtrim.on3 3.3 xdut.xamp.xtrim_source3 2.38
        xdut.xamp.xtrim.sign 3.3 xdut.xamp.xtrim.xpin3.n_mid 1.4}
    trim::nodesets $low $high {xpin3 3 {trim3 on3 off3 source3} xpin6 6 {trim6 sign sign_n}}
} -result {out 1.9 xdut.xamp.xtrim.xpin3.p_mid {{3.3 + trim_bit3 * -2.3}} xdut.xamp.xtrim.on3 {{0 + trim_bit3 * 3.3}} xdut.xamp.xtrim_source3 {{0.0001 + trim_bit3 * 2.3799}} xdut.xamp.xtrim.sign {{0 + trim_bit6 * 3.3}} xdut.xamp.xtrim.xpin3.n_mid 1.2}

test nodesets-stray {a switched node of no pin buffer fails} -body {
    trim::nodesets {xdut.xamp.xtrim.on3 0 xdut.xamp.xtrim.sign 0 xdut.xamp.xtrim.steer 0.1} \
        {xdut.xamp.xtrim.on3 3.3 xdut.xamp.xtrim.sign 3.3 xdut.xamp.xtrim.steer 2.4} $buffers
} -returnCodes error -result {xdut.xamp.xtrim.steer moves by 2.3 V with every pin high but belongs to no pin buffer}

test nodesets-pin-missing {a pin buffer with no switched node fails, since its node sets could not follow the code} -body {
    trim::nodesets {out 1.9 xdut.xamp.xtrim.on3 0} {out 1.9 xdut.xamp.xtrim.on3 3.3} $buffers
} -returnCodes error -result {no switched node belongs to xpin6, the buffer of trim6}

test nodesets-node-missing {a node missing from the operating point with every pin high fails} -body {
    trim::nodesets {out 1.9 xdut.xamp.xtrim.on3 0} {xdut.xamp.xtrim.on3 3.3} $buffers
} -returnCodes error -result {no value for out with every pin high}

test subcircuits-known {the subcircuits of a netlist in lower case} -body {
    trim::subcircuits [write_file netlist.spice "* cells\n.subckt pbuf_core a b\n.ends\n  .SUBCKT PBUF_AMP_TRIMMED inp inn\n.ends\n* .subckt not_this\n"]
} -result {pbuf_core pbuf_amp_trimmed}

test subcircuits-missing {a missing netlist fails} -body {
    trim::subcircuits [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {*missing}

proc subcircuits_of {text} {
    regexp -all -inline -line {^\.subckt \S+} $text
}

test levels-above {the levels above come in only where the netlist does not define them} -body {
    set folder [file join $root cells]
    list [subcircuits_of [trim::cell_text $folder pbuf_trimmed {pbuf_core pbuf_trim}]] \
        [subcircuits_of [trim::cell_text $folder pbuf_trimmed {pbuf_core pbuf_amp_trimmed}]] \
        [trim::cell_text $folder pbuf_trimmed {pbuf_trimmed pbuf_amp_trimmed}]
} -result {{{.subckt pbuf_amp_trimmed} {.subckt pbuf_trimmed}} {{.subckt pbuf_trimmed}} {}}

test levels-above-stray-include {a cell that includes a file outside the cells folder fails} -body {
    write_file cells/top.spice ".include ../models/other.lib\n.subckt top a\n.ends\n"
    trim::cell_text [file join $scratch cells] top {}
} -returnCodes error -match glob -result {top.spice includes ../models/other.lib, which is not a cell of *cells}

test levels-above-missing {a cell file that is missing fails} -body {
    write_file cells/upper.spice ".include lower.spice\n.subckt upper a\n.ends\n"
    trim::cell_text [file join $scratch cells] upper {}
} -returnCodes error -match glob -result {*lower.spice: missing}

cleanupTests
file delete -force $scratch
