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

# Device sections: the NMOS row on the substrate, XMG_src in an n-well above
set nmos_loose {{mos {XMD_cc XMG_bot XMG_top XMD_gate}}}
set pmos_loose {{mos {XMG_src}}}

# Metal3 spines over the devices: net, x from their centre, width, and the
# edge with its pin
set spines {
    out1     -5 1 bottom
    cc_gate  -3 1 {}
    m6_copy  -1 1 {}
    vdd       1 1 top
    vbp_load  3 1 top
    run_n     5 1 top
}

set port_order {out1 out vdd vss vbp_load run_n}

set pad 1.0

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

# Columns right of Cc: Rz, the cc_top drop, then the device sections
set cc_x [expr {$clearance - $cc_left}]
set cc_y [expr {$clearance - $cc_bottom}]
set plate_right [expr {$cc_x + $cc_width / 2.0 + $plate_margin}]
set top_right [expr {$cc_x + $cc_width / 2.0 - $top_inset}]
set rz_x [expr {$plate_right + 2.0}]
set drop_x [expr {$rz_x + 3.0}]

# The NMOS section is the wider, and its ring sets the column's width.
set nmos [plan_section {} $nmos_loose]
set well [plan_section {} $pmos_loose]
set devices_half [expr {[dict get $nmos half] + $ring_width}]
set devices_x [expr {$drop_x + 2 * $pad + $devices_half}]
lappend spines cc_top [expr {$drop_x - $devices_x}] [expr {2 * $pad}] {}

set sections [list \
    pbuf_comp_nmos [draw_section pbuf_comp_nmos nmos $nmos [dict get $nmos half] $spines vss] \
    pbuf_comp_well [draw_section pbuf_comp_well pmos $well [dict get $well half] $spines vdd]]
lassign [stack_sections pbuf_comp_devices $sections] tracks - stacked_half - devices_top
if {abs($stacked_half - $devices_half) > 0.001} {
    error "device sections are [expr {2 * $stacked_half}] um wide, not [expr {2 * $devices_half}]"
}

load pbuf_comp_placed
box values [um $cc_x] [um $cc_y] [um $cc_x] [um $cc_y]
getcell pbuf_comp_cc child 0 0
box values [um $devices_x] 0 [um $devices_x] 0
getcell pbuf_comp_devices child 0 0

# Substrate ring, shared with the device sections on the right
set inner_right [expr {$devices_x + $devices_half - $ring_width}]
set inner_top [expr {max($cc_y + $cc_top_edge + $clearance, $devices_top - $ring_width)}]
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
lassign [lsearch -inline -index 0 $tracks cc_top] - low high
set drop_y [expr {($low + $high) / 2.0}]
rect m6 [expr {$top_right - 2 * $pad}] [expr {$drop_y - $pad}] [expr {$drop_x + $pad}] [expr {$drop_y + $pad}]
via_stack $drop_x $drop_y $pad {m3 m4 m5 m6}

# Spines and pins
set placed_spines {}
foreach {net x width edge} $spines {
    lappend placed_spines $net [expr {$devices_x + $x}] $width $edge
}
lappend placed_spines out $rz_x 1 bottom
set pins [draw_spines $placed_spines $tracks -$ring_width [expr {$inner_top + $ring_width}] $ring_width]
dict set pins vss [list [expr {-$ring_width + 0.1}] [expr {-$ring_width + 0.1}] \
    [expr {$rz_x - 2 * $pad}] -0.1 m1]

write_block pbuf_comp $pins $port_order [expr {$inner_right + 2 * $ring_width}] \
    [expr {$inner_top + 2 * $ring_width}]
quit -noprompt
