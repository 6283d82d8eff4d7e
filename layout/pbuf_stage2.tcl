# pbuf_stage2 layout: M6 and M7 as units, the out1 power-down switch

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_stage2.spice (total w and ng)
set nmos_sizes {
    m6       {w 20 l 1   ng 2}
    m6_dummy {w 10 l 1   ng 1}
    switch   {w 1  l 0.5 ng 1}
}
set pmos_sizes {
    m7       {w 50 l 1 ng 5}
    m7_dummy {w 10 l 1 ng 1}
}

# Unit connections: unit size drain gate source
set units {
    M6a m6 out out1     vss
    M6b m6 out out1     vss
    M6c m6 out out1     vss
    M7a m7 out vbp_load vdd
    M7b m7 out vbp_load vdd
    M7c m7 out vbp_load vdd
    M7d m7 out vbp_load vdd
    M7e m7 out vbp_load vdd
}

# Rows, bottom to top: dummy size, then units left to right
set nmos_rows {
    {m6_dummy {M6a M6b M6c}}
}
set pmos_rows {
    {m7_dummy {M7a M7b M7c M7d M7e}}
}

# Metal3 spines: net, x, width, and the cell edge that carries its pin
set spines {
    vbp_load -12 1 top
    out1      -5 1 bottom
    out        0 4 bottom
    run_n      7 1 bottom
    vdd       12 3 top
}

set port_order {out1 out vbp_load vdd vss run_n}

# N-well overlap of its tap ring, and its clearance to the substrate ring
set well_margin 1.0

# Unit cells
open_mixed_block pbuf_stage2 $nmos_sizes $pmos_sizes
set unit_of [unit_lookup $units]

# M7 in its own cell: rows, well ring and the n-well over them
cellname create pbuf_stage2_pmos
load pbuf_stage2_pmos
box values 0 0 0 0
lassign [plan_rows $pmos_rows] pmos_plan pmos_ties pmos_top pmos_half
lassign [tap_ring $pmos_half 0 $pmos_top $ring_width n $pmos_ties] well_half well_bottom well_top
rect nwell [expr {-$well_half - $well_margin}] [expr {$well_bottom - $well_margin}] \
    [expr {$well_half + $well_margin}] [expr {$well_top + $well_margin}]
set pmos_tracks [place_units $pmos_plan $pmos_half]
track_wires $pmos_tracks $spines vdd $well_half $ring_width

# M6 row in the top cell
load pbuf_stage2_placed
lassign [plan_rows $nmos_rows] nmos_plan nmos_ties nmos_top nmos_half
set ring_inner [expr {max($nmos_half, $well_half + 2 * $well_margin)}]
set nmos_tracks [place_units $nmos_plan $ring_inner]

# M6 sources also drop straight into the ring below in Metal1, beside the
# Metal2 strap, to keep the source path short.
set row [dict get $nmos_plan 0]
lassign [levels [shape m6] [dict get $row center]] m6_low
foreach slot [dict get $row placed] {
    lassign $slot name size x
    if {$name eq "dummy"} continue
    set s [shape $size]
    set left [expr {$x - [dict get $s nf] * [dict get $s pitch] / 2.0}]
    for {set k 1} {$k <= [dict get $s nf]} {incr k 2} {
        set sx [expr {$left + $k * [dict get $s pitch]}]
        rect m1 [expr {$sx - $stripe_half}] -0.1 [expr {$sx + $stripe_half}] $m6_low
    }
}

# The switch sits above the out1 track on the run_n spine. Its drain drops
# onto that track, and its source runs out to the ring in Metal1.
foreach {net x width edge} $spines {
    dict set spine_x $net $x
}
lassign [lrange [lsearch -inline -index 0 $nmos_tracks out1] 1 2] out1_low out1_high
set switch_x [dict get $spine_x run_n]
set switch_y [expr {$out1_high + 1.8}]
lassign [place_device switch $switch_x $switch_y] stripes stripe_low stripe_high bar
lassign $stripes drain_x source_x
rect m1 [expr {$drain_x - $stripe_half}] $out1_low [expr {$drain_x + $stripe_half}] $stripe_high
via via1 [expr {$drain_x - 0.16}] $out1_low [expr {$drain_x + 0.16}] $out1_high
rect m1 [expr {$source_x - $stripe_half}] $stripe_low [expr {$ring_inner + 0.1}] $stripe_high
set gate_low [expr {$bar - $bar_half}]
set gate_high [expr {$bar + 0.6}]
rect m1 [expr {$switch_x - 0.5}] $gate_low [expr {$switch_x + 0.5}] $gate_high
via via1 [expr {$switch_x - 0.5}] $gate_low [expr {$switch_x + 0.5}] $gate_high
rect m2 [expr {$switch_x - 0.5}] $gate_low [expr {$switch_x + 0.5}] $gate_high
set switch_track [list run_n $gate_low $gate_high]
set nmos_top [expr {$gate_high + $clearance}]

# Substrate ring, with a tie row between the M6 section and the n-well
set tie $nmos_top
set pmos_offset [expr {$tie + $tie_height + 2 * $well_margin - $well_bottom}]
set ring_top [expr {$pmos_offset + $well_top + 2 * $well_margin}]
lassign [tap_ring $ring_inner 0 $ring_top $ring_width p [list $tie]] outer_half ring_bottom ring_top
box values 0 [um $pmos_offset] 0 [um $pmos_offset]
getcell pbuf_stage2_pmos child 0 0

# Wiring
track_wires $nmos_tracks $spines vss $outer_half $ring_width
set tracks [concat $nmos_tracks [list $switch_track] [shift_tracks $pmos_tracks $pmos_offset]]
set pins [draw_spines $spines $tracks $ring_bottom $ring_top $ring_width]
dict set pins vss [list [expr {-$outer_half + 0.1}] [expr {$ring_bottom + 0.1}] \
    [expr {-$ring_inner - 0.1}] -0.1 m1]

write_block pbuf_stage2 $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
quit -noprompt
