# pbuf_ref layout: beta-multiplier pair and mirror, rppd resistor and start-up

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_ref.spice (total w and ng)
set nmos_sizes {
    unit    {w 10 l 2   ng 1}
    kick    {w 1  l 1   ng 1}
    switch  {w 1  l 0.5 ng 1}
    clamp   {w 2  l 0.5 ng 1}
}
set pmos_sizes {
    mirror  {w 10.5 l 4.4 ng 1}
    pull    {w 0.5  l 10  ng 1}
    pswitch {w 1    l 0.5 ng 1}
    pclamp  {w 2    l 0.5 ng 1}
}

# Unit connections: unit size drain gate source
set units {
    MN1a       unit    vbn      vbn     vss
    MN1b       unit    vbn      vbn     vss
    MN1c       unit    vbn      vbn     vss
    MN1d       unit    vbn      vbn     vss
    MR1        mirror  vbp      vbp     vdd
    MR2        mirror  vbn      vbp     vdd
    MS1        kick    vbp      startup vss
    MS2        unit    startup  vbn     vss
    MS3a       pull    startup  vss     pull_1
    MS3b       pull    pull_1   vss     pull_2
    MS3c       pull    pull_2   vss     pull_3
    MS3d       pull    pull_3   vss     pull_4
    MD_pull    pswitch pull_4   run_n   vdd
    MD_startup switch  startup  run_n   vss
    MD_vbp     pclamp  vbp      run     vdd
    MD_vbn     clamp   vbn      run_n   vss
}
foreach letter {a b c d e f g h i j k l m n o p} {
    lappend units MN2$letter unit vbp vbn source_r
}

# Pair rows, bottom to top: one MN1 unit among four of MN2 in each row,
# placed so that both devices share the array's centre
set pair_rows {
    {unit {MN2a MN1a MN2b MN2c MN2d}}
    {unit {MN2e MN2f MN2g MN1b MN2h}}
    {unit {MN2i MN2j MN2k MN1c MN2l}}
    {unit {MN2m MN1d MN2n MN2o MN2p}}
}
set mirror_rows {
    {mirror {MR1 MR2}}
}

# Metal3 spines: net, x, width, and the cell edge that carries its pin
set spines {
    vss      -11.5 1.5 bottom
    pull_1    -9.5 1   {}
    pull_2    -7.5 1   {}
    pull_3    -5.5 1   {}
    pull_4    -3.5 1   {}
    startup   -1.5 1   {}
    run_n      0.5 1   top
    run        2.5 1   top
    vbn        4.5 1   top
    vbp        6.5 1   top
    source_r   8.5 1   {}
    vdd       11   1.5 top
}

set port_order {vdd vss vbp vbn run run_n}

# Unit cells of both types
mixed_unit_cells $nmos_sizes $pmos_sizes
set unit_of [unit_lookup $units]
set cell_box [dict create resistor [resistor_cell resistor rppd 1 26]]

# Plans
set pair [plan_section $pair_rows {{res {resistor 1 vss source_r}}}]
set startup [plan_section {} {{mos {MS1 MS2 MD_startup MD_vbn}}}]
set mirror [plan_section $mirror_rows {{mos {MS3a MS3b MD_vbp}} {mos {MS3c MS3d MD_pull}}}]
set inner_half 0
foreach section [list $pair $startup $mirror] {
    set inner_half [expr {max($inner_half, [dict get $section half])}]
}

# Sections: pair and resistor, start-up apart above them, PMOS on top
set sections [list \
    pbuf_ref_pair [draw_section pbuf_ref_pair nmos $pair $inner_half $spines vss] \
    pbuf_ref_startup [draw_section pbuf_ref_startup nmos $startup $inner_half $spines vss] \
    pbuf_ref_mirror [draw_section pbuf_ref_mirror pmos $mirror $inner_half $spines vdd]]
lassign [stack_sections pbuf_ref_placed $sections] tracks markers outer_half ring_bottom ring_top

# Spines and pins
set pins [draw_spines $spines $tracks $ring_bottom $ring_top $ring_width]

write_block pbuf_ref $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
mark_resistors pbuf_ref $markers
quit -noprompt
