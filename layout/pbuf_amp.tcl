# pbuf_amp layout: the drawn blocks placed as subcells and joined by straight routes

source [file join [file dirname [info script]] common.tcl]

if {![info exists macro]} {
    set macro pbuf_amp
}

# Lower row, left to right, on the lower channel. R180 turns pbuf_comp so
# that out1 and out face the middle channel and its pins sit next to the core.
set lower {
    pbuf_ref  N
    pbuf_bias N
    pbuf_core N
    pbuf_comp R180
}

# Upper row on the middle channel, each over a lower block's centre or pin
set upper {
    pbuf_fold   N {pbuf_core centre}
    pbuf_stage2 N {pbuf_comp out}
}

# Channel tracks in Metal4, bottom up. Nets in one slot share its height and
# must not overlap along it. vss parts the signals from the bias lines.
set channels {
    lower  {tail}
    middle {out {out1 vbn} {mirror_in run} vss vbn_casc vbp vbp_casc vbp_load run_n}
}

# The folding nodes rise from the core's pins to the fold's in Metal5 over
# the core, each between two vss lines, so both see the same metal.
set pair {pbuf_core pbuf_fold drain_p drain_n}

# Metal1 substrate rings: strapped at both ends of a side to the vss ring or
# to the middle channel's vss track
set straps {
    pbuf_core   {bottom ring  top track}
    pbuf_comp   {bottom ring  top track}
    pbuf_fold   {bottom track top ring}
    pbuf_stage2 {bottom track top ring}
}

# Ports on Metal3 at the macro's edge, in the schematic's order
set ports {inp bottom  inn top  out right  vdd top  vss bottom  en top}

# out carries the kick, about 4 mA peak. At the kit's 2 mA/um on Metal3 to
# Metal5 (DC average, technology LEF) that needs 2 um, so out and the
# supply straps take twice that or more.
set widths {out 4 vss 2 vdd 2}

# Spacing
set block_gap     1.0
set track_width   1.0
set track_space   0.8
set track_margin  1.0
set ring_width    2.0
set ring_space    0.6
set ring_clear    0.6
set pin_depth     1.0
set strap_width   2.0
set strap_inset   3.0
set shield_pitch  3.0

# Placement transforms: orientation, then the child's point at the parent's
set turns {N {1 0 0 1} R180 {-1 0 0 -1} FS {1 0 0 -1} FN {-1 0 0 1}}
set magic_turn {N 0 R180 180 FS v FN h}

proc transform {orient x y} {
    global turns
    lassign [dict get $turns $orient] a b c d
    return [list [expr {$a * $x + $b * $y}] [expr {$c * $x + $d * $y}]]
}

proc transform_box {orient dx dy box} {
    lassign $box x1 y1 x2 y2
    lassign [transform $orient $x1 $y1] ax ay
    lassign [transform $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
        [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]]
}

# Box and labelled pins of a leaf read from its GDS, in its own coordinates.
# setlabel lists a text and box for each label's instance, so names repeat.
proc leaf {cell} {
    load $cell
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area labels
    set pins {}
    set names {}
    foreach text [setlabel text] box [setlabel box] {
        if {$text ni $names} {
            lappend names $text
            dict set pins $text [list {*}$box]
        }
    }
    set layers [setlabel layer]
    select clear
    if {[llength $layers] != [llength $names]} {
        error "$cell: [llength $names] labels but [llength $layers] layers"
    }
    foreach name $names layer $layers {
        dict lappend pins $name $layer
    }
    return [dict create box $bounds pins $pins]
}

proc width {box} {expr {[lindex $box 2] - [lindex $box 0]}}
proc height {box} {expr {[lindex $box 3] - [lindex $box 1]}}

# Leaves, unchanged, from their GDS
gds readonly true
units microns
set cells [concat [dict keys $lower] [lmap {name orient where} $upper {set name}]]
foreach cell $cells {
    gds read $cell.gds
    dict set leaves $cell [leaf $cell]
}

# Lower row. Each block's local box is turned first, so x and y are those
# of its placed lower left corner.
set ring_inner [expr {2 * $ring_width + $ring_space + $ring_clear}]
foreach {cell orient} $lower {
    dict set orients $cell $orient
    set turned [transform_box $orient 0 0 [dict get $leaves $cell box]]
    dict set turned_box $cell $turned
}

proc channel_height {slots} {
    global widths track_width track_space track_margin
    set height [expr {2 * $track_margin - $track_space}]
    foreach slot $slots {
        set width 0
        foreach net $slot {
            set width [expr {max($width, [dict exists $widths $net] ? [dict get $widths $net] : $track_width)}]
        }
        set height [expr {$height + $width + $track_space}]
    }
    return $height
}

set lower_bottom [expr {$ring_inner + [channel_height [dict get $channels lower]]}]
set x $ring_inner
foreach {cell orient} $lower {
    set turned [dict get $turned_box $cell]
    dict set origin $cell [list [expr {$x - [lindex $turned 0]}] [expr {$lower_bottom - [lindex $turned 1]}]]
    set x [expr {$x + [width $turned] + $block_gap}]
}
set inner_right [expr {$x - $block_gap}]

# Placed box and pins
proc place_leaf {cell} {
    global leaves orients origin placed
    set orient [dict get $orients $cell]
    lassign [dict get $origin $cell] dx dy
    set box [transform_box $orient $dx $dy [dict get $leaves $cell box]]
    set pins {}
    dict for {net pin} [dict get $leaves $cell pins] {
        lassign $pin x1 y1 x2 y2 layer
        dict set pins $net [list {*}[transform_box $orient $dx $dy [list $x1 $y1 $x2 $y2]] $layer]
    }
    dict set placed $cell [dict create box $box pins $pins]
}

foreach {cell orient} $lower {
    place_leaf $cell
}

# Middle channel over the lower blocks that carry upper ones
set middle_bottom 0
foreach {cell orient where} $upper {
    lassign $where base
    set middle_bottom [expr {max($middle_bottom, [lindex [dict get $placed $base box] 3] + $block_gap)}]
}
set middle_top [expr {$middle_bottom + [channel_height [dict get $channels middle]]}]

# Upper row
foreach {cell orient where} $upper {
    lassign $where base anchor
    dict set orients $cell $orient
    set turned [transform_box $orient 0 0 [dict get $leaves $cell box]]
    set base_box [dict get $placed $base box]
    if {$anchor eq "centre"} {
        set x [expr {([lindex $base_box 0] + [lindex $base_box 2]) / 2.0}]
        set own [expr {([lindex $turned 0] + [lindex $turned 2]) / 2.0}]
    } else {
        lassign [dict get $placed $base pins $anchor] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        lassign [transform_box $orient 0 0 [lrange [dict get $leaves $cell pins $anchor] 0 3]] x1 y1 x2 y2
        set own [expr {($x1 + $x2) / 2.0}]
    }
    dict set origin $cell [list [expr {$x - $own}] [expr {$middle_top - [lindex $turned 1]}]]
    place_leaf $cell
}

# Macro outline: the ring around every block
set inner_top 0
set inner_left $ring_inner
dict for {cell data} $placed {
    lassign [dict get $data box] x1 y1 x2 y2
    set inner_top [expr {max($inner_top, $y2)}]
    set inner_left [expr {min($inner_left, $x1)}]
    set inner_right [expr {max($inner_right, $x2)}]
}
set shift [expr {$ring_inner - $inner_left}]
set macro_width [expr {$inner_right + $shift + $ring_inner}]
set macro_height [expr {$inner_top + $ring_inner}]
if {abs($shift) > 1e-6} {
    error "an upper block reaches past the lower row's left end"
}

# Instances
cellname create $macro
load $macro
box values 0 0 0 0
dict for {cell data} $placed {
    lassign [dict get $origin $cell] dx dy
    getcell $cell [dict get $magic_turn [dict get $orients $cell]] child 0 0 parent [um $dx] [um $dy]
}

# Ring: vss outside, vdd inside, sides in Metal4 and Metal5 with Via4 at
# the corners. Returns each side's box.
proc ring {net offset} {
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
    foreach corner [list [list $x1 $y1] [list [expr {$x2 - $ring_width}] $y1] \
        [list $x1 [expr {$y2 - $ring_width}]] [list [expr {$x2 - $ring_width}] [expr {$y2 - $ring_width}]]] {
        lassign $corner cx cy
        via via4 $cx $cy [expr {$cx + $ring_width}] [expr {$cy + $ring_width}]
    }
    return $sides
}

dict set rings vss [ring vss 0]
dict set rings vdd [ring vdd [expr {$ring_width + $ring_space}]]

# Channel tracks: slot heights bottom up, then each net's extent
proc track_levels {name bottom} {
    global channels widths track_width track_space track_margin
    set y [expr {$bottom + $track_margin}]
    set levels {}
    foreach slot [dict get $channels $name] {
        set slot_width 0
        foreach net $slot {
            set net_width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $track_width}]
            set slot_width [expr {max($slot_width, $net_width)}]
            dict set levels $net [list $y [expr {$y + $net_width}]]
        }
        set y [expr {$y + $slot_width + $track_space}]
    }
    return $levels
}

set levels [dict merge [track_levels lower $ring_inner] [track_levels middle $middle_bottom]]

# Via stack on a box from one metal up to another
proc stack {box from to} {
    lassign $box x1 y1 x2 y2
    for {set level $from} {$level < $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        via via$level $x1 $y1 $x2 $y2
    }
    rect m$to $x1 $y1 $x2 $y2
}

set extent {}
set joins {}
foreach {cell data} $placed {
    dict for {net pin} [dict get $data pins] {
        if {[dict exists $levels $net] && $net ni {vss vdd}} {
            lappend joins $cell $net $pin
        }
    }
}

# Which edge a pin sits on
proc edge {cell pin} {
    global placed
    lassign [dict get $placed $cell box] bx1 by1 bx2 by2
    lassign $pin x1 y1 x2 y2
    return [expr {$y1 - $by1 < $by2 - $y2 ? "bottom" : "top"}]
}

foreach {cell net pin} $joins {
    lassign $pin x1 y1 x2 y2
    lassign [dict get $levels $net] low high
    set side [edge $cell $pin]
    if {$side eq "bottom" && $high <= $y1} {
        rect m3 $x1 $low $x2 $y2
        via via3 $x1 $low $x2 $high
    } elseif {$side eq "top" && $low >= $y2} {
        rect m3 $x1 $y1 $x2 $high
        via via3 $x1 $low $x2 $high
    } else {
        stack [list $x1 $y1 $x2 $y2] 3 5
        rect m5 $x1 [expr {min($y1, $low)}] $x2 [expr {max($y2, $high)}]
        via via4 $x1 $low $x2 $high
    }
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] left right
        dict set extent $net [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    } else {
        dict set extent $net [list $x1 $x2]
    }
}

# Ports on a side leave along their track
set pins {}
foreach {net side} $ports {
    if {$side in {left right} && [dict exists $extent $net]} {
        lassign [dict get $extent $net] left right
        lassign [dict get $levels $net] low high
        if {$side eq "right"} {
            dict set extent $net [list $left $macro_width]
            set pin_box [list [expr {$macro_width - $pin_depth}] $low $macro_width $high]
        } else {
            dict set extent $net [list 0 $right]
            set pin_box [list 0 $low $pin_depth $high]
        }
        rect m3 {*}$pin_box
        via via3 {*}$pin_box
        dict set pins $net [list {*}$pin_box m3]
    }
}

# The vss track runs from ring to ring
dict set extent vss [list 0 $macro_width]
foreach side {left right} {
    lassign [dict get $rings vss $side] x1 y1 x2 y2
    lassign [dict get $levels vss] low high
    via via4 $x1 $low $x2 $high
}

dict for {net span} $extent {
    lassign $span left right
    lassign [dict get $levels $net] low high
    rect m4 $left $low $right $high
}

# Folding nodes and their vss lines over the core
lassign $pair from to
set shields {}
foreach net [lrange $pair 2 end] {
    lassign [dict get $placed $from pins $net] x1 y1 x2 y2
    lassign [dict get $placed $to pins $net] tx1 ty1 tx2 ty2
    stack [list $x1 $y1 $x2 $y2] 3 5
    rect m5 $x1 $y1 $x2 $ty2
    stack [list $tx1 $ty1 $tx2 $ty2] 3 4
    rect m4 [expr {min($x1, $tx1)}] $ty1 [expr {max($x2, $tx2)}] $ty2
    via via4 $x1 $ty1 $x2 $ty2
    set middle [expr {($x1 + $x2) / 2.0}]
    foreach offset [list -$shield_pitch $shield_pitch] {
        set shield [expr {$middle + $offset}]
        if {[lsearch -real $shields $shield] < 0} {
            lappend shields $shield
        }
    }
}
set shield_top [lindex [dict get $placed $to box] 1]
lassign [dict get $rings vss bottom] rx1 ry1 rx2 ry2
lassign [dict get $levels vss] low high
foreach shield $shields {
    set x1 [expr {$shield - $track_width / 2.0}]
    set x2 [expr {$shield + $track_width / 2.0}]
    rect m5 $x1 $ry1 $x2 $shield_top
    via via4 $x1 $ry1 $x2 $ry2
    via via4 $x1 $low $x2 $high
}

# Supply pins in Metal3 run straight out to their own ring
dict for {cell data} $placed {
    dict for {net pin} [dict get $data pins] {
        lassign $pin x1 y1 x2 y2 layer
        if {$net ni {vdd vss} || $layer ne "metal3"} continue
        set side [edge $cell $pin]
        lassign [dict get $rings $net $side] rx1 ry1 rx2 ry2
        if {$side eq "bottom"} {
            rect m3 $x1 $ry1 $x2 $y2
        } else {
            rect m3 $x1 $y1 $x2 $ry2
        }
        via via3 $x1 $ry1 $x2 $ry2
    }
}

# Metal1 rings: a strap at each end of a side, with a via stack up to the
# vss track or the vss ring
dict for {cell sides} $straps {
    lassign [dict get $placed $cell box] bx1 by1 bx2 by2
    dict for {side target} $sides {
        if {$target eq "ring"} {
            lassign [dict get $rings vss $side] rx1 low rx2 high
        } else {
            lassign [dict get $levels vss] low high
        }
        set edge [expr {$side eq "bottom" ? $by1 + 0.5 : $by2 - 0.5}]
        foreach x [list [expr {$bx1 + $strap_inset}] [expr {$bx2 - $strap_inset - $strap_width}]] {
            set x2 [expr {$x + $strap_width}]
            rect m1 $x [expr {min($edge, $low)}] $x2 [expr {max($edge, $high)}]
            stack [list $x $low $x2 $high] 1 4
        }
    }
}

# Ports that leave a block straight through an edge
foreach {net side} $ports {
    if {[dict exists $pins $net] || $side ni {top bottom}} continue
    if {$net in {vdd vss}} continue
    dict for {cell data} $placed {
        if {![dict exists $data pins $net]} continue
        set pin [dict get $data pins $net]
        if {[edge $cell $pin] ne $side} continue
        lassign $pin x1 y1 x2 y2
        if {$side eq "bottom"} {
            rect m3 $x1 0 $x2 $y2
            dict set pins $net [list $x1 0 $x2 $pin_depth m3]
        } else {
            rect m3 $x1 $y1 $x2 $macro_height
            dict set pins $net [list $x1 [expr {$macro_height - $pin_depth}] $x2 $macro_height m3]
        }
    }
}

# Supply ports: vdd over stage2's own strap, vss below the core's
lassign [dict get $placed pbuf_stage2 pins vdd] x1 y1 x2 y2
lassign [dict get $rings vdd top] rx1 ry1 rx2 ry2
rect m3 $x1 $ry1 $x2 $macro_height
via via3 $x1 $ry1 $x2 $ry2
dict set pins vdd [list $x1 [expr {$macro_height - $pin_depth}] $x2 $macro_height m3]

lassign [dict get $placed pbuf_core box] bx1
set x1 [expr {$bx1 + $strap_inset}]
set x2 [expr {$x1 + $strap_width}]
lassign [dict get $rings vss bottom] rx1 ry1 rx2 ry2
rect m3 $x1 $ry1 $x2 $ry2
via via3 $x1 $ry1 $x2 $ry2
dict set pins vss [list $x1 0 $x2 $pin_depth m3]

# One thick-oxide region over the whole macro, so that the blocks' own
# regions merge instead of facing each other across the gaps
property MASKHINTS_THKOX [format "0 0 %.3f %.3f" $macro_width $macro_height]

set port_order [lmap {net side} $ports {set net}]
foreach net $port_order {
    if {![dict exists $pins $net]} {
        puts "$macro: no pin for $net"
    }
}
label_ports [dict filter $pins script {net pin} {expr {$net in $port_order}}] \
    [lmap net $port_order {expr {[dict exists $pins $net] ? $net : [continue]}}]

puts [format "%s size: %.2f x %.2f um, %.0f um2" $macro $macro_width $macro_height \
    [expr {$macro_width * $macro_height}]]
gds write $macro.gds
lef write $macro.lef
quit -noprompt
