# pbuf_ctl layout: the en buffer and the inn switch

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/pbuf_ctl.spice (total w and ng)
set sizes [dict merge $pin_sizes {
    inn_n {type nmos w 14 l 0.45 ng 2}
    inn_p {type pmos w 40 l 0.4  ng 4}
    park  {type nmos w 1  l 0.5  ng 1}
}]

# Device connections: device size drain gate source
set devices [concat [pin_devices en en run run_n] {
    MD_inn_n inn_n inn      run   inn_gate
    MD_inn_p inn_p inn      run_n inn_gate
    MD_park  park  inn_gate run_n vss
}]

# Rows, bottom to top: well and items left to right
set rows [list \
    [list p [concat [pin_group en n] tap MD_inn_n MD_park tap]] \
    [list n [concat [pin_group en p] tap MD_inn_p tap]]]

# Nets carried to the cell edge
set bottom_pins {vss en run run_n}
set top_pins {vdd inn inn_gate}
set port_order {vdd vss en run run_n inn inn_gate}

typed_unit_cells $sizes
set unit_of [unit_lookup $devices]
draw_rows pbuf_ctl $rows $bottom_pins $top_pins $port_order
quit -noprompt
