# reStructuredText pieces for the generated documents

namespace eval rst {
    # How the loop benches and the model's comparison read the loop gain, said once in the
    # sentence that introduces each table of their margins
    variable series_reading "read with a source in series between out and inn, which reads the margin several degrees high, because the pair's gate on inn loads out near the crossing"
}

proc rst::slurp {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Simple table, each column as wide as its widest cell
proc rst::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule [join [lmap cell $header width $widths {format %-*s $width $cell}] " "] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] " "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc rst::heading {text {mark -}} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# Figures of a signoff sim log, from the bench's own line 'BENCH CORNER: name=value, ...'
proc rst::bench_line {path bench corner} {
    set text [slurp $path]
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> line]} {
        error "$path: no figure line, so the run gave no figures"
    }
    set result {}
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable figure '$pair'"
        }
        dict set result $name $value
    }
    return $result
}

# Every "name = value" line that a bench printed at one corner of a signoff sim folder
proc rst::figures {run bench corner} {
    set folder [file join $run spec $bench $corner]
    set log [file join $folder [expr {$bench eq "model" ? "command.log" : "post.log"}]]
    set values {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$log: '$line' is not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc rst::figure {run bench corner name} {
    set values [figures $run $bench $corner]
    if {![dict exists $values $name]} {
        error "$bench at $corner in $run printed no $name"
    }
    return [dict get $values $name]
}

# Day of a run, from the time its file was written
proc rst::day {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}
