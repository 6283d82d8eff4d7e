# pbuf_core layout: common-centroid pair, cascode mirror and dummies

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_core.spice (total w and ng)
set sizes {
    pair          {w 128 l 2.4 ng 8}
    mirror_bottom {w 12  l 4.65 ng 1}
    cascode       {w 40  l 1   ng 4}
}

# Pair dummies keep the pair's finger but have only two of them.
set pair [dict get $sizes pair]
dict set sizes pair_dummy [dict create l [dict get $pair l] ng 2 \
    w [expr {2.0 * [dict get $pair w] / [dict get $pair ng]}]]

# Unit connections: unit size drain gate source
set units {
    M1a  pair          drain_p           inp       tail
    M1b  pair          drain_p           inp       tail
    M1c  pair          drain_p           inp       tail
    M1d  pair          drain_p           inp       tail
    M2a  pair          drain_n           inn       tail
    M2b  pair          drain_n           inn       tail
    M2c  pair          drain_n           inn       tail
    M2d  pair          drain_n           inn       tail
    MB1a mirror_bottom mirror_bottom_in  mirror_in vss
    MB1b mirror_bottom mirror_bottom_in  mirror_in vss
    MB1c mirror_bottom mirror_bottom_in  mirror_in vss
    MB1d mirror_bottom mirror_bottom_in  mirror_in vss
    MB2a mirror_bottom mirror_bottom_out mirror_in vss
    MB2b mirror_bottom mirror_bottom_out mirror_in vss
    MB2c mirror_bottom mirror_bottom_out mirror_in vss
    MB2d mirror_bottom mirror_bottom_out mirror_in vss
    MC1a cascode       mirror_in         vbn_casc  mirror_bottom_in
    MC1b cascode       mirror_in         vbn_casc  mirror_bottom_in
    MC2a cascode       out1              vbn_casc  mirror_bottom_out
    MC2b cascode       out1              vbn_casc  mirror_bottom_out
}

# Rows, bottom to top: dummy size, then units left to right
set rows {
    {pair_dummy    {M1a M2a M2b M1b}}
    {pair_dummy    {M2c M1c M1d M2d}}
    {mirror_bottom {MB1a MB2a MB2b MB1b}}
    {mirror_bottom {MB2c MB1c MB1d MB2d}}
    {cascode       {MC1a MC2a MC2b MC1b}}
}

# Metal3 spines: net, x, width, and the cell edge that carries its pin
set spines {
    mirror_in         -12 1 top
    inp                -9 1 bottom
    mirror_bottom_in   -6 1 {}
    drain_p            -3 1 bottom
    tail                0 1 bottom
    drain_n             3 1 bottom
    mirror_bottom_out   6 1 {}
    inn                 9 1 bottom
    out1               12 1 top
    vbn_casc           15 1 top
}

set port_order {inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss}

# Unit cells
open_block pbuf_core nmos

# Rows
set unit_of [unit_lookup $units]
lassign [plan_rows $rows] plan ties inner_top inner_half

# Substrate ring and tie rows
lassign [tap_ring $inner_half 0 $inner_top $ring_width p $ties] outer_half ring_bottom ring_top

# Units and wiring
set tracks [place_units $plan $inner_half]
track_wires $tracks $spines vss $outer_half $ring_width
set pins [draw_spines $spines $tracks $ring_bottom $ring_top $ring_width {drain_p drain_n}]
dict set pins vss [list [expr {-$outer_half + 0.1}] [expr {$ring_bottom + 0.1}] \
    [expr {-$inner_half - 0.1}] -0.1 m1]

write_block pbuf_core $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
quit -noprompt
