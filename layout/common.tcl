# Drawing procedures shared by the pbuf layout scripts

drc off
snap internal

set via_inset 0.06

# Generator geometry
set rules $sg13g2::ruleset
set gate_to_diff  [dict get $rules gate_to_diffcont]
set gate_to_poly  [dict get $rules gate_to_polycont]
set contact       [dict get $rules contact_size]
set diff_surround [dict get $rules diff_surround]
set poly_surround [dict get $rules poly_surround]
set gate_ext      [dict get $rules gate_extension]
set poly_top      [expr {$gate_to_poly + $contact / 2.0 + $poly_surround}]
set bar_half      [expr {$contact / 2.0}]
set stripe_half   [expr {$contact / 2.0 + 0.05}]

# The generator centres the cell on its bounding box, and with only a top
# gate contact the poly ends differ, so the gate sits slightly below centre.
set gate_shift    [expr {($gate_ext - $poly_top) / 2.0}]

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The via area is inset so that each cut keeps its metal end cap.
proc via {layer x1 y1 x2 y2} {
    global via_inset
    rect $layer [expr {$x1 + $via_inset}] [expr {$y1 + $via_inset}] \
        [expr {$x2 - $via_inset}] [expr {$y2 - $via_inset}]
}

# Tap with contacts and Metal1: p for the substrate, n for an n-well
proc tap {x1 y1 x2 y2 {type p}} {
    rect hv${type}sd $x1 $y1 $x2 $y2
    rect hv${type}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# Geometry of one size: finger w, fingers, pitch, width and height
proc shape {size} {
    global sizes gate_to_diff diff_surround contact gate_ext poly_top
    set spec [dict get $sizes $size]
    set fingers [dict get $spec ng]
    set finger_w [expr {[dict get $spec w] / double($fingers)}]
    set length [dict get $spec l]
    set pitch [expr {$length + 2 * $gate_to_diff}]
    set width [expr {$fingers * $pitch + $contact + 2 * $diff_surround}]
    set height [expr {$finger_w + $gate_ext + $poly_top}]
    return [dict create w $finger_w l $length nf $fingers pitch $pitch \
        width $width height $height]
}

# Stripe ends and gate bar centre of a unit centred at y
proc levels {s y} {
    global gate_shift diff_surround gate_to_poly
    set half [expr {[dict get $s w] / 2.0}]
    set gate_high [expr {$y + $half + $gate_shift}]
    return [list [expr {$y - $half + $gate_shift + $diff_surround}] \
        [expr {$gate_high - $diff_surround}] [expr {$gate_high + $gate_to_poly}]]
}

# One cell unit_SIZE for every size, drawn by the kit's generator (nmos or pmos)
proc unit_cells {type} {
    global sizes
    foreach size [dict keys $sizes] {
        set s [shape $size]
        set params [dict merge [sg13g2::sg13_hv_${type}_defaults] [dict create \
            w [dict get $s w] l [dict get $s l] nf [dict get $s nf] \
            guard 0 topc 1 botc 0 conn_gates 1 doports 0 \
            viasrc 0 viadrn 0 viagate 0]]
        cellname create unit_$size
        load unit_$size
        box values 0 0 0 0
        sg13g2::sg13_hv_${type}_draw $params
    }
}

# Port labels in port order, each pin given as {x1 y1 x2 y2 layer}
proc label_ports {pins port_order} {
    set index 1
    foreach net $port_order {
        lassign [dict get $pins $net] x1 y1 x2 y2 layer
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
        select area label
        port make $index
        incr index
    }
}
