# pbuf_trim layout: unit-source array, steering switches, unit-current generator and pin buffers

source [file join [file dirname [info script]] common.tcl]

# Device sizes, per drawn device (total w and ng, as in the schematic)
set sizes [dict merge $pin_sizes {
    unit     {type pmos w 0.5 l 10  ng 1}
    mb       {type nmos w 10  l 2   ng 1}
    mv1      {type pmos w 10  l 2   ng 1}
    mv2      {type pmos w 10  l 1   ng 1}
    cl       {type pmos w 10  l 10  ng 1}
    mq       {type pmos w 2   l 4.4 ng 1}
    mx       {type nmos w 60  l 2   ng 12}
    my       {type nmos w 5   l 2   ng 1}
}]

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

# Pin buffers
for {set pin 0} {$pin < 7} {incr pin} {
    lappend devices {*}[pin_devices $pin trim$pin \
        [expr {$pin < 6 ? "on$pin" : "sign"}] [expr {$pin < 6 ? "off$pin" : "sign_n"}]]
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

# Rows, bottom to top: well and items left to right. Each bit's switch sits
# beside its pin buffer.
set rows [list \
    [list p [concat [pin_group 0 n] K0 [pin_group 1 n] K1 [pin_group 2 n] K2 tap]] \
    [list p [concat [pin_group 3 n] K3 [pin_group 4 n] K4 [pin_group 5 n] K5 tap]] \
    [list p [concat [pin_group 6 n] tap MB MY tap MX tap resistor tap]] \
    [list n [concat [pin_group 0 p] S0 [pin_group 1 p] S1 [pin_group 2 p] S2 [pin_group 3 p] S3 tap]] \
    [list n [concat [pin_group 4 p] S4 [pin_group 5 p] S5 [pin_group 6 p] SN SP \
        tap MV1 MV2 CL MQ tap]]]
foreach row $array_rows {
    lappend rows [list n $row]
}

# Nets carried to the cell edge
set bottom_pins {vss trim0 trim1 trim2 trim3 trim4 trim5 trim6}
set top_pins {vdd vbp vbn drain_p drain_n}
set port_order {vdd vss vbp vbn drain_p drain_n trim0 trim1 trim2 trim3 trim4 trim5 trim6}

# Resistor contact heads, measured from the body's end
set head_low 0.20
set head_high 0.36
set head_half 0.23

# XRV as a row item: its segments in series by Metal1 heads, both ends
# dropping to the stripe band. drops gives what place gives, drawing nothing.
proc resistor_item {action args} {
    global resistor head_low head_high head_half
    set count [dict get $resistor segments]
    set pitch [dict get $resistor pitch]
    switch $action {
        size {
            return [list [expr {$count * $pitch}] [expr {[dict get $resistor l] + 1.2}]]
        }
        nets {
            return [dict get $resistor ends]
        }
        drops - place {
            lassign $args x center
            set half_length [expr {[dict get $resistor l] / 2.0}]
            set low [expr {$center - $half_length - $head_high}]
            set high [expr {$center + $half_length + $head_low}]
            for {set i 0} {$i < $count && $action eq "place"} {incr i} {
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
            return [list [list $first [expr {$x + 0.5 * $pitch}] [expr {$low + 0.1}] down] \
                [list $last [expr {$x + ($count - 0.5) * $pitch}] [expr {$low + 0.1}] down]]
        }
    }
}
dict set row_items resistor resistor_item
set dummy_size unit

# Device cells of both types
typed_unit_cells $sizes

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

set unit_of [unit_lookup $devices]
draw_rows pbuf_trim $rows $bottom_pins $top_pins $port_order
mark_resistors pbuf_trim $markers
quit -noprompt
