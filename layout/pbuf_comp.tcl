# pbuf_comp layout: Miller capacitor, Rz and the Miller switch with its bias

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_comp.spice (total w and ng)
set nmos_sizes {
    switch_cc  {w 20  l 1   ng 2}
    gate_top   {w 0.6 l 1   ng 1}
    gate_bot   {w 2.4 l 1   ng 1}
    gate_park  {w 1   l 0.5 ng 1}
}
set pmos_sizes {
    gate_src   {w 10  l 1   ng 1}
}

# Device connections: device size drain gate source
# XMD_cc is drawn with out1 on its middle finger, so the high-impedance out1
# sees one drain junction where cc_top takes two.
set units {
    XMD_cc   switch_cc cc_top  cc_gate  out1
    XMG_bot  gate_bot  m6_copy m6_copy  vss
    XMG_top  gate_top  cc_gate cc_gate  m6_copy
    XMD_gate gate_park cc_gate run_n    vss
    XMG_src  gate_src  cc_gate vbp_load vdd
}

# Cc is split into two MIMs of 81.6u x 40.8u, because one 81.6u square is
# above the kit's largest MIM (5625 um2). The generator joins their plates.
set cc_width  81.6
set cc_length 40.8
set cc_plates 2

# Generator geometry: Metal5 margin around each MIM, TopMetal1 inset, and
# the contact centre beyond each end of Rz
set plate_margin 0.6
set top_inset    0.2
set rz_contact   0.2

# Rz
set rz_width  0.5
set rz_length 35

# Devices: x from the left edge of the device area
set nmos_row {XMD_cc 2 XMG_bot 6.5 XMG_top 10 XMD_gate 13}
set pmos_row {XMG_src 8}

# Metal3 spines: net, x from the left of the device area, width, and the
# edge with its pin
set spines {
    out1     2   1 bottom
    cc_gate  4.7 1 {}
    vdd      6.5 1 top
    m6_copy  8.5 1 {}
    vbp_load 11  1 top
    run_n    13  1 top
}

set port_order {out1 out vdd vss vbp_load run_n}

set track_pitch [expr {$gate_track + $strap_space}]
set well_margin 1.0
set pad 1.0

# Tap ring of the given width around a box
proc box_ring {x1 y1 x2 y2 width type} {
    set outer_x1 [expr {$x1 - $width}]
    set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]
    set outer_y2 [expr {$y2 + $width}]
    tap $outer_x1 $outer_y1 $outer_x2 $y1 $type
    tap $outer_x1 $y2 $outer_x2 $outer_y2 $type
    tap $outer_x1 $outer_y1 $x1 $outer_y2 $type
    tap $x2 $outer_y1 $outer_x2 $outer_y2 $type
}

# A lone device whose stripes start at bottom. Each stripe runs down in
# Metal1 to its net's track in below, or without a via to the height that
# ties gives for a supply, and the gate runs up to its track in above.
# Returns the x that each track must reach, keyed by net and below or above.
proc lone_device {name x bottom below above ties} {
    global unit_of stripe_half
    set unit [dict get $unit_of $name]
    set s [shape [dict get $unit size]]
    set y [expr {$bottom - [lindex [levels $s 0] 0]}]
    lassign [place_device [dict get $unit size] $x $y] stripes stripe_low stripe_high bar
    set reach {}

    set k 0
    foreach stripe $stripes {
        set net [dict get $unit [expr {$k % 2 ? "source" : "drain"}]]
        if {[dict exists $ties $net]} {
            rect m1 [expr {$stripe - $stripe_half}] [dict get $ties $net] \
                [expr {$stripe + $stripe_half}] $stripe_low
        } else {
            lassign [dict get $below $net] low high
            rect m1 [expr {$stripe - $stripe_half}] $low [expr {$stripe + $stripe_half}] $stripe_low
            via via1 [expr {$stripe - 0.16}] $low [expr {$stripe + 0.16}] $high
            dict lappend reach [list $net below] $stripe
        }
        incr k
    }

    set gate [dict get $unit gate]
    lassign [dict get $above $gate] low high
    rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] $high
    via via1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    dict lappend reach [list $gate above] $x
    return $reach
}

# Lone devices in a row, given as name and x. Returns what their tracks must reach.
proc lone_row {devices bottom below above ties} {
    set reach {}
    foreach {name x} $devices {
        dict for {key xs} [lone_device $name $x $bottom $below $above $ties] {
            dict lappend reach $key {*}$xs
        }
    }
    return $reach
}

# Metal2 over each track of one side, from its first to its last via and
# out to its spine. Returns the tracks as {net low high x1 x2}.
proc draw_tracks {reach side levels spine_of} {
    set tracks {}
    dict for {net level} $levels {
        if {![dict exists $reach [list $net $side]]} continue
        lassign $level low high
        set xs [dict get $reach [list $net $side]]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {[dict exists $spine_of $net]} {
            lassign [dict get $spine_of $net] left right
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        rect m2 $x1 $low $x2 $high
        lappend tracks [list $net $low $high $x1 $x2]
    }
    return $tracks
}

# Square pad of the given half size on each listed metal, bottom up, with
# the vias between them. TopVia1 is kept further in for its wider enclosure.
proc via_stack {x y half layers} {
    set x1 [expr {$x - $half}]
    set y1 [expr {$y - $half}]
    set x2 [expr {$x + $half}]
    set y2 [expr {$y + $half}]
    set previous {}
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
        if {$previous ne ""} {
            set cut [dict get {m1m2 via1 m2m3 via2 m3m4 via3 m4m5 via4 m5m6 via5} $previous$layer]
            set inset [expr {$cut eq "via5" ? 0.5 : 0.2}]
            via $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
        set previous $layer
    }
}

# Unit cells
open_mixed_block pbuf_comp $nmos_sizes $pmos_sizes
set unit_of [unit_lookup $units]

# Cc, in its own cell
cellname create pbuf_comp_cc
load pbuf_comp_cc
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create \
    w $cc_width l $cc_length nx 1 ny $cc_plates doports 0]]
select top cell
lassign [select bbox] cc_left cc_bottom cc_right cc_top_edge
load pbuf_comp_placed

set cc_x [expr {$clearance - $cc_left}]
set cc_y [expr {$clearance - $cc_bottom}]
box values [um $cc_x] [um $cc_y] [um $cc_x] [um $cc_y]
getcell pbuf_comp_cc child 0 0
set plate_right [expr {$cc_x + $cc_width / 2.0 + $plate_margin}]
set top_right [expr {$cc_x + $cc_width / 2.0 - $top_inset}]
set inner_top [expr {$cc_y + $cc_top_edge + $clearance}]

# Columns right of Cc: Rz, the cc_top drop, then the devices
set rz_x [expr {$plate_right + 2.0}]
set drop_x [expr {$rz_x + 3.0}]
set device_x [expr {$drop_x + 2.5}]
set placed_spines {}
foreach {net x width edge} $spines {
    lappend placed_spines $net [expr {$device_x + $x}] $width $edge
}
lappend placed_spines out $rz_x 1 bottom
foreach {net x width edge} $placed_spines {
    dict set spine_of $net [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
}

# Track levels: four below the NMOS row, three above it, two in the n-well
set below {}
set y $clearance
foreach net {out1 cc_gate m6_copy cc_top} {
    dict set below $net [list $y [expr {$y + $gate_track}]]
    set y [expr {$y + $track_pitch}]
}
set nmos_bottom [expr {$y + 0.6}]
set nmos_top [expr {$nmos_bottom + [dict get [shape switch_cc] height]}]
set above {}
set y [expr {$nmos_top + 0.3}]
foreach net {cc_gate m6_copy run_n} {
    dict set above $net [list $y [expr {$y + $gate_track}]]
    set y [expr {$y + $track_pitch}]
}

set well_ring_bottom [expr {$y + 2 * $well_margin + $ring_width}]
set y [expr {$well_ring_bottom + $clearance}]
set well_below [dict create cc_gate [list $y [expr {$y + $gate_track}]]]
set pmos_bottom [expr {$y + $gate_track + $strap_space}]
set y [expr {$pmos_bottom + [dict get [shape gate_src] height] + 0.3}]
set well_above [dict create vbp_load [list $y [expr {$y + $gate_track}]]]
set well_ring_top [expr {$y + $gate_track + $clearance}]

# NMOS row
set devices {}
foreach {name x} $nmos_row {
    lappend devices $name [expr {$device_x + $x}]
}
set reach [lone_row $devices $nmos_bottom $below $above {vss -0.1}]
dict lappend reach {cc_top below} [expr {$drop_x - 0.84}]
set tracks [concat [draw_tracks $reach below $below $spine_of] \
    [draw_tracks $reach above $above $spine_of]]

# XMG_src in its own n-well ring
set devices {}
foreach {name x} $pmos_row {
    lappend devices $name [expr {$device_x + $x}]
}
set reach [lone_row $devices $pmos_bottom $well_below $well_above \
    [list vdd [expr {$well_ring_bottom - 0.1}]]]
lappend tracks {*}[draw_tracks $reach below $well_below $spine_of] \
    {*}[draw_tracks $reach above $well_above $spine_of]
set well_tracks [lrange $tracks end-1 end]

# Well ring around the PMOS tracks, then the n-well
set well_left [expr {[tcl::mathfunc::min {*}[lmap track $well_tracks {lindex $track 3}]] - $clearance}]
set well_right [expr {[tcl::mathfunc::max {*}[lmap track $well_tracks {lindex $track 4}]] + $clearance}]
box_ring $well_left $well_ring_bottom $well_right $well_ring_top $ring_width n
set well_edge [expr {$ring_width + $well_margin}]
rect nwell [expr {$well_left - $well_edge}] [expr {$well_ring_bottom - $well_edge}] \
    [expr {$well_right + $well_edge}] [expr {$well_ring_top + $well_edge}]

# vdd leaves the well ring on its top side
lassign [dict get $spine_of vdd] left right
set low [expr {$well_ring_top + 0.1}]
set high [expr {$well_ring_top + $ring_width - 0.1}]
via via1 $left $low $right $high
rect m2 $left $low $right $high
lappend tracks [list vdd $low $high]

# Substrate ring
set inner_right [expr {$well_right + $well_edge + $well_margin}]
set inner_top [expr {max($inner_top, $well_ring_top + $well_edge + $well_margin)}]
box_ring 0 0 $inner_right $inner_top $ring_width p

# Rz, with out at its lower end and comp_mid at its upper end
cellname create pbuf_comp_rz
load pbuf_comp_rz
box values 0 0 0 0
sg13g2::rsil_draw [dict merge [sg13g2::rsil_defaults] [dict create \
    w $rz_width l $rz_length bar 0 guard 0 doports 0]]
load pbuf_comp_placed
set rz_end [expr {$rz_length / 2.0 + $rz_contact}]
set rz_y [expr {$clearance + $pad + $rz_end}]
box values [um $rz_x] [um $rz_y] [um $rz_x] [um $rz_y]
getcell pbuf_comp_rz child 0 0

set out_y [expr {$rz_y - $rz_end}]
rect m2 [expr {$rz_x - $pad / 2}] [expr {$out_y - $pad / 2}] [expr {$rz_x + $pad / 2}] [expr {$out_y + $pad / 2}]
lappend tracks [list out [expr {$out_y - $pad / 2}] [expr {$out_y + $pad / 2}]]

# comp_mid: Metal5 from the bottom plate over to the upper end of Rz
# The bottom plate's charge to the substrate then hangs on comp_mid, which
# Rz ties to out, and none of it reaches out1 through the switch.
set mid_y [expr {$rz_y + $rz_end}]
via_stack $rz_x $mid_y [expr {$pad / 2}] {m2 m3 m4 m5}
rect m5 [expr {$plate_right - 2 * $pad}] [expr {$mid_y - $pad / 2}] \
    [expr {$rz_x + $pad / 2}] [expr {$mid_y + $pad / 2}]

# cc_top: TopMetal1 from the top plate over to its drop onto the cc_top track
lassign [dict get $below cc_top] low high
set drop_y [expr {($low + $high) / 2.0}]
rect m6 [expr {$top_right - 2 * $pad}] [expr {$drop_y - $pad}] [expr {$drop_x + $pad}] [expr {$drop_y + $pad}]
via_stack $drop_x $drop_y $pad {m3 m4 m5 m6}
via via2 [expr {$drop_x - $pad}] $low [expr {$drop_x + $pad}] $high

# Spines and pins
set pins [draw_spines $placed_spines $tracks -$ring_width [expr {$inner_top + $ring_width}] $ring_width]
dict set pins vss [list [expr {-$ring_width + 0.1}] [expr {-$ring_width + 0.1}] \
    [expr {$rz_x - 2 * $pad}] -0.1 m1]

write_block pbuf_comp $pins $port_order [expr {$inner_right + 2 * $ring_width}] \
    [expr {$inner_top + 2 * $ring_width}]
quit -noprompt
