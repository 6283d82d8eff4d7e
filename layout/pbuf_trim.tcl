# pbuf_trim layout: unit-source array, steering switches, unit-current generator and pin buffers

source [file join [file dirname [info script]] common.tcl]

# Device sizes, per drawn device (total w and ng, as in the schematic)
set sizes {
    unit     {type pmos w 0.5 l 10  ng 1}
    pin_p    {type pmos w 0.5 l 4   ng 1}
    pin_n    {type nmos w 0.5 l 8   ng 1}
    switch_p {type pmos w 1   l 0.5 ng 1}
    switch_n {type nmos w 0.5 l 0.5 ng 1}
    mb       {type nmos w 10  l 2   ng 1}
    mv1      {type pmos w 10  l 2   ng 1}
    mv2      {type pmos w 10  l 1   ng 1}
    cl       {type pmos w 10  l 10  ng 1}
    mq       {type pmos w 2   l 4.4 ng 1}
    mx       {type nmos w 60  l 2   ng 12}
    my       {type nmos w 5   l 2   ng 1}
}

# XRV as ten straight segments in series
set resistor {segments 10 w 0.5 l 20 pitch 2.0 ends {vdd ctat_top}}

# Device connections: device size drain gate source
set devices {
    MB  mb       ctat_drive vbn        vss
    MV1 mv1      ctat_drive ctat_top   vdd
    MV2 mv2      bias_sum   ctat_drive ctat_top
    CL  cl       vdd        ctat_drive vdd
    MQ  mq       bias_sum   vbp        vdd
    MX  mx       bias_sum   bias_sum   vss
    MY  my       unit_gate  bias_sum   vss
    SN  switch_p drain_n    sign       steer
    SP  switch_p drain_p    sign_n     steer
}

# Steering switches, one pair a magnitude bit
for {set bit 0} {$bit < 6} {incr bit} {
    lappend devices S$bit switch_p steer off$bit source$bit
    lappend devices K$bit switch_n source$bit off$bit vss
}

# Pin buffers: a Schmitt trigger and two inverters
for {set pin 0} {$pin < 7} {incr pin} {
    set in trim$pin
    set on [expr {$pin < 6 ? "on$pin" : "sign"}]
    set off [expr {$pin < 6 ? "off$pin" : "sign_n"}]
    set mid_p p_mid$pin
    set mid_n n_mid$pin
    set inverted pin_n$pin
    lappend devices \
        P1_$pin pin_p    $mid_p    $in       vdd \
        P2_$pin pin_p    $inverted $in       $mid_p \
        P3_$pin pin_p    $mid_p    $inverted vss \
        N1_$pin pin_n    $mid_n    $in       vss \
        N2_$pin pin_n    $inverted $in       $mid_n \
        N3_$pin pin_n    $mid_n    $inverted vdd \
        PA_$pin switch_p $on       $inverted vdd \
        NA_$pin switch_n $on       $inverted vss \
        PB_$pin switch_p $off      $on       vdd \
        NB_$pin switch_n $off      $on       vss
}

# Unit array, bottom row first. Digits are magnitude bits, M the unit-gate
# diode (XMD) and D a dummy. Every group is point-symmetric about the centre
# except the single LSB unit, which sits next to it. Well ties go between
# every two columns to keep each unit within 20 um of one (LU.a).
set array {
    DDDDDDDD
    MMMMMMMM
    55455455
    54533545
    45355354
    54210245
    542D1245
    45355354
    54533545
    55455455
    MMMMMMMM
    DDDDDDDD
}
set group_nets {source0 source1 source2 source3 source4 source5}

set unit_count 0
foreach pattern $array {
    set names {}
    foreach slot [split $pattern ""] {
        if {$slot eq "D"} {
            lappend names dummy
            continue
        }
        set name U$unit_count
        incr unit_count
        if {$slot eq "M"} {
            lappend devices $name unit unit_gate unit_gate vdd
        } else {
            lappend devices $name unit [lindex $group_nets $slot] unit_gate vdd
        }
        lappend names $name
    }
    lappend array_rows [concat dummy [lrange $names 0 1] tap [lrange $names 2 3] tap \
        [lrange $names 4 5] tap [lrange $names 6 7] dummy]
}

# One tap and the devices of each pin buffer, for a row of either type
proc pin_group {first last kind} {
    set items {}
    for {set pin $first} {$pin <= $last} {incr pin} {
        lappend items tap
        foreach device [expr {$kind eq "n" ? {N1 N2 N3 NA NB} : {P1 P2 P3 PA PB}}] {
            lappend items ${device}_$pin
        }
    }
    return $items
}
# Rows, bottom to top: well and items left to right
set rows [list \
    [list p [concat [pin_group 0 3 n] tap]] \
    [list p [concat [pin_group 4 6 n] tap K0 K1 K2 K3 K4 K5 tap]] \
    [list p {tap MB MY tap MX tap resistor tap}] \
    [list n [concat [pin_group 0 3 p] tap]] \
    [list n [concat [pin_group 4 6 p] tap]] \
    [list n {tap S0 S1 S2 S3 S4 S5 SN SP tap MV1 MV2 CL MQ tap}]]
foreach row $array_rows {
    lappend rows [list n $row]
}

# Nets carried to the cell edge
set bottom_pins {vss trim0 trim1 trim2 trim3 trim4 trim5 trim6}
set top_pins {vdd vbp vbn drain_p drain_n}
set port_order {vdd vss vbp vbn drain_p drain_n trim0 trim1 trim2 trim3 trim4 trim5 trim6}

# Routing pitch: Metal2 tracks and Metal3 spines
set track_width 0.5
set track_pitch 0.9
set spine_width 0.5
set spine_pitch 1.0
set drop_half 0.16
set tap_width 1.0
set well_margin 1.0

# Resistor contact heads, measured from the body's end
set head_low 0.20
set head_high 0.36
set head_half 0.23

# Width and height of a row item
proc item_size {item} {
    global unit_of resistor tap_width
    if {$item eq "tap"} {
        return [list $tap_width 0]
    }
    if {$item eq "resistor"} {
        set count [dict get $resistor segments]
        return [list [expr {$count * [dict get $resistor pitch]}] \
            [expr {[dict get $resistor l] + 1.2}]]
    }
    set size [expr {$item eq "dummy" ? "unit" : [dict get $unit_of $item size]}]
    set s [shape $size]
    return [list [dict get $s width] [dict get $s height]]
}

# Nets that an item list drops to its stripe band
proc stripe_nets {items well} {
    global unit_of resistor
    set nets {}
    foreach item $items {
        if {$item in {tap dummy}} {
            set found [expr {$well eq "n" ? "vdd" : "vss"}]
        } elseif {$item eq "resistor"} {
            set found [dict get $resistor ends]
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
# Returns the row's top, its half width and its drops as {net x y direction}.
proc place_row {items bottom well} {
    global unit_of unit_gap resistor head_low head_high head_half stripe_half bar_half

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
            tap $x $bottom [expr {$x + $width}] [expr {$bottom + $height}] $well
            lappend drops [list $supply $middle [expr {$bottom + 0.3}] down]

        } elseif {$item eq "resistor"} {
            set count [dict get $resistor segments]
            set pitch [dict get $resistor pitch]
            set half_length [expr {[dict get $resistor l] / 2.0}]
            set low [expr {$center - $half_length - $head_high}]
            set high [expr {$center + $half_length + $head_low}]
            for {set i 0} {$i < $count} {incr i} {
                set sx [expr {$x + ($i + 0.5) * $pitch}]
                box values [um $sx] [um $center] [um $sx] [um $center]
                getcell resistor_segment child 0 0
                lassign [dict get $resistor box] x1 y1 x2 y2
                lappend ::markers [list [expr {$sx + $x1 - 0.18}] [expr {$center + $y1 - 0.18}] \
                    [expr {$sx + $x2 + 0.18}] [expr {$center + $y2 + 0.18}]]
                if {$i == $count - 1} continue
                set y [expr {$i % 2 ? $low : $high}]
                rect m1 [expr {$sx - $head_half}] $y [expr {$sx + $pitch + $head_half}] \
                    [expr {$y + $head_high - $head_low}]
            }
            lassign [dict get $resistor ends] first last
            lappend drops [list $first [expr {$x + 0.5 * $pitch}] [expr {$low + 0.1}] down]
            lappend drops [list $last [expr {$x + ($count - 0.5) * $pitch}] [expr {$low + 0.1}] down]

        } else {
            set size [expr {$item eq "dummy" ? "unit" : [dict get $unit_of $item size]}]
            lassign [place_device $size $middle $center] stripes stripe_low stripe_high bar

            # Dummies have every terminal on the supply
            if {$item eq "dummy"} {
                rect m1 [expr {[lindex $stripes 0] - $stripe_half}] [expr {$bar - $bar_half}] \
                    [expr {[lindex $stripes end] + $stripe_half}] [expr {$bar + $bar_half}]
                foreach sx $stripes {
                    rect m1 [expr {$sx - $stripe_half}] $stripe_high [expr {$sx + $stripe_half}] $bar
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

# One Metal2 track for each net of a band, from its bottom upwards. Returns the band's
# top and its tracks as {net low high left right}.
proc band_tracks {drops direction bottom} {
    global track_width track_pitch
    set nets {}
    foreach drop $drops {
        lassign $drop net x y way
        if {$way ne $direction} continue
        if {[dict exists $nets $net]} {
            lassign [dict get $nets $net] left right
            dict set nets $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set nets $net [list $x $x]
        }
    }
    set tracks {}
    set y $bottom
    dict for {net span} $nets {
        lassign $span left right
        lappend tracks [list $net $y [expr {$y + $track_width}] [expr {$left - 0.3}] [expr {$right + 0.3}]]
        set y [expr {$y + $track_pitch}]
    }
    return [list [expr {$y - $track_pitch + $track_width}] $tracks]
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

# Metal3 spines for nets that span several bands or reach the edge. Each spine
# goes as near the middle of its net's tracks as the spines already placed let
# it. Returns the spines as {net x low high}.
proc place_spines {tracks reach_of} {
    global spine_pitch
    set spans {}
    foreach track $tracks {
        lassign $track net low high left right
        dict lappend spans $net [list $low $high [expr {($left + $right) / 2.0}]]
    }
    set wanted {}
    dict for {net list} $spans {
        if {[llength $list] < 2 && ![dict exists $reach_of $net]} continue
        set low 1e9
        set high -1e9
        set sum 0
        foreach span $list {
            lassign $span track_low track_high middle
            set low [expr {min($low, $track_low)}]
            set high [expr {max($high, $track_high)}]
            set sum [expr {$sum + $middle}]
        }
        if {[dict exists $reach_of $net]} {
            foreach y [dict get $reach_of $net] {
                set low [expr {min($low, $y)}]
                set high [expr {max($high, $y)}]
            }
        }
        lappend wanted [list $net [expr {$sum / [llength $list]}] $low $high [expr {$high - $low}]]
    }

    # Longest first
    set spines {}
    foreach want [lsort -real -decreasing -index 4 $wanted] {
        lassign $want net preferred low high
        set preferred [expr {round($preferred / $spine_pitch) * $spine_pitch}]
        for {set step 0} {1} {incr step} {
            set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]
            set free 1
            foreach spine $spines {
                lassign $spine - other_x other_low other_high
                if {abs($other_x - $x) < $spine_pitch - 0.01 && $other_low < $high + 0.5 && $low < $other_high + 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend spines [list $net $x $low $high]
    }
    return $spines
}

# Draw tracks out to their spines and the spines with their vias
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

# Device cells of both types
set by_type {nmos {} pmos {}}
dict for {size spec} $sizes {
    dict set by_type [dict get $spec type] $size $spec
}
mixed_unit_cells [dict get $by_type nmos] [dict get $by_type pmos]

cellname create resistor_segment
load resistor_segment
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [dict create \
    w [dict get $resistor w] l [dict get $resistor l] \
    bar 0 guard 0 vias 0 doports 0]]
set saved [units]
units microns
select top cell
dict set resistor box [lmap value [box values] {expr {$value}}]
select clear
units {*}$saved
set markers {}

cellname create pbuf_trim_placed
load pbuf_trim_placed
box values 0 0 0 0
set unit_of [unit_lookup $devices]


# Rows and their bands, bottom up. The n-well and its ring sit between the
# last substrate row's gate band and the first well row's stripe band.
set y $clearance
set tracks {}
set half_of {p 0 n 0}
set previous p
foreach row $rows {
    lassign $row well items
    if {$well ne $previous} {
        set y [expr {$y + $clearance}]
        set well_bottom $y
        set well_ring_bottom [expr {$y + $well_margin}]
        set y [expr {$well_ring_bottom + $ring_width + $clearance}]
        set previous $well
    }

    set count [llength [stripe_nets $items $well]]
    set row_bottom [expr {$y + $count * $track_pitch + $clearance / 2.0}]
    lassign [place_row $items $row_bottom $well] row_top half drops
    lassign [band_tracks $drops down $y] - stripe_tracks
    connect_drops $drops down $stripe_tracks
    lassign [band_tracks $drops up [expr {$row_top + $clearance / 2.0}]] band_top gate_tracks
    connect_drops $drops up $gate_tracks
    lappend tracks {*}$stripe_tracks {*}$gate_tracks
    set y [expr {$band_top + $track_pitch - $track_width}]
    dict set half_of $well [expr {max([dict get $half_of $well], $half)}]
}
set well_ring_top [expr {$y + $clearance}]
set well_top [expr {$well_ring_top + $ring_width + $well_margin}]
set inner_top [expr {$well_top + $well_margin}]
set ring_bottom -$ring_width
set ring_top [expr {$inner_top + $ring_width}]

# Spines, with the pins at the ring's outer edge
set reach_of {}
foreach net $bottom_pins {
    dict set reach_of $net $ring_bottom
}
foreach net $top_pins {
    dict set reach_of $net $ring_top
}
dict lappend reach_of vdd $well_ring_bottom
set spines [place_spines $tracks $reach_of]
draw_routes $tracks $spines

# N-well with its tap ring, then the substrate ring around everything
set well_inner [expr {[dict get $half_of n] + $clearance}]
lassign [tap_ring $well_inner [expr {$well_ring_bottom + $ring_width}] $well_ring_top $ring_width n] well_half
rect nwell [expr {-$well_half - $well_margin}] $well_bottom \
    [expr {$well_half + $well_margin}] $well_top

set inner_half [expr {max($well_half + 2 * $well_margin, [dict get $half_of p] + $clearance)}]
foreach spine $spines {
    set inner_half [expr {max($inner_half, abs([lindex $spine 1]) + $spine_width / 2.0 + $clearance)}]
}
lassign [tap_ring $inner_half 0 $inner_top $ring_width p] outer_half

# Supply spines also join their rings
set pins {}
foreach spine $spines {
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

write_block pbuf_trim $pins $port_order [expr {2 * $outer_half}] [expr {$ring_top - $ring_bottom}]
mark_resistors pbuf_trim $markers
quit -noprompt
