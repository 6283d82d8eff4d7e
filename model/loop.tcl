# Loop gain of the pbuf model in Icarus, and its unity crossing

namespace eval loop {
    variable model_folder [file dirname [file normalize [info script]]]
}
source [file join $loop::model_folder .. benches measure.tcl]

# Compile and run model/loop_tb.sv with the given pbuf_amp parameters, in folder
proc loop::run {folder parameters vdd} {
    variable model_folder
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is missing, so the model cannot run"
        }
    }
    file mkdir $folder

    # parameters go in by defparam, so the testbench needs no copy of the list
    set handle [open [file join $folder parameters.sv] w]
    puts $handle "// pbuf_amp parameters for this run, written by model/loop.tcl"
    puts $handle "module fit_parameters;"
    puts $handle "    defparam loop_tb.VDD = $vdd;"
    dict for {name value} $parameters {
        puts $handle "    defparam loop_tb.amp.$name = $value;"
    }
    puts $handle "endmodule"
    close $handle

    set log [file join $folder model.log]
    set image [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -s loop_tb -s fit_parameters -o $image \
            [file join $model_folder pbuf.sv] [file join $model_folder loop_tb.sv] \
            [file join $folder parameters.sv] >& [file join $folder compile.log]}]} {
        error "iverilog failed, see [file join $folder compile.log]"
    }
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        error "vvp failed, see $log"
    }
    return $log
}

# Tones of a loop_tb log as frequency, real and imaginary parts of the loop gain
proc loop::read_tones {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set finished 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tone {
                if {[llength $words] != 4} {
                    error "$path: expected a frequency and two parts in '$line'"
                }
                foreach word [lrange $words 1 end] {
                    if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                        error "$path: not a number in '$line'"
                    }
                }
                if {[llength $rows] > 0 && [lindex $words 1] <= [lindex $rows end 0]} {
                    error "$path: tone frequencies do not rise at '$line'"
                }
                lappend rows [lrange $words 1 end]
            }
            done {
                set finished 1
            }
        }
    }
    if {!$finished} {
        error "$path: the testbench did not finish"
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two tones"
    }
    return $rows
}

# Unity crossing, interpolated on log frequency, and the phase margin there
proc loop::unity {rows} {
    set points [measure::loop_points $rows]

    # above the dominant pole a negative-feedback loop lags by 90 to 180 deg
    lassign [lindex $points 0] frequency gain phase
    if {$phase >= 0 || $phase <= -180} {
        error "loop gain at $frequency Hz has a phase of [format %.1f $phase] deg, so the loop is not negative feedback"
    }
    if {$gain <= 0} {
        error "loop gain is already below 1 at the first tone, $frequency Hz"
    }

    set crossing [measure::unity_crossing $points]
    if {$crossing eq ""} {
        error "loop gain does not fall through 1 by the last tone, [lindex $points end 0] Hz"
    }
    lassign $crossing frequency phase
    return [list $frequency [expr {180 + $phase}]]
}
