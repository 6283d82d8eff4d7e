# Trim search of pbuf_trimmed: the deck that searches one sample, and the figures from its log

source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval trim {
    # the search
    variable search_temp 27
    variable search_supply 3.3
    variable search_level 1.9
    variable weights {32 16 8 4 2 1}
    variable largest 63

    # where the found code is held
    variable temps {-40 27 85}
    variable supplies {3.0 3.3 3.6}
    variable levels {1.4 1.9 2.4}

    # a node that moves by more than this between code zero and every pin high is switched
    variable switched_swing 0.5

    # The nearest held visit of the search's own point may differ from the search's own error
    # at the same code by this much at most, and a larger difference means that the sample's
    # mismatch changed in the run. The first visit of each hold agrees within 0.1 nV, while the
    # path's pass through the middle of the grid comes back up to 1 uV off.
    variable held_tolerance 1e-6
}

# ngspice lines that put the code SIGN MAGNITUDE (variables or numbers) on the pins. The
# circuit is reloaded so that its node sets follow the code, which also undoes the search's own
# point, so that is set again. The reload keeps the sample's mismatch, since the seed stays.
proc trim::apply {sign magnitude} {
    set lines [list "alterparam trim_bit6 = $sign"]
    set bit 0
    foreach weight {1 2 4 8 16 32} {
        lappend lines "let bit = floor($magnitude / $weight) - 2 * floor($magnitude / [expr {2 * $weight}])"
        lappend lines "alterparam trim_bit$bit = \$&bit"
        incr bit
    }
    lappend lines reset [search_point]
    return [join $lines \n]
}

# The path of the held code over the grid of supplies and input levels, as {supply level}
# points. It starts and ends at the search's own point and moves one of the two at a time, so
# a DC sweep along it carries each solution on to the next. An operating point taken afresh
# away from the node sets needs gmin stepping on the extracted blocks, some 2,000 iterations,
# and a step along the path about 10.
proc trim::hold_path {} {
    variable search_supply
    variable search_level
    variable supplies
    variable levels

    set points [list [list $search_supply $search_level]]
    set forward 1
    foreach supply [lsort -real $supplies] {
        set row [lsort -real $levels]
        if {!$forward} {
            set row [lreverse $row]
        }
        set forward [expr {!$forward}]
        foreach level $row {
            lappend points [list $supply $level]
        }
    }
    lappend points [list $search_supply $search_level]

    set path {}
    foreach point $points {
        if {[llength $path]} {
            lassign [lindex $path end] last_supply last_level
            lassign $point supply level
            if {$supply != $last_supply && $level != $last_level} {
                lappend path [list $last_supply $level]
            }
        }
        lappend path $point
    }
    return $path
}

# pwl pairs of the path step and one coordinate of the path (0 supply, 1 level) less its
# value at the search's own point
proc trim::path_pwl {path index} {
    set origin [lindex $path 0 $index]
    set pairs {}
    set step 0
    foreach point $path {
        lappend pairs $step [format %.4g [expr {[lindex $point $index] - $origin}]]
        incr step
    }
    return [join $pairs ", "]
}

# The control lines that set the search's own point
proc trim::search_point {} {
    variable search_temp
    variable search_supply
    variable search_level
    return "option temp=$search_temp
alter Vdd dc = $search_supply
alter Vsrc dc = $search_level"
}

# The follower with its pins on sources that copy vdd through a gain of trim_bit0 to trim_bit6
# (0 or 1), node sets given as {node value ...}, and the start of the control block
proc trim::circuit {title includes nodesets} {
    set text "* $title\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    foreach {node value} $nodesets {
        append text ".nodeset v($node)=$value\n"
    }
    set path [hold_path]
    append text "
Vdd vdd_base 0 {vdd}
Edd vdd vdd_base supply_step 0 1
Bsupply_step supply_step 0 v = pwl(v(path), [path_pwl $path 0])
Vsrc src_base 0 1.9
Esrc src src_base level_step 0 1
Blevel_step level_step 0 v = pwl(v(path), [path_pwl $path 1])
Vpath path 0 0
Btemperature temperature 0 v = temper
"
    append text {Rsrc src in 1k
Cpin in 0 2p
Xdut in out vdd 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 trim6 pbuf_trimmed
Cload out 0 5p
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=0 trim_bit5=0 trim_bit6=0
Etrim0 trim0 0 vdd 0 {trim_bit0}
Etrim1 trim1 0 vdd 0 {trim_bit1}
Etrim2 trim2 0 vdd 0 {trim_bit2}
Etrim3 trim3 0 vdd 0 {trim_bit3}
Etrim4 trim4 0 vdd 0 {trim_bit4}
Etrim5 trim5 0 vdd 0 {trim_bit5}
Etrim6 trim6 0 vdd 0 {trim_bit6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
}
    return $text
}

# The deck of the two operating points at the search's own point, code zero into low.raw and
# every pin high into high.raw. Each starts from nothing, so the second one is not steered by
# the first one's pin buffers.
proc trim::start_deck {title includes} {
    set text [circuit $title $includes {}]
    set high {}
    foreach bit {0 1 2 3 4 5 6} {
        lappend high "alter Etrim$bit gain = 1"
    }
    append text "
[search_point]
set filetype=ascii
op
write low.raw all
[join $high \n]
op
write high.raw all
.endc

.end
"
    return $text
}

# The node voltages of an ascii raw file of one operating point, as {node value ...}, without
# the devices' internal nodes
proc trim::read_operating_point {path} {
    set lines [split [measure::read_text $path] \n]

    set first [lsearch -exact $lines "Variables:"]
    set values_at [lsearch -exact $lines "Values:"]
    if {$first < 0 || $values_at < $first} {
        error "$path: no variables and values"
    }
    set names {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$values_at - 1}]] {
        lassign [regexp -all -inline {\S+} $line] index name kind
        lappend names $name $kind
    }
    set numbers [lrange [regexp -all -inline {\S+} [join [lrange $lines [expr {$values_at + 1}] end] " "]] 1 end]
    if {[llength $numbers] != [llength $names] / 2} {
        error "$path: [llength $numbers] values for [expr {[llength $names] / 2}] variables"
    }
    set nodes {}
    foreach {name kind} $names value $numbers {
        if {![string is double -strict $value]} {
            error "$path: not a number for $name"
        }
        if {$kind eq "voltage" && [regexp {^v\(([^#]+)\)$} $name -> node]} {
            lappend nodes $node $value
        }
    }
    if {[llength $nodes] == 0} {
        error "$path: no node voltages"
    }
    return $nodes
}

# The deck: the includes, the follower with its pins on sources, and the control block that
# searches at 27 C and 3.3 V and then holds the code over temperature, supply and input.
# Every search point echoes 'trim search SIGN MAGNITUDE ERROR', the search ends with
# 'trim code SIGN MAGNITUDE', and the held code leaves hold_TEMP.dat for each temperature
# other than the search's own (path step, temperature, vdd, src, in, out).
# Node sets that follow the code start every analysis close to its answer. Without them an
# operating point starts from zero and needs some 1,600 iterations of gmin stepping on the
# extracted blocks, and with node sets from code zero alone a trial code still needs it
# wherever its pin buffers flip. With them each point takes 13 to 19 iterations, and the
# reload that a new code needs takes about 1 s, as long as some 50 iterations.
proc trim::deck {title includes {nodesets {}}} {
    variable search_temp
    variable weights
    variable largest
    variable temps

    set text [circuit $title $includes $nodesets]
    set last [expr {[llength [hold_path]] - 1}]
    set holds {}
    foreach temp $temps {
        if {$temp == $search_temp} {
            continue
        }
        lappend holds "dc Vpath 0 $last 1 TEMP $search_temp $temp [expr {$temp - $search_temp}]"
        lappend holds "wrdata hold_$temp.dat v(temperature) v(vdd) v(src) v(in) v(out)"
    }
    append text "
* search
[search_point]
op
let error = v(out) - v(in)
echo trim search 0 0 \$&error
set start = \"\$&error\"
set found = \"\$&error\"

* out above in wants current into drain_p, the negative sign
set sign = 0
if \$start > 0
  set sign = 1
end
set magnitude = 0

* keep each bit while out - in keeps the sign it had at code zero
foreach weight $weights
  let next = \$magnitude + \$weight
  set trial = \"\$&next\"
[trim::apply {$sign} {$trial}]
  op
  let error = v(out) - v(in)
  echo trim search \$sign \$trial \$&error
  set trial_error = \"\$&error\"
  if error * \$start > 0
    set magnitude = \$trial
    set found = \$trial_error
  end
end

* the level found lies a whole step short of the crossing at most, so try the next one too
if \$magnitude < $largest
  let next = \$magnitude + 1
  set trial = \"\$&next\"
[trim::apply {$sign} {$trial}]
  op
  let error = v(out) - v(in)
  echo trim search \$sign \$trial \$&error
  if abs(error) < abs(\$found)
    set magnitude = \$trial
  end
end
echo trim code \$sign \$magnitude

* hold, along the path out and back from the search's own point, each temperature reached
* from the search's own one; the circuit holds the code already where it was the last one tried
if \$magnitude <> \$trial
[trim::apply {$sign} {$magnitude}]
end
[join $holds \n]
.endc

.end
"
    return $text
}

# The pin buffers of pbuf_trim's schematic as {instance bit nets ...}: each pbuf_pin instance
# (in lower case, as ngspice names it), the bit of the trim pin on its pin port, and its nets.
# These are the nets on its pin and output ports and every net inside pbuf_trim on the drain
# or source of a MOS device that its outputs alone gate (a unit source behind its switch).
proc trim::pin_buffers {trim_path pin_path} {
    set pin_text [measure::read_text $pin_path]
    if {![regexp -line -nocase {^\.subckt\s+pbuf_pin\s+(.*)$} $pin_text -> ports]} {
        error "$pin_path: no .subckt pbuf_pin"
    }
    set ports [string tolower $ports]
    foreach port {pin on off} {
        if {[lsearch -exact $ports $port] < 0} {
            error "$pin_path: pbuf_pin has no port $port"
        }
    }

    set trim_text [measure::read_text $trim_path]
    if {![regexp -line -nocase {^\.subckt\s+pbuf_trim\s+(.*)$} $trim_text -> trim_ports]} {
        error "$trim_path: no .subckt pbuf_trim"
    }
    set trim_ports [string tolower $trim_ports]

    # buffers, and the MOS devices as {drain gate source}
    set bits {}
    set owned {}
    set devices {}
    foreach line [split $trim_text \n] {
        set words {}
        foreach word [regexp -all -inline {\S+} [string tolower $line]] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {[regexp {mos$} $cell] && [llength $nets] == 4} {
            lappend devices [lrange $nets 0 2]
        }
        if {$cell ne "pbuf_pin"} {
            continue
        }
        set instance [lindex $words 0]
        if {[llength $nets] != [llength $ports]} {
            error "$trim_path: $instance has [llength $nets] nets for the [llength $ports] ports of pbuf_pin"
        }
        set pin [lindex $nets [lsearch -exact $ports pin]]
        if {![regexp {^trim(\d+)$} $pin -> bit]} {
            error "$trim_path: $instance reads $pin, not a trim pin"
        }
        dict set bits $instance $bit
        foreach port {pin on off} {
            dict lappend owned $instance [lindex $nets [lsearch -exact $ports $port]]
        }
    }
    if {[dict size $bits] == 0} {
        error "$trim_path: no pbuf_pin instance"
    }

    # nets inside pbuf_trim that one buffer's outputs switch
    set gates {}
    dict for {instance nets} $owned {
        lassign $nets pin on off
        foreach net [list $on $off] {
            dict set gates $net $instance
        }
    }
    set switched {}
    foreach device $devices {
        lassign $device drain gate source
        if {![dict exists $gates $gate]} {
            continue
        }
        foreach net [list $drain $source] {
            if {[lsearch -exact $trim_ports $net] < 0 && ![dict exists $gates $net]} {
                dict lappend switched $net [dict get $gates $gate]
            }
        }
    }
    dict for {net instances} $switched {
        set instances [lsort -unique $instances]
        if {[llength $instances] == 1} {
            dict lappend owned [lindex $instances 0] $net
        }
    }

    set buffers {}
    dict for {instance bit} $bits {
        lappend buffers $instance $bit [dict get $owned $instance]
    }
    return $buffers
}

# The bit of the pin buffer that a node belongs to, or "" for none. The node lies inside the
# buffer's instance or is one of its nets, named either way that a netlist can give it:
# hierarchical (xtrim.xpin3.p_mid) or flattened by the extraction (xtrim_xpin3_p_mid).
proc trim::node_bit {node buffers} {
    foreach {instance bit nets} $buffers {
        if {[regexp "(^|\[._\])[string map {. \\.} $instance]\[._\]" $node]} {
            return $bit
        }
        foreach net $nets {
            if {[regexp "(^|\[._\])[string map {. \\.} $net]\$" $node]} {
                return $bit
            }
        }
    }
    return ""
}

# Node sets that follow the code, as {node value ...}, from the operating points at code zero
# (low) and with every pin high (high), both as {node value ...}. A switched node takes its low
# value plus its pin's bit times the change, and every other node its low value. A switched
# node that belongs to no pin buffer fails, since neither its low value nor none at all keeps
# the trial codes out of gmin stepping, and so does a pin that owns no switched node.
proc trim::nodesets {low high buffers} {
    variable switched_swing
    set nodesets {}
    set owned {}
    foreach {node value} $low {
        if {![dict exists $high $node]} {
            error "no value for $node with every pin high"
        }
        set change [expr {[dict get $high $node] - $value}]
        if {abs($change) <= $switched_swing} {
            lappend nodesets $node $value
            continue
        }
        set bit [node_bit $node $buffers]
        if {$bit eq ""} {
            error "$node moves by [format %.3g $change] V with every pin high but belongs to no pin buffer"
        }
        lappend nodesets $node [format "{%.12g + trim_bit%d * %.12g}" $value $bit $change]
        dict set owned $bit 1
    }
    foreach {instance bit nets} $buffers {
        if {![dict exists $owned $bit]} {
            error "no switched node belongs to $instance, the buffer of trim$bit"
        }
    }
    return $nodesets
}

# The subcircuits that a netlist defines, in lower case
proc trim::subcircuits {path} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [measure::read_text $path]] {
        lappend names [string tolower $name]
    }
    return $names
}

# The text of the cell NAME from FOLDER/NAME.spice with the cells that it includes written in,
# leaving out every cell in DEFINED (names in lower case), so that a level above that the
# netlist already holds is not defined twice
proc trim::cell_text {folder name defined} {
    if {[lsearch -exact $defined [string tolower $name]] >= 0} {
        return ""
    }
    set text ""
    foreach line [split [measure::read_text [file join $folder $name.spice]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            if {[file dirname $path] ne "." || [file extension $path] ne ".spice"} {
                error "$name.spice includes $path, which is not a cell of $folder"
            }
            append text [cell_text $folder [file rootname $path] $defined]
            continue
        }
        append text $line \n
    }
    return $text
}

# The trim lines of a log: the search as {sign magnitude error} and the code as
# {sign magnitude}, each checked for shape and numbers
proc trim::read_log {path} {
    set lines [split [measure::read_text $path] \n]

    set search {}
    set code {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "trim"} {
            continue
        }
        set kind [lindex $words 1]
        set values [lrange $words 2 end]
        set counts {search 3 code 2}
        if {![dict exists $counts $kind] || [llength $values] != [dict get $counts $kind]} {
            error "$path: unreadable line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path: not a number in '$line'"
            }
        }
        if {$kind eq "search"} {
            lappend search $values
        } elseif {$code ne ""} {
            error "$path: two code lines"
        } else {
            set code $values
        }
    }
    if {[llength $search] == 0} {
        error "$path: no search"
    }
    if {$code eq ""} {
        error "$path: the search did not end"
    }
    return [list $search $code]
}

# The rows of every hold table of a run folder, one for each temperature other than the
# search's own: path step, temperature, vdd, src, in, out
proc trim::hold_rows {folder} {
    variable search_temp
    variable temps
    set rows {}
    foreach temp $temps {
        if {$temp != $search_temp} {
            lappend rows {*}[measure::read_table [file join $folder hold_$temp.dat] 6]
        }
    }
    return $rows
}

# The held points of a run folder as {temp supply input error}, one for each point of the grid.
# The path passes some points twice and the search's own temperature once a table, and such a
# point keeps its larger abs(out - in).
proc trim::read_hold {folder} {
    variable temps
    variable supplies
    variable levels
    set points {}
    foreach row [hold_rows $folder] {
        lassign $row step held supply level vin vout
        set key [format "%g %.2f %.2f" [expr {round($held)}] $supply $level]
        set error [expr {$vout - $vin}]
        if {[dict exists $points $key] && abs([lindex [dict get $points $key] 3]) >= abs($error)} {
            continue
        }
        dict set points $key [list [expr {round($held)}] $supply $level $error]
    }
    foreach temp $temps {
        foreach supply $supplies {
            foreach level $levels {
                set key [format "%g %.2f %.2f" $temp $supply $level]
                if {![dict exists $points $key]} {
                    error "$folder: no held point at $temp C, $supply V and $level V"
                }
            }
        }
    }
    if {[dict size $points] != [llength $temps] * [llength $supplies] * [llength $levels]} {
        error "$folder: held points off the grid"
    }
    return [dict values $points]
}

# out - in at every visit of the search's own point in the hold tables of a run folder
proc trim::held_at_search {folder} {
    variable search_temp
    variable search_supply
    variable search_level
    set visits {}
    foreach row [hold_rows $folder] {
        lassign $row step held supply level vin vout
        if {abs($held - $search_temp) < 0.5 && abs($supply - $search_supply) < 1e-6 && abs($level - $search_level) < 1e-6} {
            lappend visits [expr {$vout - $vin}]
        }
    }
    return $visits
}

# Successive approximation over the magnitude bits on the sign of out - in, then the neighbour
# comparison, replayed from the errors of the search lines. Returns {sign magnitude} and fails
# where the log tried another code than the search would have.
proc trim::replay {search} {
    variable weights
    variable largest
    set lines $search
    set next_line {
        if {[llength $lines] == 0} {
            error "the search stops early"
        }
        set lines [lassign $lines line]
    }

    eval $next_line
    lassign $line sign magnitude start
    if {$sign != 0 || $magnitude != 0} {
        error "the search does not start at code zero"
    }
    set sign [expr {$start > 0 ? 1 : 0}]
    set magnitude 0
    set found $start
    foreach weight $weights {
        eval $next_line
        lassign $line trial_sign trial error
        if {$trial_sign != $sign || $trial != $magnitude + $weight} {
            error "the search tried $trial_sign $trial where $sign [expr {$magnitude + $weight}] was due"
        }
        if {$error * $start > 0} {
            set magnitude $trial
            set found $error
        }
    }
    if {$magnitude < $largest} {
        eval $next_line
        lassign $line trial_sign trial error
        if {$trial_sign != $sign || $trial != $magnitude + 1} {
            error "the neighbour tried is $trial_sign $trial, not $sign [expr {$magnitude + 1}]"
        }
        if {abs($error) < abs($found)} {
            set magnitude $trial
        }
    }
    if {[llength $lines] > 0} {
        error "the search tried [llength $lines] more codes than it needs"
    }
    return [list $sign $magnitude]
}

# Figures of one sample: the level (positive raises out), the code on trim6 to trim0, out - in
# at code zero, the residual at the search's own point and the largest held abs(out - in), in V
proc trim::figures {folder} {
    variable search_temp
    variable search_supply
    variable search_level
    variable held_tolerance
    set path [file join $folder run.log]
    lassign [read_log $path] search code
    if {[catch {replay $search} replayed]} {
        error "$path: $replayed"
    }
    lassign $code sign magnitude
    if {$replayed ne [list [expr {int($sign)}] [expr {int($magnitude)}]]} {
        error "$path: the search ended on $sign $magnitude, but its own errors lead to $replayed"
    }
    set sign [expr {int($sign)}]
    set magnitude [expr {int($magnitude)}]

    set hold [read_hold $folder]
    set residual ""
    set largest 0.0
    foreach point $hold {
        lassign $point temp supply level error
        set largest [expr {max($largest, abs($error))}]
        if {$temp == $search_temp && abs($supply - $search_supply) < 1e-6 && abs($level - $search_level) < 1e-6} {
            set residual [expr {abs($error)}]
        }
    }
    if {$residual eq ""} {
        error "$folder: the code was not held at the search's own point"
    }

    # held against searched at the same code, by the nearest visit of the search's own point
    foreach line $search {
        lassign $line line_sign line_magnitude error
        if {$line_magnitude == $magnitude && ($magnitude == 0 || $line_sign == $sign)} {
            set searched $error
        }
    }
    set nearest ""
    foreach held [held_at_search $folder] {
        if {$nearest eq "" || abs($held - $searched) < abs($nearest - $searched)} {
            set nearest $held
        }
    }
    if {abs($nearest - $searched) > $held_tolerance} {
        error "$folder: the held code leaves [format %.4g $nearest] V at the search's own point, where the search saw [format %.4g $searched] V"
    }
    return [dict create \
        level [expr {$sign ? -$magnitude : $magnitude}] \
        code [expr {64 * $sign + $magnitude}] \
        untrimmed [lindex $search 0 2] \
        residual $residual \
        trimmed $largest]
}
