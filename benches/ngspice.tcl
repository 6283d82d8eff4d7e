# One ngspice run of a deck in its own folder, failing on any error that the log shows

namespace eval ngspice {}

proc ngspice::run {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is missing"
    }
    set log [file join $folder run.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $folder $deck > $log 2>@1}]} {
        error "$deck: ngspice failed, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "$deck: '$line', see $log"
        }
    }
    return $text
}
