# pbuf_amp layout: the drawn blocks placed as subcells and joined by straight routes

source [file join [file dirname [info script]] common.tcl]

if {![info exists macro]} {
    set macro pbuf_amp
}
set trimmed [expr {$macro eq "pbuf_amp_trimmed"}]

# Lower row, left to right, on the lower channel. A column stacks its
# blocks bottom up, with a named channel between them. FS turns pbuf_ctl's
# inn and inn_gate, and pbuf_trim's drain pins, down to the lower channel.
# R180 turns pbuf_comp so that out1 and out face the middle channel and its
# pins sit by the core.
set lower {
    {pbuf_ref N}
    {pbuf_ctl FS side pbuf_bias N}
    {pbuf_core N}
    {pbuf_comp R180}
}
if {$trimmed} {
    set lower [linsert $lower 0 {pbuf_trim FS}]
}

# Upper row on the middle channel, each over a lower block's centre or pin
set upper {
    pbuf_fold   N {pbuf_core centre}
    pbuf_stage2 N {pbuf_comp out}
}

# Block pins on a net of another name
set renamed {pbuf_core {inn inn_gate}}

# Channel tracks in Metal4, bottom up. Nets in one slot share its height and
# must not overlap along it. In the middle channel the signals run between
# two vss tracks, which part them from the blocks below and the bias lines
# above, and run from ring to ring.
set channels {
    lower  {tail inn_gate}
    side   {vss en}
    middle {vss {out drain_p} drain_n out1 mirror_in vss run run_n vbn vbn_casc vbp vbp_casc vbp_load}
}
if {$trimmed} {
    dict set channels lower {vss drain_p vss drain_n vss tail inn_gate}
}

# Matched nets: their tracks in a channel span one length
set matched {drain_p drain_n}

# The folding nodes: each rises in Metal5 from a core pin straight over the
# core to its own middle track, and drops to a fold pin in Metal3. vss lines
# run beside and between the risers, so both see the same metal.
set pair {
    drain_p {pbuf_core drain_p pbuf_fold drain_p}
    drain_n {pbuf_core drain_n pbuf_fold drain_n}
}

# Metal1 substrate rings, strapped at both ends of a side to the vss ring
# or to the middle channel's vss track
set straps {
    pbuf_core   {bottom ring  top track}
    pbuf_comp   {bottom ring  top track}
    pbuf_fold   {bottom track top ring}
    pbuf_stage2 {bottom track top ring}
}

# Ports on Metal3 at the macro's edge, in the schematic's order. A port
# leaves through the edge that its block pin faces, or along its track.
set ports {inp bottom  inn bottom  out right  vdd top  vss bottom  en left}
if {$trimmed} {
    foreach bit {0 1 2 3 4 5 6} {
        lappend ports trim$bit top
    }
}

# out carries the kick, about 4 mA peak. At the kit's 2 mA/um on Metal3 to
# Metal5 (DC average, technology LEF) that needs 2 um, so out takes 4 um.
# vdd reaches stage2 straight from its port on stage2's own 3 um strap, and
# the vss tracks, straps and rings take 2 um.
set widths {out 4 vss 2}

# Spacing
set block_gap    1.0
set track_width  1.0
set track_space  0.6
set track_margin 0.6
set ring_width   2.0
set ring_space   0.6
set ring_clear   0.6
set pin_depth    1.0
set strap_width  2.0
set strap_inset  3.0
set shield_pitch 3.0

# Orientations as matrices and as Magic's names
set turns {N {1 0 0 1} R180 {-1 0 0 -1} FS {1 0 0 -1}}
set magic_turn {N 0 R180 180 FS v}

proc transform_box {orient dx dy box} {
    global turns
    lassign [dict get $turns $orient] a b c d
    lassign $box x1 y1 x2 y2
    set xs [list [expr {$a * $x1 + $b * $y1}] [expr {$a * $x2 + $b * $y2}]]
    set ys [list [expr {$c * $x1 + $d * $y1}] [expr {$c * $x2 + $d * $y2}]]
    return [list [expr {[tcl::mathfunc::min {*}$xs] + $dx}] [expr {[tcl::mathfunc::min {*}$ys] + $dy}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $dx}] [expr {[tcl::mathfunc::max {*}$ys] + $dy}]]
}

proc width {box} {expr {[lindex $box 2] - [lindex $box 0]}}
proc height {box} {expr {[lindex $box 3] - [lindex $box 1]}}
proc centre {box} {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}

# Box and labelled pins of a leaf as read from its GDS, in its own
# coordinates. setlabel gives a text and a box for each label instance,
# so names repeat there.
proc leaf {cell} {
    load $cell
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area labels
    set pins {}
    foreach text [setlabel text] box [setlabel box] {
        if {![dict exists $pins $text]} {
            dict set pins $text $box
        }
    }
    set layers [setlabel layer]
    select clear
    if {[llength $layers] != [dict size $pins]} {
        error "$cell: [dict size $pins] labels but [llength $layers] layers"
    }
    foreach net [dict keys $pins] layer $layers {
        dict lappend pins $net $layer
    }
    return [dict create box $bounds pins $pins]
}

# Leaves, unchanged, from their GDS
gds readonly true
units microns
set cells [lmap {cell orient where} $upper {set cell}]
foreach column $lower {
    foreach {cell orient channel} $column {
        lappend cells $cell
    }
}
foreach cell $cells {
    gds read $cell.gds
    dict set leaves $cell [leaf $cell]
}

# Placed box and pins of a leaf with its orientation and origin. Each pin
# keeps its own name and gives its box, layer and the net it is on.
proc place_leaf {cell orient origin} {
    global leaves placed renamed
    lassign $origin dx dy
    set pins {}
    dict for {name pin} [dict get $leaves $cell pins] {
        set net $name
        if {[dict exists $renamed $cell $name]} {
            set net [dict get $renamed $cell $name]
        }
        dict set pins $name [list {*}[transform_box $orient $dx $dy [lrange $pin 0 3]] [lindex $pin 4] $net]
    }
    dict set placed $cell [dict create orient $orient origin $origin pins $pins \
        box [transform_box $orient $dx $dy [dict get $leaves $cell box]]]
}

proc turned {cell orient} {
    global leaves
    return [transform_box $orient 0 0 [dict get $leaves $cell box]]
}

proc channel_height {name} {
    global channels widths track_width track_space track_margin
    set height [expr {2 * $track_margin - $track_space}]
    foreach slot [dict get $channels $name] {
        set slot_width 0
        foreach net $slot {
            set slot_width [expr {max($slot_width, [dict exists $widths $net] ? [dict get $widths $net] : $track_width)}]
        }
        set height [expr {$height + $slot_width + $track_space}]
    }
    return $height
}

# Lower row, column by column, each block centred on its column
set ring_inner [expr {2 * $ring_width + $ring_space + $ring_clear}]
dict set channel_bottom lower $ring_inner
set lower_bottom [expr {$ring_inner + [channel_height lower]}]
set x $ring_inner
foreach column $lower {
    set column_width 0
    foreach {cell orient channel} $column {
        set column_width [expr {max($column_width, [width [turned $cell $orient]])}]
    }
    set y $lower_bottom
    set middle [expr {$x + $column_width / 2.0}]
    foreach {cell orient channel} $column {
        set box [turned $cell $orient]
        place_leaf $cell $orient [list [expr {$middle - [centre $box]}] [expr {$y - [lindex $box 1]}]]
        set y [expr {$y + [height $box]}]
        if {$channel ne ""} {
            dict set channel_bottom $channel $y
            set y [expr {$y + [channel_height $channel]}]
        }
    }
    set x [expr {$x + $column_width + $block_gap}]
}

# Middle channel, over the lower blocks that carry upper ones
set middle_bottom 0
foreach {cell orient where} $upper {
    set base [lindex $where 0]
    set middle_bottom [expr {max($middle_bottom, [lindex [dict get $placed $base box] 3])}]
}
dict set channel_bottom middle $middle_bottom
set middle_top [expr {$middle_bottom + [channel_height middle]}]

# Upper row
foreach {cell orient where} $upper {
    lassign $where base anchor
    set box [turned $cell $orient]
    if {$anchor eq "centre"} {
        set x [expr {[centre [dict get $placed $base box]] - [centre $box]}]
    } else {
        set pin [transform_box $orient 0 0 [lrange [dict get $leaves $cell pins $anchor] 0 3]]
        set x [expr {[centre [dict get $placed $base pins $anchor]] - [centre $pin]}]
    }
    place_leaf $cell $orient [list $x [expr {$middle_top - [lindex $box 1]}]]
}

# Macro outline: the rings around every block
set inner_right 0
set inner_top 0
dict for {cell data} $placed {
    lassign [dict get $data box] x1 y1 x2 y2
    if {$x1 < $ring_inner - 1e-6} {
        error "$cell reaches past the lower row's left end"
    }
    set inner_right [expr {max($inner_right, $x2)}]
    set inner_top [expr {max($inner_top, $y2)}]
}
set macro_width [expr {$inner_right + $ring_inner}]
set macro_height [expr {$inner_top + $ring_inner}]

# Instances
cellname create $macro
load $macro
box values 0 0 0 0
dict for {cell data} $placed {
    lassign [dict get $data origin] dx dy
    getcell $cell [dict get $magic_turn [dict get $data orient]] child 0 0 parent [um $dx] [um $dy]
}

# Via stack on a box from one metal up to another
proc stack {box from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect m$level {*}$box
        via via$level {*}$box
    }
    rect m$to {*}$box
}

# Rings: vss outside, vdd inside, the sides in Metal4 and Metal5 joined by
# Via4 at the corners
proc ring {offset} {
    global macro_width macro_height ring_width
    set x1 $offset
    set y1 $offset
    set x2 [expr {$macro_width - $offset}]
    set y2 [expr {$macro_height - $offset}]
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
        top    [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
        left   [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] \
        right  [list [expr {$x2 - $ring_width}] $y1 $x2 $y2]]
    rect m4 {*}[dict get $sides bottom]
    rect m4 {*}[dict get $sides top]
    rect m5 {*}[dict get $sides left]
    rect m5 {*}[dict get $sides right]
    foreach cx [list $x1 [expr {$x2 - $ring_width}]] {
        foreach cy [list $y1 [expr {$y2 - $ring_width}]] {
            via via4 $cx $cy [expr {$cx + $ring_width}] [expr {$cy + $ring_width}]
        }
    }
    return $sides
}

dict set rings vss [ring 0]
dict set rings vdd [ring [expr {$ring_width + $ring_space}]]

# Tracks: channel, net, low and high, bottom up
set tracks {}
dict for {name slots} $channels {
    set y [expr {[dict get $channel_bottom $name] + $track_margin}]
    foreach slot $slots {
        set slot_width 0
        foreach net $slot {
            set net_width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $track_width}]
            set slot_width [expr {max($slot_width, $net_width)}]
            lappend tracks [list $name $net $y [expr {$y + $net_width}]]
        }
        set y [expr {$y + $slot_width + $track_space}]
    }
}

proc level {channel net} {
    global tracks
    foreach track $tracks {
        lassign $track name track_net low high
        if {$name eq $channel && $track_net eq $net} {
            return [list $low $high]
        }
    }
    error "no $net track in the $channel channel"
}

# The edge of its block that a pin sits on
proc edge {cell pin} {
    global placed
    lassign [dict get $placed $cell box] bx1 by1 bx2 by2
    lassign $pin x1 y1 x2 y2
    return [expr {$y1 - $by1 < $by2 - $y2 ? "bottom" : "top"}]
}

# A box that no block but the pin's own overlaps
proc clear {cell box} {
    global placed
    lassign $box x1 y1 x2 y2
    dict for {other data} $placed {
        if {$other eq $cell} continue
        lassign [dict get $data box] bx1 by1 bx2 by2
        if {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} {
            return 0
        }
    }
    return 1
}

# A pin joins a track by a Metal3 stub out of its edge where the track lies
# that way and no other block is in between, else by a Metal5 riser
# straight over the blocks.
proc connect {cell pin low high} {
    lassign $pin x1 y1 x2 y2
    set side [edge $cell $pin]
    set stub [list $x1 [expr {min($y1, $low)}] $x2 [expr {max($y2, $high)}]]
    if {(($side eq "bottom" && $high <= $y1) || ($side eq "top" && $low >= $y2)) && [clear $cell $stub]} {
        rect m3 {*}$stub
        via via3 $x1 $low $x2 $high
    } else {
        stack [list $x1 $y1 $x2 $y2] 3 5
        rect m5 {*}$stub
        via via4 $x1 $low $x2 $high
    }
}

# The track that a pin joins: for a supply the nearest that its edge faces,
# for any other net its only one. The pair's own tracks are left to it.
set own_tracks [lmap {net route} $pair {set net}]
proc track_of {cell net pin} {
    global tracks own_tracks
    lassign $pin x1 y1 x2 y2
    set side [edge $cell $pin]
    set found {}
    foreach track $tracks {
        lassign $track channel track_net low high
        if {$track_net ne $net || ($channel eq "middle" && $net in $own_tracks)} continue
        if {$net in {vdd vss}} {
            set distance [expr {$side eq "bottom" ? $y1 - $high : $low - $y2}]
            if {$distance >= 0 && ($found eq "" || $distance < $best)} {
                set best $distance
                set found [list $track]
            }
        } else {
            lappend found $track
        }
    }
    if {[llength $found] > 1} {
        error "$cell $net: [llength $found] tracks"
    }
    return [lindex $found 0]
}

# Pins to tracks, and each track's extent along its channel
set extent {}
set ring_pins {}
dict for {cell data} $placed {
    dict for {name pin} [dict get $data pins] {
        lassign $pin x1 y1 x2 y2 layer net
        if {$layer ne "metal3"} continue
        set track [track_of $cell $net $pin]
        if {$track eq ""} {
            if {$net in {vdd vss}} {
                lappend ring_pins $cell $net $pin
            }
            continue
        }
        lassign $track channel net low high
        connect $cell $pin $low $high
        set key [list $channel $net $low]
        if {[dict exists $extent $key]} {
            lassign [dict get $extent $key] left right
            set x1 [expr {min($left, $x1)}]
            set x2 [expr {max($right, $x2)}]
        }
        dict set extent $key [list $x1 $x2]
    }
}

# Matched nets span the union of their extents in a channel
foreach channel [dict keys $channels] {
    set keys {}
    dict for {key span} $extent {
        if {[lindex $key 0] eq $channel && [lindex $key 1] in $matched} {
            lappend keys $key
        }
    }
    if {[llength $keys] == 0} continue
    set left [tcl::mathfunc::min {*}[lmap key $keys {lindex [dict get $extent $key] 0}]]
    set right [tcl::mathfunc::max {*}[lmap key $keys {lindex [dict get $extent $key] 1}]]
    foreach key $keys {
        dict set extent $key [list $left $right]
    }
}

# Ports along a track reach the side with a Metal3 pin clear of the via
set pins {}
foreach {net side} $ports {
    if {$side ni {left right}} continue
    foreach track $tracks {
        lassign $track channel track_net low high
        set key [list $channel $net $low]
        if {$track_net ne $net || ![dict exists $extent $key]} continue
        lassign [dict get $extent $key] x1 x2
        if {$side eq "right"} {
            dict set extent $key [list $x1 [expr {$macro_width - $pin_depth}]]
            set cut [list [expr {$macro_width - 2 * $pin_depth}] $low [expr {$macro_width - $pin_depth}] $high]
            set pin [list [expr {$macro_width - $pin_depth}] $low $macro_width $high]
        } else {
            dict set extent $key [list $pin_depth $x2]
            set cut [list $pin_depth $low [expr {2 * $pin_depth}] $high]
            set pin [list 0 $low $pin_depth $high]
        }
        via via3 {*}$cut
        rect m3 [expr {min([lindex $cut 0], [lindex $pin 0])}] $low [expr {max([lindex $cut 2], [lindex $pin 2])}] $high
        dict set pins $net [list {*}$pin m3]
    }
}

# Track metal. The middle vss runs from ring to ring, any other vss from
# the left ring as far as its channel's tracks reach.
set vss_spans {}
foreach track $tracks {
    lassign $track channel net low high
    set key [list $channel $net $low]
    if {$net eq "vss"} {
        set right 0
        dict for {other span} $extent {
            if {[lindex $other 0] eq $channel} {
                set right [expr {max($right, [lindex $span 1])}]
            }
        }
        set sides [expr {$channel eq "middle" ? {left right} : {left}}]
        if {$channel eq "middle"} {
            set right $macro_width
        }
        rect m4 0 $low $right $high
        lappend vss_spans [list $low $high $right]
        foreach side $sides {
            lassign [dict get $rings vss $side] x1 y1 x2 y2
            via via4 $x1 $low $x2 $high
        }
    } elseif {[dict exists $extent $key]} {
        lassign [dict get $extent $key] x1 x2
        rect m4 $x1 $low $x2 $high
    }
}

# Folding nodes and their vss lines over the core
set shields {}
set shield_top 0
foreach {net route} $pair {
    lassign $route from from_pin to to_pin
    lassign [dict get $placed $from pins $from_pin] x1 y1 x2 y2
    lassign [dict get $placed $to pins $to_pin] tx1 ty1 tx2 ty2
    lassign [level middle $net] low high
    stack [list $x1 $y1 $x2 $y2] 3 5
    rect m5 $x1 $y1 $x2 $high
    via via4 $x1 $low $x2 $high
    rect m4 [expr {min($x1, $tx1)}] $low [expr {max($x2, $tx2)}] $high
    rect m3 $tx1 $low $tx2 $ty2
    via via3 $tx1 $low $tx2 $high
    foreach offset [list -$shield_pitch $shield_pitch] {
        set shield [expr {($x1 + $x2) / 2.0 + $offset}]
        if {[lsearch -real $shields $shield] < 0} {
            lappend shields $shield
        }
    }
    set shield_top [expr {max($shield_top, $ty1)}]
}
lassign [dict get $rings vss bottom] rx1 ry1 rx2 ry2
foreach shield $shields {
    set x1 [expr {$shield - $track_width / 2.0}]
    set x2 [expr {$shield + $track_width / 2.0}]
    rect m5 $x1 $ry1 $x2 $shield_top
    via via4 $x1 $ry1 $x2 $ry2
    foreach span $vss_spans {
        lassign $span low high right
        if {$x2 <= $right} {
            via via4 $x1 $low $x2 $high
        }
    }
}

# Supply pins with no track that way run straight out to their own ring
foreach {cell net pin} $ring_pins {
    lassign $pin x1 y1 x2 y2
    set side [edge $cell $pin]
    lassign [dict get $rings $net $side] rx1 ry1 rx2 ry2
    set stub [list $x1 [expr {min($y1, $ry1)}] $x2 [expr {max($y2, $ry2)}]]
    if {![clear $cell $stub]} {
        error "$cell $net: no clear way to the $side ring"
    }
    rect m3 {*}$stub
    via via3 $x1 $ry1 $x2 $ry2
}

# Metal1 rings: a strap at each end of a side, with a via stack up to the
# vss ring or the nearest middle vss track
dict for {cell sides} $straps {
    lassign [dict get $placed $cell box] bx1 by1 bx2 by2
    dict for {side target} $sides {
        set edge [expr {$side eq "bottom" ? $by1 + 0.5 : $by2 - 0.5}]
        if {$target eq "ring"} {
            lassign [dict get $rings vss $side] rx1 low rx2 high
        } else {
            set nearest {}
            foreach track [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $tracks middle] vss] {
                lassign $track channel net track_low track_high
                if {$nearest eq "" || abs($track_low - $edge) < abs([lindex $nearest 0] - $edge)} {
                    set nearest [list $track_low $track_high]
                }
            }
            lassign $nearest low high
        }
        foreach x [list [expr {$bx1 + $strap_inset}] [expr {$bx2 - $strap_inset - $strap_width}]] {
            set x2 [expr {$x + $strap_width}]
            rect m1 $x [expr {min($edge, $low)}] $x2 [expr {max($edge, $high)}]
            stack [list $x $low $x2 $high] 1 4
        }
    }
}

# A block's pin on a net that faces an edge, or nothing
proc facing {cell net side} {
    global placed
    dict for {name pin} [dict get $placed $cell pins] {
        if {[lindex $pin 5] eq $net && [edge $cell $pin] eq $side} {
            return $pin
        }
    }
    return
}

# Ports that leave a block pin straight through the edge it faces
foreach {net side} $ports {
    if {[dict exists $pins $net] || $side ni {top bottom} || $net in {vdd vss}} continue
    dict for {cell data} $placed {
        set pin [facing $cell $net $side]
        if {$pin eq ""} continue
        lassign $pin x1 y1 x2 y2
        if {$side eq "bottom"} {
            set stub [list $x1 0 $x2 $y2]
            dict set pins $net [list $x1 0 $x2 $pin_depth m3]
        } else {
            set stub [list $x1 $y1 $x2 $macro_height]
            dict set pins $net [list $x1 [expr {$macro_height - $pin_depth}] $x2 $macro_height m3]
        }
        if {![clear $cell $stub]} {
            error "$cell $net: no clear way to the $side edge"
        }
        rect m3 {*}$stub
    }
}

# Supply ports: vdd straight over stage2's own strap, so the kick's
# current takes the shortest way, and vss beside the core's strap
lassign [dict get $placed pbuf_stage2 pins vdd] x1 y1 x2 y2
lassign [dict get $rings vdd top] rx1 ry1 rx2 ry2
rect m3 $x1 $ry1 $x2 $macro_height
via via3 $x1 $ry1 $x2 $ry2
dict set pins vdd [list $x1 [expr {$macro_height - $pin_depth}] $x2 $macro_height m3]

set x1 [expr {[lindex [dict get $placed pbuf_core box] 0] + 2 * $strap_inset + $strap_width}]
set x2 [expr {$x1 + $strap_width}]
lassign [dict get $rings vss bottom] rx1 ry1 rx2 ry2
rect m3 $x1 0 $x2 $ry2
via via3 $x1 $pin_depth $x2 $ry2
dict set pins vss [list $x1 0 $x2 $pin_depth m3]

# One thick-oxide region over the whole macro, so that the blocks' own
# regions merge instead of facing each other across the gaps
property MASKHINTS_THKOX [format "0 0 %.3f %.3f" $macro_width $macro_height]

set port_order {}
foreach {net side} $ports {
    if {[dict exists $pins $net]} {
        lappend port_order $net
    } else {
        error "$macro: no pin for $net"
    }
}
label_ports $pins $port_order

# Direction and use of each port, for the LEF
foreach net $port_order {
    switch -glob -- $net {
        out {set class tristate; set use signal}
        vdd {set class inout; set use power}
        vss {set class inout; set use ground}
        default {set class input; set use signal}
    }
    lassign [dict get $pins $net] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area label
    port class $class
    port use $use
}

puts [format "%s size: %.2f x %.2f um, %.0f um2" $macro $macro_width $macro_height \
    [expr {$macro_width * $macro_height}]]
gds write $macro.gds
lef write $macro.lef -hide
quit -noprompt
