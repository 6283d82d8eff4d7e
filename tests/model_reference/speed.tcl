#!/usr/bin/env tclsh
# make model-speed: the same Icarus bench with the old and the new form of the pbuf model, and
# the ratio of their CPU times
#
# usage: tclsh tests/model_reference/speed.tcl FOLDER

set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv folder
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/model_reference/speed.tcl FOLDER"
    exit 1
}
foreach tool {iverilog vvp /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "speed: $tool is missing"
        exit 1
    }
}
file mkdir $folder

# CPU seconds (user and system) of one vvp run, and the line that the bench printed
proc run {name sources defines} {
    global folder root
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set command [list iverilog -g2012 -s speed_tb -o $image {*}$defines]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command >& [file join $folder $name.compile.log]}]} {
        error "$name: iverilog failed, see [file join $folder $name.compile.log]"
    }
    set times [file join $folder $name.time]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times vvp -n $image > $log 2>@1}]} {
        error "$name: vvp failed, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^speed_tb: out from (\S+) to (\S+) V$} $text -> low high]} {
        error "$name: the bench did not finish, see $log"
    }
    set handle [open $times]
    set words [regexp -all -inline {\S+} [read $handle]]
    close $handle
    lassign [lrange $words end-1 end] user system
    if {![string is double -strict $user] || ![string is double -strict $system]} {
        error "$name: no CPU time in $times"
    }
    return [list [expr {$user + $system}] $low $high]
}

if {[catch {
    lassign [run euler {tests/model_reference/pbuf_euler.sv tests/model_reference/speed_tb.sv} {-DEULER}] old_cpu old_low old_high
    lassign [run exact {model/pbuf.sv tests/model_reference/speed_tb.sv} {}] new_cpu new_low new_high
    if {$new_cpu <= 0} {
        error "the new form took no measurable CPU time"
    }
    puts [format "old form (forward Euler, 10 ps): %.2f s CPU, out from %.4f to %.4f V" $old_cpu $old_low $old_high]
    puts [format "new form (model/pbuf.sv): %.2f s CPU, out from %.4f to %.4f V" $new_cpu $new_low $new_high]
    puts [format "ratio: %.1f" [expr {$old_cpu / $new_cpu}]]
} message]} {
    puts stderr "speed: $message"
    exit 1
}
