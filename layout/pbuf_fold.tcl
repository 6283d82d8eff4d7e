# pbuf_fold layout: common-centroid folding sources, PMOS cascodes and dummies

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_fold.spice (total w and ng)
set sizes {
    source  {w 28 l 4.4 ng 2}
    cascode {w 30 l 1   ng 4}
}

# Unit connections: unit size drain gate source
set units {
    MF1a source  drain_p   vbp      vdd
    MF1b source  drain_p   vbp      vdd
    MF1c source  drain_p   vbp      vdd
    MF1d source  drain_p   vbp      vdd
    MF2a source  drain_n   vbp      vdd
    MF2b source  drain_n   vbp      vdd
    MF2c source  drain_n   vbp      vdd
    MF2d source  drain_n   vbp      vdd
    MP1a cascode out1      vbp_casc drain_p
    MP1b cascode out1      vbp_casc drain_p
    MP2a cascode mirror_in vbp_casc drain_n
    MP2b cascode mirror_in vbp_casc drain_n
}

# Rows, bottom to top: dummy size, then units left to right
set rows {
    {cascode {MP1a MP2a MP2b MP1b}}
    {source  {MF1a MF2a MF2b MF1b}}
    {source  {MF2c MF1c MF1d MF2d}}
}

# Metal3 spines: net, x, width, and the cell edge that carries its pin
set spines {
    vbp        -12 1 bottom
    out1        -8 1 bottom
    drain_p     -4 1 bottom
    vdd          0 3 top
    drain_n      4 1 bottom
    mirror_in    8 1 bottom
    vbp_casc    12 1 bottom
}

set port_order {vdd drain_p drain_n mirror_in out1 vbp vbp_casc vss}

# N-well overlap of its tap ring, and its clearance to the substrate ring
set well_margin 1.0

# Unit cells
open_block pbuf_fold pmos

# Rows
set unit_of [unit_lookup $units]
lassign [plan_rows $rows] plan ties inner_top inner_half

# Well ring, tie rows and the n-well over them
lassign [tap_ring $inner_half 0 $inner_top $ring_width n $ties] well_half well_bottom well_top
rect nwell [expr {-$well_half - $well_margin}] [expr {$well_bottom - $well_margin}] \
    [expr {$well_half + $well_margin}] [expr {$well_top + $well_margin}]

# Substrate ring, kept clear of the n-well by the same margin
set ring_inner [expr {$well_half + 2 * $well_margin}]
lassign [tap_ring $ring_inner [expr {$well_bottom - 2 * $well_margin}] \
    [expr {$well_top + 2 * $well_margin}] $ring_width p] outer_half ring_bottom ring_top

# Units and wiring
set tracks [place_units $plan $inner_half]
track_wires $tracks $spines vdd $well_half $ring_width

# The upper row's strap order leaves drain_p's last track above drain_n's,
# so the two spines are matched and run equally long.
set pins [draw_spines $spines $tracks $ring_bottom $ring_top $ring_width {drain_p drain_n}]
dict set pins vss [list [expr {-$outer_half + 0.1}] [expr {$ring_bottom + 0.1}] \
    [expr {-$ring_inner - 0.1}] [expr {$ring_bottom + $ring_width - 0.1}] m1]

write_block pbuf_fold $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
quit -noprompt
