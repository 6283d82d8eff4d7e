# pbuf_bias layout: tail sink array, cascode and load bias stacks, power-down

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_bias.spice (total w and ng)
set nmos_sizes {
    unit        {w 10  l 2   ng 1}
    sink        {w 40  l 2   ng 4}
    casc_top    {w 8   l 3   ng 1}
    casc_bottom {w 1.4 l 3   ng 1}
    switch      {w 1   l 0.5 ng 1}
}
set pmos_sizes {
    source      {w 10.5 l 4.4 ng 1}
    diode       {w 20   l 2   ng 2}
    load        {w 10   l 1   ng 1}
    pswitch     {w 1    l 0.5 ng 1}
    pclamp      {w 2    l 0.5 ng 1}
}

# Unit connections: unit size drain gate source
set units {
    MBN_src      source      vbn_casc     vbp          vdd
    MBN_top      casc_top    vbn_casc     vbn_casc     casc_mid
    MBN_bot      casc_bottom casc_mid     vbn_casc     vss
    MBP_top      diode       vbp_casc_mid vbp_casc_mid vdd
    MBP_bot      diode       vbp_casc     vbp_casc     vbp_casc_mid
    MBP_sink     sink        vbp_casc     vbn          vss
    ML_diode     load        vbp_load     vbp_load     vdd
    ML_sink      sink        vbp_load     vbn          vss
    MD_vbn_casc  switch      vbn_casc     run_n        vss
    MD_vbp_casc  pswitch     vbp_casc     run          vdd
    MD_vbp_load  pclamp      vbp_load     run          vdd
}

# Tail sink, 32 units in four rows with dummies at both ends
set tail_rows {}
foreach row {0 1 2 3} {
    set names {}
    foreach letter {a b c d e f g h} {
        lappend names MT$row$letter
        lappend units MT$row$letter unit tail vbn vss
    }
    lappend tail_rows [list unit $names]
}

# Each stack's devices side by side, in the same order in both wells
set nmos_loose {{mos {MBN_top MBN_bot MD_vbn_casc MBP_sink ML_sink}}}
set pmos_loose {{mos {MBN_src MBP_top MBP_bot MD_vbp_casc ML_diode MD_vbp_load}}}

# Metal3 spines: net, x, width, and the cell edge that carries its pin
set spines {
    vss          -11.5 1.5 bottom
    tail          -9.5 1   bottom
    casc_mid      -7.5 1   {}
    vbp_casc_mid  -5.5 1   {}
    run_n         -3.5 1   top
    run           -1.5 1   top
    vbn            0.5 1   top
    vbp            2.5 1   top
    vbn_casc       4.5 1   top
    vbp_casc       6.5 1   top
    vbp_load       8.5 1   top
    vdd           11   1.5 top
}

set port_order {vdd vss vbp vbn tail vbp_casc vbn_casc vbp_load run run_n}

# Unit cells of both types
mixed_unit_cells $nmos_sizes $pmos_sizes
set unit_of [unit_lookup $units]

# Plans
set sink [plan_section $tail_rows $nmos_loose]
set well [plan_section {} $pmos_loose]
set inner_half [expr {max([dict get $sink half], [dict get $well half])}]

# Sections: NMOS below, every PMOS in one n-well above
set sections [list \
    pbuf_bias_sink [draw_section pbuf_bias_sink nmos $sink $inner_half $spines vss] \
    pbuf_bias_well [draw_section pbuf_bias_well pmos $well $inner_half $spines vdd]]
lassign [stack_sections pbuf_bias_placed $sections] tracks markers outer_half ring_bottom ring_top

# Spines and pins
set pins [draw_spines $spines $tracks $ring_bottom $ring_top $ring_width]

write_block pbuf_bias $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
quit -noprompt
