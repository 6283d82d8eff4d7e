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

set port_order {vdd drain_p drain_n mirror_in out1 vbp vbp_casc}

# Spacing
set unit_gap      1.0
set clearance     1.0
set strap_space   0.6
set gate_track    0.8
set tie_height    0.6
set ring_width    1.0
set well_margin   1.0

# Unit cells
unit_cells pmos

cellname create pbuf_fold_placed
load pbuf_fold_placed
box values 0 0 0 0

# Unit lookup
foreach {name size drain gate source} $units {
    dict set unit_of $name [dict create size $size drain $drain gate $gate source $source]
}

# Vertical plan
set y $clearance
set row_index 0
set ties {}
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
set inner_top [expr {$y + $clearance}]
set inner_half 0
dict for {index row} $plan {
    set inner_half [expr {max($inner_half, [dict get $row half_width] + $clearance)}]
}

# Well ring, tie rows and the n-well over them
set well_half [expr {$inner_half + $ring_width}]
set well_bottom [expr {-$ring_width}]
set well_top [expr {$inner_top + $ring_width}]
rect nwell [expr {-$well_half - $well_margin}] [expr {$well_bottom - $well_margin}] \
    [expr {$well_half + $well_margin}] [expr {$well_top + $well_margin}]
tap -$well_half $well_bottom $well_half 0 n
tap -$well_half $inner_top $well_half $well_top n
tap -$well_half $well_bottom -$inner_half $well_top n
tap $inner_half $well_bottom $well_half $well_top n
foreach tie $ties {
    tap -$well_half $tie $well_half [expr {$tie + $tie_height}] n
}

# Substrate ring, kept clear of the n-well by the same margin
set ring_inner [expr {$well_half + 2 * $well_margin}]
set outer_half [expr {$ring_inner + $ring_width}]
set ring_bottom [expr {$well_bottom - 2 * $well_margin - $ring_width}]
set ring_top [expr {$well_top + 2 * $well_margin + $ring_width}]
tap -$outer_half $ring_bottom $outer_half [expr {$ring_bottom + $ring_width}]
tap -$outer_half [expr {$ring_top - $ring_width}] $outer_half $ring_top
tap -$outer_half $ring_bottom -$ring_inner $ring_top
tap $ring_inner $ring_bottom $outer_half $ring_top

# Units, straps and gate tracks
set tracks {}
dict for {index row} $plan {
    set center [dict get $row center]
    set half [dict get $row half_width]

    # Strap tracks over the fingers that every unit of the row shares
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

    # Gate tracks above the row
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
            # Dummy: fingers, gate and well ring all tied in metal1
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

# Tracks reach the spines, and vdd tracks reach the well ring on both sides
foreach {net x width edge} $spines {
    dict set spine_of $net [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
}
foreach track $tracks {
    lassign $track net low high half
    lassign [dict get $spine_of $net] spine_left spine_right
    set x1 [expr {min(-$half, $spine_left)}]
    set x2 [expr {max($half, $spine_right)}]
    if {$net eq "vdd"} {
        set x1 [expr {-$well_half + 0.1}]
        set x2 [expr {$well_half - 0.1}]
        via via1 $x1 $low [expr {$x1 + $ring_width - 0.2}] $high
        via via1 [expr {$x2 - $ring_width + 0.2}] $low $x2 $high
    }
    rect m2 $x1 $low $x2 $high
}

# Spines and pins
set pins {}
foreach {net x width edge} $spines {
    lassign [dict get $spine_of $net] x1 x2
    set low {}
    set high {}
    foreach track $tracks {
        if {[lindex $track 0] ne $net} continue
        lassign $track - track_low track_high
        if {$low eq {} || $track_low < $low} {set low $track_low}
        if {$high eq {} || $track_high > $high} {set high $track_high}
        via via2 $x1 $track_low $x2 $track_high
    }
    if {$edge eq "bottom"} {
        rect m3 $x1 $ring_bottom $x2 $high
        dict set pins $net [list $x1 $ring_bottom $x2 [expr {$ring_bottom + $ring_width}] m3]
    } else {
        rect m3 $x1 $low $x2 $ring_top
        dict set pins $net [list $x1 [expr {$ring_top - $ring_width}] $x2 $ring_top m3]
    }
}

# Flatten so the thick-oxide marker is generated over the whole block at once.
flatten pbuf_fold
load pbuf_fold

label_ports $pins $port_order

puts [format "pbuf_fold size: %.2f x %.2f um" [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]]
gds write pbuf_fold.gds
quit -noprompt
