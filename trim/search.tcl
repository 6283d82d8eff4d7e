#!/usr/bin/env tclsh
# pbuf_trimmed trim search of one mismatch sample at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ngspice.tcl]
source [file join $root trim trim.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set, so there is no corner to run"
        }
    }
    set folder [file join $env(SIGNOFF_DIR) search]
    file mkdir $folder

    # the levels above that the netlist does not hold already
    set defined [trim::subcircuits $env(SIGNOFF_NETLIST)]
    set levels [file join $folder levels.spice]
    set handle [open $levels w]
    puts -nonewline $handle [trim::cell_text [file join $root cells] pbuf_trimmed $defined]
    close $handle
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $levels]

    # code zero and every pin high, for the node sets
    set start [file join $folder start]
    file mkdir $start
    set handle [open [file join $start run.sp] w]
    puts -nonewline $handle [trim::start_deck "pbuf_trimmed operating points at $env(SIGNOFF_CORNER)" $includes]
    close $handle
    ngspice::run $start run.sp
    set buffers [trim::pin_buffers [file join $root cells pbuf_trim.spice] [file join $root cells pbuf_pin.spice]]
    set nodesets [trim::nodesets [trim::read_operating_point [file join $start low.raw]] \
        [trim::read_operating_point [file join $start high.raw]] $buffers]

    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [trim::deck "pbuf_trimmed trim search at $env(SIGNOFF_CORNER)" $includes $nodesets]
    close $handle
    ngspice::run $folder run.sp

    set figures [trim::figures $folder]
    dict with figures {}
    figure level $level
    figure code $code
    figure untrimmed_mv [expr {$untrimmed * 1e3}]
    figure residual_mv [expr {$residual * 1e3}]
    figure trimmed_mv [expr {$trimmed * 1e3}]
}

if {[catch main message]} {
    puts stderr "search: $message"
    exit 1
}
