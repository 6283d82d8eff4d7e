# Drawing procedures shared by the pbuf layout scripts

drc off
snap internal

set via_inset 0.06

# Spacing of both blocks
set unit_gap      1.0
set clearance     1.0
set strap_space   0.6
set gate_track    0.8
set tie_height    0.6
set ring_width    1.0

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

# Unit cells, then the empty cell that the block is placed in
proc open_block {cell type} {
    unit_cells $type
    cellname create ${cell}_placed
    load ${cell}_placed
    box values 0 0 0 0
}

# Unit cells of both types, after which sizes holds both
proc mixed_unit_cells {nmos_sizes pmos_sizes} {
    global sizes
    set sizes $nmos_sizes
    unit_cells nmos
    set sizes $pmos_sizes
    unit_cells pmos
    set sizes [dict merge $nmos_sizes $pmos_sizes]
}

# Unit cells of both types, then the empty top cell
proc open_mixed_block {cell nmos_sizes pmos_sizes} {
    mixed_unit_cells $nmos_sizes $pmos_sizes
    cellname create ${cell}_placed
    load ${cell}_placed
    box values 0 0 0 0
}

# One lone device centred at (x, y). Returns the x of its stripes, left to
# right, then the stripe ends and the gate bar centre.
proc place_device {size x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell unit_$size child 0 0
    return [device_geometry $size $x $y]
}

# Stripes and levels of a device centred at (x, y), as place_device returns them
proc device_geometry {size x y} {
    set s [shape $size]
    set left [expr {$x - [dict get $s nf] * [dict get $s pitch] / 2.0}]
    set stripes {}
    for {set k 0} {$k <= [dict get $s nf]} {incr k} {
        lappend stripes [expr {$left + $k * [dict get $s pitch]}]
    }
    return [list $stripes {*}[levels $s $y]]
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

# Unit table rows: unit size drain gate source
proc unit_lookup {units} {
    set unit_of {}
    foreach {name size drain gate source} $units {
        dict set unit_of $name [dict create size $size drain $drain gate $gate source $source]
    }
    return $unit_of
}

# Vertical plan, bottom up, with a tie row between every two device rows.
# Returns the rows' plan, the tie rows' bottoms and the inner box (top, half width).
proc plan_rows {rows} {
    global unit_of unit_gap clearance strap_space gate_track tie_height
    set y $clearance
    set row_index 0
    set ties {}
    set plan {}
    foreach row $rows {
        lassign $row dummy_size names
        if {$row_index > 0} {
            set y [expr {$y + $strap_space}]
            lappend ties $y
            set y [expr {$y + $tie_height + $clearance}]
        }

        set slots {}
        foreach slot [concat [list dummy] $names [list dummy]] {
            set size [expr {$slot eq "dummy" ? $dummy_size : [dict get $unit_of $slot size]}]
            lappend slots [list $slot $size]
        }
        set height 0
        set total [expr {([llength $slots] - 1) * $unit_gap}]
        foreach slot $slots {
            set s [shape [lindex $slot 1]]
            set height [expr {max($height, [dict get $s height])}]
            set total [expr {$total + [dict get $s width]}]
        }
        set center [expr {$y + $height / 2.0}]

        set x [expr {-$total / 2.0}]
        set placed {}
        foreach slot $slots {
            set width [dict get [shape [lindex $slot 1]] width]
            lappend placed [list {*}$slot [expr {$x + $width / 2.0}]]
            set x [expr {$x + $width + $unit_gap}]
        }

        set gate_nets {}
        set strap_nets {}
        foreach name $names {
            set unit [dict get $unit_of $name]
            foreach net [list [dict get $unit drain] [dict get $unit source]] {
                if {$net ni $strap_nets} {lappend strap_nets $net}
            }
            if {[dict get $unit gate] ni $gate_nets} {lappend gate_nets [dict get $unit gate]}
        }

        set band_bottom [expr {$y + $height + 0.3}]
        set band_top [expr {$band_bottom + [llength $gate_nets] * ($gate_track + $strap_space) - $strap_space}]
        dict set plan $row_index [dict create center $center half_width [expr {$total / 2.0}] \
            names $names placed $placed gate_nets $gate_nets strap_nets $strap_nets \
            band_bottom $band_bottom band_top $band_top]
        set y $band_top
        incr row_index
    }

    set inner_half 0
    dict for {index row} $plan {
        set inner_half [expr {max($inner_half, [dict get $row half_width] + $clearance)}]
    }
    return [list $plan $ties [expr {$y + $clearance}] $inner_half]
}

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

# Tap ring of the given width around an inner box centred on x = 0, with tie
# rows across it. Returns the outer half width, bottom and top.
proc tap_ring {inner_half bottom top width type {ties {}}} {
    global tie_height
    set outer_half [expr {$inner_half + $width}]
    set outer_bottom [expr {$bottom - $width}]
    set outer_top [expr {$top + $width}]
    box_ring -$inner_half $bottom $inner_half $top $width $type
    foreach tie $ties {
        tap -$outer_half $tie $outer_half [expr {$tie + $tie_height}] $type
    }
    return [list $outer_half $outer_bottom $outer_top]
}

# Units with their finger vias, Metal2 straps over the fingers and gate
# tracks above each row. Dummies are tied to the ring at inner_half in Metal1.
# Returns the tracks as {net low high half_width}.
proc place_units {plan inner_half} {
    global unit_of strap_space gate_track stripe_half bar_half
    set tracks {}
    dict for {index row} $plan {
        set center [dict get $row center]
        set half [dict get $row half_width]

        # Straps only span the finger length that every unit of the row shares.
        set band_low -1e9
        set band_high 1e9
        foreach name [dict get $row names] {
            lassign [levels [shape [dict get $unit_of $name size]] $center] low high
            set band_low [expr {max($band_low, $low + 0.1)}]
            set band_high [expr {min($band_high, $high - 0.1)}]
        }
        set strap_nets [dict get $row strap_nets]
        set count [llength $strap_nets]
        set strap [expr {($band_high - $band_low - ($count - 1) * $strap_space) / $count}]
        if {$strap < 0.5} {
            error "row $index: fingers too short for $count straps"
        }
        set strap_y {}
        set i 0
        foreach net $strap_nets {
            set low [expr {$band_low + $i * ($strap + $strap_space)}]
            dict set strap_y $net [list $low [expr {$low + $strap}]]
            lappend tracks [list $net $low [expr {$low + $strap}] $half]
            incr i
        }

        # Gate tracks
        set gate_y {}
        set i 0
        foreach net [dict get $row gate_nets] {
            set low [expr {[dict get $row band_bottom] + $i * ($gate_track + $strap_space)}]
            dict set gate_y $net [list $low [expr {$low + $gate_track}]]
            lappend tracks [list $net $low [expr {$low + $gate_track}] $half]
            incr i
        }

        foreach slot [dict get $row placed] {
            lassign $slot name size x
            box values [um $x] [um $center] [um $x] [um $center]
            getcell unit_$size child 0 0
            set s [shape $size]
            set fingers [dict get $s nf]
            set pitch [dict get $s pitch]
            lassign [levels $s $center] stripe_low stripe_high bar
            set left [expr {$x - $fingers * $pitch / 2.0}]
            set right [expr {$x + $fingers * $pitch / 2.0}]

            if {$name eq "dummy"} {
                set edge [expr {$x < 0 ? -$inner_half - 0.1 : $inner_half + 0.1}]
                rect m1 [expr {min($edge, $left - $stripe_half)}] [expr {$bar - $bar_half}] \
                    [expr {max($edge, $right + $stripe_half)}] [expr {$bar + $bar_half}]
                for {set k 0} {$k <= $fingers} {incr k} {
                    set sx [expr {$left + $k * $pitch}]
                    rect m1 [expr {$sx - $stripe_half}] $stripe_high [expr {$sx + $stripe_half}] $bar
                }
                continue
            }

            set unit [dict get $unit_of $name]
            for {set k 0} {$k <= $fingers} {incr k} {
                set sx [expr {$left + $k * $pitch}]
                set net [dict get $unit [expr {$k % 2 ? "source" : "drain"}]]
                lassign [dict get $strap_y $net] low high
                via via1 [expr {$sx - 0.16}] $low [expr {$sx + 0.16}] $high
            }
            lassign [dict get $gate_y [dict get $unit gate]] low high
            rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [dict get $row band_top]
            via via1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
        }
    }
    return $tracks
}

# Metal2 over every track, out to its spine. The supply's tracks instead
# cross the whole ring at ring_half and drop into it on both sides.
proc track_wires {tracks spines supply ring_half ring_width} {
    foreach {net x width edge} $spines {
        dict set spine_of $net [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    }
    foreach track $tracks {
        lassign $track net low high half
        if {$net eq $supply} {
            set x1 [expr {-$ring_half + 0.1}]
            set x2 [expr {$ring_half - 0.1}]
            via via1 $x1 $low [expr {$x1 + $ring_width - 0.2}] $high
            via via1 [expr {$x2 - $ring_width + 0.2}] $low $x2 $high
        } else {
            lassign [dict get $spine_of $net] spine_left spine_right
            set x1 [expr {min(-$half, $spine_left)}]
            set x2 [expr {max($half, $spine_right)}]
        }
        rect m2 $x1 $low $x2 $high
    }
}

# Metal3 spines over each net's tracks, out to the ring at the edge that
# carries the net's pin (bottom, top or none). Matched nets span the union
# of their tracks, so their spines are equally long. Returns the pins.
proc draw_spines {spines tracks ring_bottom ring_top ring_width {matched {}}} {
    set reach {}
    foreach track $tracks {
        lassign $track net low high
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] old_low old_high
            set low [expr {min($low, $old_low)}]
            set high [expr {max($high, $old_high)}]
        }
        dict set reach $net [list $low $high]
    }

    # Matched nets
    if {[llength $matched]} {
        lassign [dict get $reach [lindex $matched 0]] low high
        foreach net $matched {
            lassign [dict get $reach $net] net_low net_high
            set low [expr {min($low, $net_low)}]
            set high [expr {max($high, $net_high)}]
        }
        foreach net $matched {
            dict set reach $net [list $low $high]
        }
    }

    set pins {}
    foreach {net x width edge} $spines {
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        lassign [dict get $reach $net] low high
        if {$edge eq "bottom"} {
            set low $ring_bottom
            dict set pins $net [list $x1 $ring_bottom $x2 [expr {$ring_bottom + $ring_width}] m3]
        } elseif {$edge eq "top"} {
            set high $ring_top
            dict set pins $net [list $x1 [expr {$ring_top - $ring_width}] $x2 $ring_top m3]
        }
        rect m3 $x1 $low $x2 $high
        foreach track $tracks {
            lassign $track track_net track_low track_high
            if {$track_net eq $net} {
                via via2 $x1 $track_low $x2 $track_high
            }
        }
    }
    return $pins
}

# Flatten first, so that the thick-oxide marker is generated over the whole
# block at once, then label the ports and write the GDS.
proc write_block {cell pins port_order width height} {
    flatten $cell
    load $cell
    label_ports $pins $port_order
    puts [format "%s size: %.2f x %.2f um" $cell $width $height]
    gds write $cell.gds
}

# Blocks of several sections, rows of loose devices and poly resistors

# Poly resistor cell from the kit's generator, the active body between
# two dummies. Returns its box as {x1 y1 x2 y2}, drawn upright.
proc resistor_cell {name type w l} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] [dict create \
        w $w l $l nx 3 guard 0 bar 0 vias 0 doports 0]]
    set saved [units]
    units microns
    select top cell
    set bounds [box values]
    select clear
    units {*}$saved
    return [lmap value $bounds {expr {$value}}]
}

# Width and device height of a loose MOS row, with its source and drain nets
# and its gate nets in order of first use
proc loose_measure {devices} {
    global unit_gap unit_of
    set total [expr {([llength $devices] - 1) * $unit_gap}]
    set height 0
    set sd_nets {}
    set gate_nets {}
    foreach name $devices {
        set unit [dict get $unit_of $name]
        set s [shape [dict get $unit size]]
        set total [expr {$total + [dict get $s width]}]
        set height [expr {max($height, [dict get $s height])}]
        foreach net [list [dict get $unit drain] [dict get $unit source]] {
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
        if {[dict get $unit gate] ni $gate_nets} {lappend gate_nets [dict get $unit gate]}
    }
    return [list $total $height $sd_nets $gate_nets]
}

# Height and half width of a loose row. A MOS row is {mos devices}, with
# devices as unit table rows. A resistor row is {res cell w left right}.
proc loose_size {row} {
    global unit_gap strap_space gate_track unit_of cell_box
    lassign $row kind body
    if {$kind eq "res"} {
        lassign [dict get $cell_box [lindex $body 0]] x1 y1 x2 y2
        return [list [expr {$x2 - $x1 + 0.36 + 2 * ($gate_track + 0.3)}] [expr {$y2 + 0.6}]]
    }
    lassign [loose_measure $body] total height sd_nets gate_nets
    set tracks [expr {[llength $sd_nets] + [llength $gate_nets]}]
    set height [expr {$height + 0.6 + $tracks * ($gate_track + $strap_space) - 2 * $strap_space}]
    return [list $height [expr {$total / 2.0}]]
}

# Loose MOS devices in a row from bottom, with their source and drain tracks
# below and their gate tracks above. Returns the tracks.
proc loose_mos {devices bottom} {
    global unit_gap strap_space gate_track unit_of stripe_half
    set track_pitch [expr {$gate_track + $strap_space}]
    lassign [loose_measure $devices] total height sd_nets gate_nets
    set half [expr {$total / 2.0}]

    # Track bands
    set tracks {}
    set y $bottom
    foreach net $sd_nets {
        dict set track_y $net [list $y [expr {$y + $gate_track}]]
        lappend tracks [list $net $y [expr {$y + $gate_track}] $half]
        set y [expr {$y + $track_pitch}]
    }
    set center [expr {$y - $strap_space + 0.3 + $height / 2.0}]
    set y [expr {$center + $height / 2.0 + 0.3}]
    foreach net $gate_nets {
        dict set gate_y $net [list $y [expr {$y + $gate_track}]]
        lappend tracks [list $net $y [expr {$y + $gate_track}] $half]
        set y [expr {$y + $track_pitch}]
    }
    set band_top [expr {$y - $strap_space}]

    # Devices
    set x [expr {-$half}]
    foreach name $devices {
        set unit [dict get $unit_of $name]
        set size [dict get $unit size]
        set s [shape $size]
        set x [expr {$x + [dict get $s width] / 2.0}]
        box values [um $x] [um $center] [um $x] [um $center]
        getcell unit_$size child 0 0
        set fingers [dict get $s nf]
        set pitch [dict get $s pitch]
        lassign [levels $s $center] stripe_low stripe_high bar
        set left [expr {$x - $fingers * $pitch / 2.0}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$left + $k * $pitch}]
            lassign [dict get $track_y [dict get $unit [expr {$k % 2 ? "source" : "drain"}]]] low high
            rect m1 [expr {$sx - $stripe_half}] $low [expr {$sx + $stripe_half}] \
                [expr {($stripe_low + $stripe_high) / 2.0}]
            via via1 [expr {$sx - 0.16}] $low [expr {$sx + 0.16}] $high
        }
        lassign [dict get $gate_y [dict get $unit gate]] low high
        rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] $band_top
        via via1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
        set x [expr {$x + [dict get $s width] / 2.0 + $unit_gap}]
    }
    return $tracks
}

# Resistor turned to lie along x, from bottom, the active body in the
# middle. An end on the supply and the dummies' ends go to the ring in
# Metal1. A left end on a signal takes a track below, a right end one above.
# Returns the tracks and the marker box over the bodies.
proc loose_res {cell w left right bottom supply inner_half} {
    global cell_box gate_track
    lassign [dict get $cell_box $cell] x1 y1 x2 y2
    set half_length [expr {$y2 - 0.43}]
    set pitch [expr {$w + 0.48}]
    set tracks {}
    set y $bottom
    if {$left ne $supply} {
        set left_track [list $y [expr {$y + $gate_track}]]
        set y [expr {$y + $gate_track + 0.3}]
    }
    set center [expr {$y + $x2 + 0.18}]
    box values 0 [um $center] 0 [um $center]
    getcell $cell 90 child 0 0
    set top [expr {$center + $x2 + 0.18}]
    set marker [list [expr {-$y2 - 0.18}] [expr {$center + $x1 - 0.18}] \
        [expr {$y2 + 0.18}] $top]

    foreach side {-1 1} net [list $left $right] {
        set pad_inner [expr {$half_length + 0.095}]
        set pad_outer [expr {$half_length + 0.385}]
        set edge [expr {$inner_half + 0.1}]
        foreach body {-1 0 1} {
            set pad_y [expr {$center + $body * $pitch}]
            set pad_low [expr {$pad_y - $w / 2.0 + 0.02}]
            set pad_high [expr {$pad_y + $w / 2.0 - 0.02}]
            if {$body != 0 || $net eq $supply} {
                rect m1 [expr {min($side * $pad_inner, $side * $edge)}] $pad_low \
                    [expr {max($side * $pad_inner, $side * $edge)}] $pad_high
                continue
            }
            set via_x [expr {$side * ($pad_outer + 0.25)}]
            set far [expr {$via_x + $side * 0.25}]
            rect m1 [expr {min($side * $pad_inner, $far)}] $pad_low \
                [expr {max($side * $pad_inner, $far)}] $pad_high
            via via1 [expr {$via_x - 0.2}] $pad_low [expr {$via_x + 0.2}] $pad_high
            if {$side < 0} {
                lassign $left_track low high
                rect m2 [expr {$via_x - 0.25}] $low [expr {$via_x + 0.25}] $pad_high
            } else {
                set low [expr {$top + 0.3}]
                set high [expr {$low + $gate_track}]
                rect m2 [expr {$via_x - 0.25}] $pad_low [expr {$via_x + 0.25}] $high
            }
            lappend tracks [list $net $low [expr {$low + $gate_track}] [expr {$y2 + 0.6}]]
        }
    }
    return [list $tracks $marker]
}

# Vertical plan of a section: matched rows (plan_rows) under loose rows.
# Returns the plan, tie rows, loose rows' bottoms, inner top and half width.
proc plan_section {matched loose} {
    global clearance strap_space tie_height
    set plan {}
    set ties {}
    set y $clearance
    set inner_half 0
    if {[llength $matched]} {
        lassign [plan_rows $matched] plan ties inner_top inner_half
        set y [expr {$inner_top - $clearance}]
    }
    set bottoms {}
    foreach row $loose {
        if {[llength $plan] || [llength $bottoms]} {
            set y [expr {$y + $strap_space}]
            lappend ties $y
            set y [expr {$y + $tie_height + $clearance}]
        }
        lappend bottoms $y
        lassign [loose_size $row] height half
        set y [expr {$y + $height}]
        set inner_half [expr {max($inner_half, $half + $clearance)}]
    }
    return [dict create plan $plan ties $ties loose $loose bottoms $bottoms \
        top [expr {$y + $clearance}] half $inner_half]
}

# Draw a planned section in its own cell: an NMOS section in a substrate
# ring, a PMOS one in an n-well ring inside a substrate ring.
# Returns its tracks, outer box and resistor markers.
proc draw_section {cell type section inner_half spines supply} {
    global ring_width
    set well_margin 1.0
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set top [dict get $section top]
    set ties [dict get $section ties]

    if {$type eq "nmos"} {
        lassign [tap_ring $inner_half 0 $top $ring_width p $ties] outer_half bottom top
        set ring_half $outer_half
    } else {
        lassign [tap_ring $inner_half 0 $top $ring_width n $ties] ring_half well_bottom well_top
        rect nwell [expr {-$ring_half - $well_margin}] [expr {$well_bottom - $well_margin}] \
            [expr {$ring_half + $well_margin}] [expr {$well_top + $well_margin}]
        lassign [tap_ring [expr {$ring_half + 2 * $well_margin}] [expr {$well_bottom - 2 * $well_margin}] \
            [expr {$well_top + 2 * $well_margin}] $ring_width p] outer_half bottom top
    }

    set tracks {}
    set markers {}
    if {[llength [dict get $section plan]]} {
        set tracks [place_units [dict get $section plan] $inner_half]
    }
    foreach row [dict get $section loose] y [dict get $section bottoms] {
        lassign $row kind body
        if {$kind eq "mos"} {
            lappend tracks {*}[loose_mos $body $y]
        } else {
            lassign [loose_res {*}$body $y $supply $inner_half] res_tracks marker
            lappend tracks {*}$res_tracks
            lappend markers $marker
        }
    }
    track_wires $tracks $spines $supply $ring_half $ring_width
    return [dict create tracks $tracks half $outer_half bottom $bottom top $top markers $markers]
}

# Tracks moved up by offset
proc shift_tracks {tracks offset} {
    set moved {}
    foreach track $tracks {
        lassign $track net low high half
        lappend moved [list $net [expr {$low + $offset}] [expr {$high + $offset}] $half]
    }
    return $moved
}

# Sections stacked bottom up in the block's cell, their substrate rings
# overlapping. Returns the tracks, the markers and the outer box.
proc stack_sections {cell sections} {
    global ring_width
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set tracks {}
    set markers {}
    set half 0
    set block_bottom [dict get [lindex $sections 1] bottom]
    set y $block_bottom
    foreach {name section} $sections {
        set offset [expr {$y - [dict get $section bottom]}]
        box values 0 [um $offset] 0 [um $offset]
        getcell $name child 0 0
        lappend tracks {*}[shift_tracks [dict get $section tracks] $offset]
        foreach marker [dict get $section markers] {
            lassign $marker x1 y1 x2 y2
            lappend markers [list $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]]
        }
        set half [expr {max($half, [dict get $section half])}]
        set y [expr {[dict get $section top] + $offset - $ring_width}]
    }
    return [list $tracks $markers $half $block_bottom [expr {$y + $ring_width}]]
}

# write_block flattens, which drops mask hints, so the rppd marker
# (EXTBlock, 111/0) goes on the flat cell and the GDS is written again.
# Magic then leaves out the resistor's own pSD, which is hinted too.
proc mark_resistors {cell markers} {
    load $cell
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK [join [concat {*}$markers]]
    property MASKHINTS_PSD [join [concat {*}$markers]]
    units {*}$saved
    gds write $cell.gds
}

# Blocks of placed rows with routing bands, and the pin buffer

# Routing pitch: Metal2 tracks and Metal3 spines, and the gap between two
# tracks that share a level
set track_width 0.4
set track_pitch 0.7
set track_gap 0.5
set spine_width 0.5
set spine_pitch 1.0
set drop_half 0.16
set tap_width 1.0
set well_margin 1.0

# Size that a row's dummies take, and row items that the block draws itself,
# each given as a command prefix taking size, nets or place
set dummy_size {}
set row_items {}

# Pin buffer sizes, as in cells/pbuf_pin.spice
set pin_sizes {
    pin_p    {type pmos w 0.5 l 4   ng 1}
    pin_n    {type nmos w 0.5 l 8   ng 1}
    switch_p {type pmos w 1   l 0.5 ng 1}
    switch_n {type nmos w 0.5 l 0.5 ng 1}
}

# Device rows of one pin buffer: a Schmitt trigger and two inverters
proc pin_devices {pin in on off} {
    set mid_p p_mid$pin
    set mid_n n_mid$pin
    set inverted pin_n$pin
    return [list \
        P1_$pin pin_p    $mid_p    $in       vdd \
        P2_$pin pin_p    $inverted $in       $mid_p \
        P3_$pin pin_p    $mid_p    $inverted vss \
        N1_$pin pin_n    $mid_n    $in       vss \
        N2_$pin pin_n    $inverted $in       $mid_n \
        N3_$pin pin_n    $mid_n    $inverted vdd \
        PA_$pin switch_p $on       $inverted vdd \
        NA_$pin switch_n $on       $inverted vss \
        PB_$pin switch_p $off      $on       vdd \
        NB_$pin switch_n $off      $on       vss]
}

# One tap and the devices of each pin buffer, for a row of either type
proc pin_group {pins kind} {
    set items {}
    foreach pin $pins {
        lappend items tap
        foreach device [expr {$kind eq "n" ? {N1 N2 N3 NA NB} : {P1 P2 P3 PA PB}}] {
            lappend items ${device}_$pin
        }
    }
    return $items
}

# Unit cells for a sizes table whose entries carry their type
proc typed_unit_cells {table} {
    set by_type {nmos {} pmos {}}
    dict for {size spec} $table {
        dict set by_type [dict get $spec type] $size $spec
    }
    mixed_unit_cells [dict get $by_type nmos] [dict get $by_type pmos]
}

# Width and height of a row item
proc item_size {item} {
    global unit_of tap_width dummy_size row_items
    if {$item eq "tap"} {
        return [list $tap_width 0]
    }
    if {[dict exists $row_items $item]} {
        return [{*}[dict get $row_items $item] size]
    }
    set size [expr {$item eq "dummy" ? $dummy_size : [dict get $unit_of $item size]}]
    set s [shape $size]
    return [list [dict get $s width] [dict get $s height]]
}

# Nets that an item list drops to its stripe band
proc stripe_nets {items well} {
    global unit_of row_items
    set nets {}
    foreach item $items {
        if {$item in {tap dummy}} {
            set found [expr {$well eq "n" ? "vdd" : "vss"}]
        } elseif {[dict exists $row_items $item]} {
            set found [{*}[dict get $row_items $item] nets]
        } else {
            set found [list [dict get $unit_of $item drain] [dict get $unit_of $item source]]
        }
        foreach net $found {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}


# Place one row, centred, with its bottom at the given y. Source and drain
# stripes drop to a band below the row and gates rise to a band above it.
# With paint 0 nothing is drawn. Returns the row's top, its half width and
# its drops as {net x y direction}.
proc place_row {items bottom well {paint 1}} {
    global unit_of unit_gap stripe_half bar_half dummy_size row_items

    set total [expr {([llength $items] - 1) * $unit_gap}]
    set height 0
    foreach item $items {
        lassign [item_size $item] width item_height
        set total [expr {$total + $width}]
        set height [expr {max($height, $item_height)}]
    }
    set center [expr {$bottom + $height / 2.0}]
    set supply [expr {$well eq "n" ? "vdd" : "vss"}]

    set drops {}
    set x [expr {-$total / 2.0}]
    foreach item $items {
        lassign [item_size $item] width
        set middle [expr {$x + $width / 2.0}]

        if {$item eq "tap"} {
            if {$paint} {
                tap $x $bottom [expr {$x + $width}] [expr {$bottom + $height}] $well
            }
            lappend drops [list $supply $middle [expr {$bottom + 0.3}] down]

        } elseif {[dict exists $row_items $item]} {
            lappend drops {*}[{*}[dict get $row_items $item] [expr {$paint ? "place" : "drops"}] $x $center]

        } else {
            set size [expr {$item eq "dummy" ? $dummy_size : [dict get $unit_of $item size]}]
            if {$paint} {
                lassign [place_device $size $middle $center] stripes stripe_low stripe_high bar
            } else {
                lassign [device_geometry $size $middle $center] stripes stripe_low stripe_high bar
            }

            # Dummies have every terminal on the supply
            if {$item eq "dummy"} {
                if {$paint} {
                    rect m1 [expr {[lindex $stripes 0] - $stripe_half}] [expr {$bar - $bar_half}] \
                        [expr {[lindex $stripes end] + $stripe_half}] [expr {$bar + $bar_half}]
                    foreach sx $stripes {
                        rect m1 [expr {$sx - $stripe_half}] $stripe_high [expr {$sx + $stripe_half}] $bar
                    }
                }
                lappend drops [list $supply [lindex $stripes 0] $stripe_high down]
            } else {
                set device [dict get $unit_of $item]
                set k 0
                foreach sx $stripes {
                    set net [dict get $device [expr {$k % 2 ? "source" : "drain"}]]
                    lappend drops [list $net $sx $stripe_high down]
                    incr k
                }
                lappend drops [list [dict get $device gate] $middle $bar up]
            }
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    return [list [expr {$bottom + $height}] [expr {$total / 2.0}] $drops]
}

# Each net's x span over its drops of one direction, in order of first use
proc drop_spans {drops direction} {
    set spans {}
    foreach drop $drops {
        lassign $drop net x y way
        if {$way ne $direction} continue
        set left [expr {$x - 0.3}]
        set right [expr {$x + 0.3}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] old_left old_right
            set left [expr {min($left, $old_left)}]
            set right [expr {max($right, $old_right)}]
        }
        dict set spans $net [list $left $right]
    }
    return $spans
}

# Metal3 spines for nets that span several bands or reach the edge, placed by
# band number before any band has a height. reach_of gives the other places a
# net must reach, in the same numbers (-1 below the first band). Each spine goes
# as near the middle of its net's spans as the spines already placed let it, and
# two spines share an x only with a band between them.
# Returns a dict of net to {x low high}, low and high in band numbers.
proc place_spines {spans_of reach_of} {
    global spine_pitch
    set bands_of {}
    set middles_of {}
    dict for {band spans} $spans_of {
        dict for {net span} $spans {
            lassign $span left right
            dict lappend bands_of $net $band
            dict lappend middles_of $net [expr {($left + $right) / 2.0}]
        }
    }
    set wanted {}
    dict for {net bands} $bands_of {
        if {[llength $bands] < 2 && ![dict exists $reach_of $net]} continue
        set reached $bands
        if {[dict exists $reach_of $net]} {
            lappend reached {*}[dict get $reach_of $net]
        }
        set low [tcl::mathfunc::min {*}$reached]
        set high [tcl::mathfunc::max {*}$reached]
        set middles [dict get $middles_of $net]
        set preferred [expr {[tcl::mathop::+ {*}$middles] / double([llength $middles])}]
        lappend wanted [list $net $preferred $low $high [expr {$high - $low}]]
    }

    # Longest first
    set spines {}
    foreach want [lsort -real -decreasing -index 4 $wanted] {
        lassign $want net preferred low high
        set preferred [expr {round($preferred / $spine_pitch) * $spine_pitch}]
        for {set step 0} {1} {incr step} {
            set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
            set free 1
            dict for {other spine} $spines {
                lassign $spine other_x other_low other_high
                if {abs($other_x - $x) < $spine_pitch - 0.01 && $other_low <= $high + 1 && $low <= $other_high + 1} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set spines $net [list $x $low $high]
    }
    return $spines
}

# Levels of one band. Each net's span is stretched to its spine, and nets
# whose spans keep track_gap apart share a level, filled from the left.
# Returns the level count and the tracks as {net level left right}.
proc pack_band {spans spines} {
    global spine_width track_gap
    set half [expr {$spine_width / 2.0}]
    set stretched {}
    dict for {net span} $spans {
        lassign $span left right
        if {[dict exists $spines $net]} {
            set x [lindex [dict get $spines $net] 0]
            set left [expr {min($left, $x - $half)}]
            set right [expr {max($right, $x + $half)}]
        }
        lappend stretched [list $net $left $right]
    }
    set ends {}
    set tracks {}
    foreach entry [lsort -real -index 1 $stretched] {
        lassign $entry net left right
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] + $track_gap > $left} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $level $right
        }
        lappend tracks [list $net $level $left $right]
    }
    return [list [llength $ends] $tracks]
}

# A packed band's tracks from its bottom up, as {net low high left right}
proc band_tracks {levels bottom} {
    global track_width track_pitch
    set tracks {}
    foreach track $levels {
        lassign $track net level left right
        set low [expr {$bottom + $level * $track_pitch}]
        lappend tracks [list $net $low [expr {$low + $track_width}] $left $right]
    }
    return $tracks
}

# Metal1 from every drop to its net's track, with a via
proc connect_drops {drops direction tracks} {
    global drop_half
    foreach track $tracks {
        dict set track_of [lindex $track 0] $track
    }
    foreach drop $drops {
        lassign $drop net x y way
        if {$way ne $direction} continue
        lassign [dict get $track_of $net] - low high
        if {$direction eq "down"} {
            rect m1 [expr {$x - $drop_half}] $low [expr {$x + $drop_half}] $y
        } else {
            rect m1 [expr {$x - $drop_half}] $y [expr {$x + $drop_half}] $high
        }
        via via1 [expr {$x - $drop_half}] $low [expr {$x + $drop_half}] $high
    }
}

# Draw tracks out to their spines and the spines with their vias. Spines are
# given as {net x low high}.
proc draw_routes {tracks spines} {
    global spine_width
    set half [expr {$spine_width / 2.0}]
    foreach spine $spines {
        dict set spine_of [lindex $spine 0] [lindex $spine 1]
    }
    foreach track $tracks {
        lassign $track net low high left right
        if {[dict exists $spine_of $net]} {
            set x [dict get $spine_of $net]
            set left [expr {min($left, $x - $half)}]
            set right [expr {max($right, $x + $half)}]
            via via2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        }
        rect m2 $left $low $right $high
    }
    foreach spine $spines {
        lassign $spine net x low high
        rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}

# Via stack from a ring's Metal1 up to a spine
proc ring_contact {x low high} {
    global spine_width
    set half [expr {$spine_width / 2.0}]
    via via1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    via via2 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Rows, each {well items}, bottom up with their bands, substrate rows first.
# The n-well and its tap ring sit between the last substrate row's gate band
# and the first well row's stripe band, and a substrate ring goes around all.
# Spines carry the pins to the ring's outer edge. Writes the block's GDS.
proc draw_rows {cell rows bottom_pins top_pins port_order} {
    global clearance well_margin ring_width track_pitch spine_width
    cellname create ${cell}_placed
    load ${cell}_placed
    box values 0 0 0 0

    # Bands, numbered bottom up: each row's stripe band, then its gate band
    set spans_of {}
    set band 0
    set previous p
    foreach row $rows {
        lassign $row well items
        if {$well ne $previous} {
            set well_band [expr {$band - 0.5}]
            set previous $well
        }
        lassign [place_row $items 0 $well 0] - - drops
        dict set spans_of $band [drop_spans $drops down]
        dict set spans_of [expr {$band + 1}] [drop_spans $drops up]
        incr band 2
    }

    # Spines first, so that each band packs its tracks stretched to them
    set reach_of {}
    foreach net $bottom_pins {
        dict lappend reach_of $net -1
    }
    foreach net $top_pins {
        dict lappend reach_of $net $band
    }
    dict lappend reach_of vdd $well_band
    set spines [place_spines $spans_of $reach_of]
    dict for {index spans} $spans_of {
        dict set packed $index [pack_band $spans $spines]
    }

    # Rows and their bands, bottom up
    set y $clearance
    set tracks {}
    set half_of {p 0 n 0}
    set previous p
    set band 0
    foreach row $rows {
        lassign $row well items
        if {$well ne $previous} {
            set y [expr {$y + $clearance}]
            set well_bottom $y
            set well_ring_bottom [expr {$y + $well_margin}]
            set y [expr {$well_ring_bottom + $ring_width + $clearance}]
            set previous $well
        }

        lassign [dict get $packed $band] count levels
        set row_bottom [expr {$y + $count * $track_pitch + $clearance / 2.0}]
        lassign [place_row $items $row_bottom $well] row_top half drops
        set stripe_tracks [band_tracks $levels $y]
        connect_drops $drops down $stripe_tracks

        lassign [dict get $packed [expr {$band + 1}]] count levels
        set gate_bottom [expr {$row_top + $clearance / 2.0}]
        set gate_tracks [band_tracks $levels $gate_bottom]
        connect_drops $drops up $gate_tracks

        lappend tracks {*}$stripe_tracks {*}$gate_tracks
        set y [expr {$gate_bottom + $count * $track_pitch}]
        dict set half_of $well [expr {max([dict get $half_of $well], $half)}]
        incr band 2
    }
    set well_ring_top [expr {$y + $clearance}]
    set well_top [expr {$well_ring_top + $ring_width + $well_margin}]
    set inner_top [expr {$well_top + $well_margin}]
    set ring_bottom -$ring_width
    set ring_top [expr {$inner_top + $ring_width}]

    # Each spine from its net's lowest track or edge to its highest
    set drawn {}
    dict for {net spine} $spines {
        set low 1e9
        set high -1e9
        foreach track $tracks {
            lassign $track track_net track_low track_high
            if {$track_net eq $net} {
                set low [expr {min($low, $track_low)}]
                set high [expr {max($high, $track_high)}]
            }
        }
        if {$net in $bottom_pins} {
            set low $ring_bottom
        }
        if {$net in $top_pins} {
            set high $ring_top
        }
        if {$net eq "vdd"} {
            set low [expr {min($low, $well_ring_bottom)}]
        }
        lappend drawn [list $net [lindex $spine 0] $low $high]
    }
    draw_routes $tracks $drawn

    # N-well with its tap ring, then the substrate ring around everything
    set well_inner [expr {[dict get $half_of n] + $clearance}]
    lassign [tap_ring $well_inner [expr {$well_ring_bottom + $ring_width}] $well_ring_top $ring_width n] well_half
    rect nwell [expr {-$well_half - $well_margin}] $well_bottom \
        [expr {$well_half + $well_margin}] $well_top

    set inner_half [expr {max($well_half + 2 * $well_margin, [dict get $half_of p] + $clearance)}]
    foreach spine $drawn {
        set inner_half [expr {max($inner_half, abs([lindex $spine 1]) + $spine_width / 2.0 + $clearance)}]
    }
    lassign [tap_ring $inner_half 0 $inner_top $ring_width p] outer_half

    # Supply spines also join their rings
    set pins {}
    foreach spine $drawn {
        lassign $spine net x
        set x1 [expr {$x - $spine_width / 2.0}]
        set x2 [expr {$x + $spine_width / 2.0}]
        if {$net eq "vss"} {
            ring_contact $x $ring_bottom 0
        } elseif {$net eq "vdd"} {
            ring_contact $x $well_ring_bottom [expr {$well_ring_bottom + $ring_width}]
        }
        if {$net in $bottom_pins} {
            dict set pins $net [list $x1 $ring_bottom $x2 0 m3]
        } elseif {$net in $top_pins} {
            dict set pins $net [list $x1 $inner_top $x2 $ring_top m3]
        }
    }

    write_block $cell $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
}
