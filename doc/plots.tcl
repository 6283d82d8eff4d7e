#!/usr/bin/env tclsh
# Datasheet plots from the run folders of make datasheet, make mismatch and make trim, drawn
# by gnuplot
#
# usage: tclsh doc/plots.tcl pbuf RUNS MISMATCH OUT
#        tclsh doc/plots.tcl trimmed KICK TRIMMED SEARCH OUT
#        tclsh doc/plots.tcl powerdown POWERDOWN OUT

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

set choice [lindex $argv 0]
if {$choice eq "pbuf" && [llength $argv] == 4} {
    lassign $argv choice runs mismatch out
    set plots {plot_loop plot_follow plot_noise plot_startup plot_offsets plot_load}
} elseif {$choice eq "trimmed" && [llength $argv] == 5} {
    lassign $argv choice runs trimmed search out
    set plots {plot_trim plot_kick}
} elseif {$choice eq "powerdown" && [llength $argv] == 3} {
    lassign $argv choice runs out
    set plots {plot_wake}
} else {
    puts stderr "usage: tclsh doc/plots.tcl pbuf RUNS MISMATCH OUT"
    puts stderr "       tclsh doc/plots.tcl trimmed KICK TRIMMED SEARCH OUT"
    puts stderr "       tclsh doc/plots.tcl powerdown POWERDOWN OUT"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is missing; install it with apt-get install gnuplot-nox"
    exit 1
}
set work [file join $runs plots]
file mkdir $work

# A run folder of one bench at one corner, which must hold its table
proc table_path {bench corner name {runs ""}} {
    if {$runs eq ""} {
        set runs $::runs
    }
    set path [file join $runs $bench $corner $name]
    if {![file readable $path]} {
        error "$path: missing, so the plot cannot be drawn"
    }
    return $path
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    set handle [open $path w]
    puts $handle "set terminal pngcairo size 900,600 font 'Sans,11'"
    puts $handle "set output '[file join $::out $name.png]'"
    puts $handle "set grid"
    puts $handle "set key top right"
    puts $handle $script
    close $handle
    exec gnuplot $path 2>@1
}

proc plot_loop {} {
    # the worst phase margin of the five corners is slow_lowrc's
    set typ [table_path loop typ loop_1.9.dat]
    set worst [table_path loop slow_lowrc loop_1.9.dat]
    gnuplot loop_gain [subst -nocommands {
set multiplot layout 2,1
set logscale x
set xrange [1e3:1e8]
set format x '10^{%L}'
set ylabel 'loop gain (dB)'
set yrange [-40:80]
plot '$typ' skip 1 using 1:(20*log10(sqrt(\$2**2 + \$3**2))) with lines lw 2 title 'typ', \
     '$worst' skip 1 using 1:(20*log10(sqrt(\$2**2 + \$3**2))) with lines lw 2 title 'slow\\_lowrc'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set yrange [-270:0]
set ytics 45
phase(re, im) = (atan2(im, re) > 0 ? atan2(im, re) - 2*pi : atan2(im, re)) * 180 / pi
plot '$typ' skip 1 using 1:(phase(\$2, \$3)) with lines lw 2 title 'typ', \
     '$worst' skip 1 using 1:(phase(\$2, \$3)) with lines lw 2 title 'slow\\_lowrc'
unset multiplot
}]
}

proc plot_follow {} {
    set data [table_path follow typ follow.dat]
    gnuplot follow_steps [subst -nocommands {
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set yrange [1.3:2.5]
set key bottom center
plot '$data' skip 1 using (\$1*1e6):2 with lines lw 2 title 'in (after 1 kohm and 2 pF)', \
     '$data' skip 1 using (\$1*1e6):3 with lines lw 2 dt 2 title 'out, 5 pF'
}]
}

proc plot_noise {} {
    set data [table_path noise typ noise.dat]
    gnuplot noise [subst -nocommands {
set logscale xy
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'input-referred noise (nV/rtHz)'
plot '$data' skip 1 using 1:(\$2*1e9) with lines lw 2 title 'typ, 1.9 V'
}]
}

proc plot_startup {} {
    set data [table_path startup typ startup.dat]
    gnuplot startup [subst -nocommands {
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'supply current (uA)'
set ytics nomirror
set y2tics
set key bottom right
plot '$data' skip 1 using (\$1*1e6):4 with lines lw 2 title 'out', \
     '$data' skip 1 using (\$1*1e6):(abs(\$2)*1e6) axes x1y2 with lines lw 2 title 'supply current'
}]
}

# Phase margin against load at the five corners, from the load bench's printed figures
proc plot_load {} {
    set corners {typ slow fast slow_lowrc fast_highrc}
    set margins {}
    foreach corner $corners {
        set log [table_path load $corner post.log]
        set handle [open $log]
        set text [read $handle]
        close $handle
        set values {}
        foreach {line load value} [regexp -all -inline -line {^pm_(\d+)p_deg = (\S+)$} $text] {
            if {![string is double -strict $value]} {
                error "$log: '$line' is not a number"
            }
            dict set values $load $value
        }
        if {[dict size $values] == 0} {
            error "$log: no phase margin"
        }
        dict set margins $corner $values
    }
    set loads [lsort -integer [dict keys [dict get $margins typ]]]

    set data [file join $::work load_margin.dat]
    set handle [open $data w]
    foreach load $loads {
        set row [list $load]
        foreach corner $corners {
            if {![dict exists $margins $corner $load]} {
                error "load at $corner printed no margin at $load pF"
            }
            lappend row [dict get $margins $corner $load]
        }
        puts $handle [join $row " "]
    }
    close $handle

    set curves {}
    foreach corner $corners column {2 3 4 5 6} {
        lappend curves "'$data' using 1:$column with linespoints lw 2 pt 7 title '[string map {_ {\_}} $corner]'"
    }
    lappend curves "60 with lines dt 2 lc rgb 'gray40' title '60 deg, phase\\_margin row'"
    set curves [join $curves ", \\\n     "]
    set tics [join $loads ", "]
    gnuplot load_margin [subst -nocommands {
set logscale x
set xrange [0.8:60]
set xtics ($tics)
set xlabel 'load on out (pF)'
set ylabel 'phase margin (deg)'
plot $curves
}]
}

# One offset a sample, from each sample's post.log
proc plot_offsets {} {
    set values {}
    foreach log [lsort -dictionary [glob -nocomplain -directory $::mismatch typ_sample_*/post.log]] {
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {![regexp -line {^vos_mv = (\S+)$} $text -> value] || ![string is double -strict $value]} {
            error "$log: no vos_mv"
        }
        lappend values $value
    }
    if {[llength $values] < 100} {
        error "only [llength $values] mismatch samples in $::mismatch"
    }
    set data [file join $::work offsets.dat]
    set handle [open $data w]
    puts $handle [join $values \n]
    close $handle
    set count [llength $values]
    gnuplot offset_histogram [subst -nocommands {
set xlabel 'out - in at 1.9 V (mV)'
set ylabel 'samples'
set boxwidth 0.2
set style fill solid 0.5
bin(x) = 0.2 * floor(x / 0.2) + 0.1
plot '$data' using (bin(\$1)):(1.0) smooth frequency with boxes title '$count samples, typ'
}]
}

# Untrimmed and trimmed offset of every sample of make trim, from each sample's command.log
proc plot_trim {} {
    set untrimmed {}
    set trimmed {}
    foreach log [lsort -dictionary [glob -nocomplain -directory $::search typ_sample_*/command.log]] {
        set handle [open $log]
        set text [read $handle]
        close $handle
        foreach name {untrimmed_mv trimmed_mv} {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "$log: no $name"
            }
            set $name $value
        }
        lappend untrimmed [expr {abs($untrimmed_mv)}]
        lappend trimmed $trimmed_mv
    }
    set count [llength $trimmed]
    if {$count < 100} {
        error "only $count samples of the trim search in $::search"
    }
    set data [file join $::work trim.dat]
    set handle [open $data w]
    foreach before $untrimmed after $trimmed {
        puts $handle "$before $after"
    }
    close $handle
    gnuplot trim_histogram [subst -nocommands {
set multiplot layout 2,1
set ylabel 'samples'
set style fill solid 0.5
set xlabel 'untrimmed abs(out - in) at 1.9 V, 27 C, 3.3 V (mV)'
set boxwidth 0.1
bin(x, width) = width * floor(x / width) + width / 2
plot '$data' using (bin(\$1, 0.1)):(1.0) smooth frequency with boxes title '$count samples, typ'
set xlabel 'trimmed, largest abs(out - in) over -40 to 85 C, 3.0 to 3.6 V, 1.4 to 2.4 V (mV)'
set boxwidth 0.005
set xrange [0:*]
set arrow from 0.1, graph 0 to 0.1, graph 1 nohead dt 2 lc rgb 'gray40'
plot '$data' using (bin(\$2, 0.005)):(1.0) smooth frequency with boxes lc rgb 'dark-green' title '$count samples, typ'
unset multiplot
}]
}

# abs(out - in) after the kick at typ, both buffers, with the input at 1.9 V
proc plot_kick {} {
    set pbuf [table_path kick typ kick_1.9.dat]
    set trimmed [table_path kick typ kick_1.9.dat $::trimmed]
    gnuplot kick [subst -nocommands {
set xlabel 'time after the connect (ns)'
set ylabel 'abs(out - in) (mV)'
set logscale y
set format y '10^{%L}'
set xrange [0:400]
set yrange [1e-3:1e3]
plot 1 with lines dt 2 lc rgb 'gray40' title '1 mV', 0.1 with lines dt 3 lc rgb 'gray40' title '0.1 mV', \
     '$pbuf' skip 1 using ((\$1 - 0.5e-6)*1e9):(abs(\$3 - \$2)*1e3) with lines lw 2 title 'pbuf', \
     '$trimmed' skip 1 using ((\$1 - 0.5e-6)*1e9):(abs(\$3 - \$2)*1e3) with lines lw 2 dt 2 title 'pbuf\\_trimmed, code zero'
}]
}

# A wake at typ from a powered-down start, both inputs, with the supply current
proc plot_wake {} {
    set low [table_path wake typ wake_1.4.dat]
    set high [table_path wake typ wake_2.4.dat]
    gnuplot wake [subst -nocommands {
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'supply current (uA)'
set ytics nomirror
set y2tics
set yrange [0:3.5]
set xrange [1.5:5]
set key bottom right
set arrow from 2, graph 0 to 2, graph 1 nohead dt 2 lc rgb 'gray40'
plot '$low' skip 1 using (\$1*1e6):4 with lines lw 2 title 'out, in at 1.4 V', \
     '$high' skip 1 using (\$1*1e6):4 with lines lw 2 title 'out, in at 2.4 V', \
     '$high' skip 1 using (\$1*1e6):(abs(\$2)*1e6) axes x1y2 with lines lw 2 dt 2 title 'supply current, 2.4 V'
}]
}

if {[catch {
    foreach plot $plots {
        $plot
    }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
