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

# Metal3 spines: net, x, and the cell edge that carries its pin
set spines {
    mirror_in         -12 top
    inp                -9 bottom
    mirror_bottom_in   -6 {}
    drain_p            -3 bottom
    tail                0 bottom
    drain_n             3 bottom
    mirror_bottom_out   6 {}
    inn                 9 bottom
    out1               12 top
    vbn_casc           15 top
}

foreach {net x edge} $spines {dict set spine_of $net $x}

set port_order {inp inn tail drain_p drain_n mirror_in out1 vbn_casc vss}

# Spacing
set unit_gap      1.0
set clearance     1.0
set strap_space   0.6
set gate_track    0.8
set spine_width   1.0
set tie_height    0.6
set ring_width    1.0

# Unit cells
unit_cells nmos

cellname create pbuf_core_placed
load pbuf_core_placed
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
    set s [shape [dict get $unit_of [lindex $names 0] size]]
    set d [shape $dummy_size]
    set height [expr {max([dict get $s height], [dict get $d height])}]
    set center [expr {$y + $height / 2.0}]

    set slots [concat [list dummy] $names [list dummy]]
    set total [expr {2 * [dict get $d width] + [llength $names] * [dict get $s width] \
        + ([llength $slots] - 1) * $unit_gap}]
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach slot $slots {
        if {$slot eq "dummy"} {
            set size $dummy_size
        } else {
            set size [dict get $unit_of $slot size]
        }
        set width [dict get [shape $size] width]
        lappend placed [list $slot $size [expr {$x + $width / 2.0}]]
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
        placed $placed gate_nets $gate_nets strap_nets $strap_nets \
        band_bottom $band_bottom band_top $band_top]
    set y $band_top
    incr row_index
}
set inner_top [expr {$y + $clearance}]
set inner_half 0
dict for {index row} $plan {
    set inner_half [expr {max($inner_half, [dict get $row half_width] + $clearance)}]
}

# Substrate ring and tie rows
set outer_half [expr {$inner_half + $ring_width}]
set ring_bottom [expr {-$ring_width}]
set ring_top [expr {$inner_top + $ring_width}]
tap -$outer_half $ring_bottom $outer_half 0
tap -$outer_half $inner_top $outer_half $ring_top
tap -$outer_half $ring_bottom -$inner_half $ring_top
tap $inner_half $ring_bottom $outer_half $ring_top
foreach tie $ties {
    tap -$outer_half $tie $outer_half [expr {$tie + $tie_height}]
}

# Units, straps and gate tracks
set tracks {}
dict for {index row} $plan {
    set center [dict get $row center]
    set half [dict get $row half_width]
    set first_size [lindex [lindex [dict get $row placed] 1] 1]
    lassign [levels [shape $first_size] $center] stripe_low stripe_high

    # Strap tracks over the fingers
    set strap_nets [dict get $row strap_nets]
    set count [llength $strap_nets]
    set band_low [expr {$stripe_low + 0.1}]
    set band_high [expr {$stripe_high - 0.1}]
    set strap [expr {($band_high - $band_low - ($count - 1) * $strap_space) / $count}]
    if {$strap < 0.5} {
        error "row $index: fingers too short for [llength $strap_nets] straps"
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
            # Dummy: fingers, gate and ring all tied in metal1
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

# Tracks reach the spines; vss tracks reach the ring
foreach track $tracks {
    lassign $track net low high half
    if {$net eq "vss"} {
        set x1 [expr {-$outer_half + 0.1}]
        set x2 [expr {$outer_half - 0.1}]
        via via1 $x1 $low [expr {$x1 + $ring_width - 0.2}] $high
        via via1 [expr {$x2 - $ring_width + 0.2}] $low $x2 $high
    } else {
        set spine_x [dict get $spine_of $net]
        set x1 [expr {min(-$half, $spine_x - $spine_width / 2.0)}]
        set x2 [expr {max($half, $spine_x + $spine_width / 2.0)}]
    }
    rect m2 $x1 $low $x2 $high
}

# Spines
set pins {}
foreach {net spine_x edge} $spines {
    set low {}
    set high {}
    foreach track $tracks {
        if {[lindex $track 0] ne $net} continue
        lassign $track - track_low track_high
        if {$low eq {} || $track_low < $low} {set low $track_low}
        if {$high eq {} || $track_high > $high} {set high $track_high}
    }
    if {$edge eq "bottom"} {set low $ring_bottom}
    if {$edge eq "top"} {set high $ring_top}
    set x1 [expr {$spine_x - $spine_width / 2.0}]
    set x2 [expr {$spine_x + $spine_width / 2.0}]
    rect m3 $x1 $low $x2 $high
    foreach track $tracks {
        if {[lindex $track 0] ne $net} continue
        lassign $track - track_low track_high
        via via2 $x1 $track_low $x2 $track_high
    }
    if {$edge eq "bottom"} {
        dict set pins $net [list $x1 $ring_bottom $x2 0 m3]
    } elseif {$edge eq "top"} {
        dict set pins $net [list $x1 $inner_top $x2 $ring_top m3]
    }
}
dict set pins vss [list [expr {-$outer_half + 0.1}] [expr {$ring_bottom + 0.1}] \
    [expr {-$inner_half - 0.1}] -0.1 m1]

# Flatten so the thick-oxide marker is generated over the whole block at once.
flatten pbuf_core
load pbuf_core

label_ports $pins $port_order

puts [format "pbuf_core size: %.2f x %.2f um" [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]]
gds write pbuf_core.gds
quit -noprompt
