#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval plots {
    variable terminal {set terminal pngcairo size 640,400 font "sans,9" linewidth 1}
}

proc plots::fail {message} {
    return -code error -errorcode {PLOTS INPUT} $message
}

# INPUT TABLES
# Lines starting with # and blank lines are skipped. Every other line must hold exactly
# the given number of columns, each a finite number or, where missing is allowed, "-".
proc plots::read_table {path columns {missing 0}} {
    if {![file isfile $path]} {
        fail "no input file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path, line $number: [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {$missing && $field eq "-"} {
                continue
            }
            if {[catch {::spectrum::check_number $field "value"}]} {
                fail "$path, line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] data rows, at least 2 are needed"
    }
    return $rows
}

proc plots::write_data {directory name rows} {
    set path [file join $directory $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# GNUPLOT
# gnuplot's warnings (an empty range, a bad value) go to stderr, and exec raises on them, so a
# plot that gnuplot doubts fails as well.
proc plots::run_gnuplot {directory output script} {
    variable terminal
    set path [file join $directory plot.gp]
    set channel [open $path w]
    puts $channel $terminal
    puts $channel "set output \"$output\""
    puts $channel "set grid xtics ytics mxtics lc rgb '#d8d8d8'"
    puts $channel $script
    puts $channel "unset output"
    close $channel
    if {[catch {exec gnuplot $path} message]} {
        fail "gnuplot: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

# OUTPUT SPECTRUM
# Input: a bitstream, one 0 or 1 a line, a power of two of them, as spectrum::read_bits takes it.
# The tone is the largest band bin above DC. The y axis is scaled so that a coherent full-scale
# sine peaks at 0 dBFS.
proc plots::spectrum {directory input output rate band} {
    set bits [::spectrum::read_bits $input]
    set npoints [llength $bits]
    ::spectrum::check_length $npoints
    set powers [::spectrum::bin_powers [::spectrum::samples $bits]]

    set last [::spectrum::band_bin $rate $npoints $band]
    set tone_bin 2
    for {set k 2} {$k < $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $tone_bin]} {
            set tone_bin $k
        }
    }
    set figures [::spectrum::figures $powers $npoints $rate $band $tone_bin]

    set bin_hz [expr {double($rate) / $npoints}]
    set rows {}
    for {set k 1} {$k <= $npoints / 2} {incr k} {
        lappend rows [list [format %.6g [expr {$k * $bin_hz}]] [format %.2f [::spectrum::peak_dbfs [lindex $powers $k]]]]
    }
    set data [write_data $directory spectrum.dat $rows]

    set title [format "Output spectrum, %.1f dBFS at %.1f kHz: SNDR %.1f dB, SFDR %.1f dB in %g kHz" \
        [dict get $figures signal_dbfs] [expr {[dict get $figures tone_hz] / 1e3}] \
        [dict get $figures sndr_db] [dict get $figures sfdr_db] [expr {$band / 1e3}]]
    run_gnuplot $directory $output [string map [list @DATA@ $data @TITLE@ $title \
            @BAND@ $band @LOW@ $bin_hz @HIGH@ [expr {$rate / 2.0}] \
            @POINTS@ $npoints] {
        set title "@TITLE@"
        set logscale x
        set xrange [@LOW@:@HIGH@]
        set yrange [-160:10]
        set xlabel "Frequency (Hz)"
        set ylabel "dBFS (Hann, @POINTS@ points)"
        set format x "10^{%T}"
        set arrow from @BAND@, graph 0 to @BAND@, graph 1 nohead dashtype 2 lc rgb "#808080"
        set label "band edge" at @BAND@, graph 0.06 right offset -0.5, 0 tc rgb "#606060"
        plot "@DATA@" using 1:2 with lines lc rgb "#1f4e99" notitle
    }]
}

# SNDR AGAINST INPUT AMPLITUDE
# Input: a table, one point a line, two columns: input amplitude in dBFS and SNDR in dB.
proc plots::sndr {directory input output} {
    set rows [lsort -real -index 0 [read_table $input 2]]
    set data [write_data $directory sndr.dat $rows]

    set amplitudes {}
    set sndrs {}
    foreach row $rows {
        lassign $row amplitude sndr
        if {$amplitude > 0} {
            fail "$input: amplitude $amplitude dBFS is above full scale"
        }
        lappend amplitudes $amplitude
        lappend sndrs $sndr
    }
    set peak [tcl::mathfunc::max {*}$sndrs]
    set title [format "SNDR in 500 kHz against input level, peak %.1f dB" $peak]

    # Draw the dynamic range only where there are points low enough to extrapolate from.
    set extrapolation ""
    if {![catch {::spectrum::dynamic_range $amplitudes $sndrs} range options]} {
        append title [format ", dynamic range %.1f dB" $range]
        set extrapolation [format {, x + %.3f with lines dashtype 2 lc rgb "#808080" title "SNDR = input + %.1f dB"} $range $range]
    } elseif {[dict get $options -errorcode] ne {SPECTRUM RANGE}} {
        return -options $options $range
    }

    run_gnuplot $directory $output [string map [list @DATA@ $data @TITLE@ $title @EXTRA@ $extrapolation] {
        set title "@TITLE@"
        set xlabel "Input amplitude (dBFS)"
        set ylabel "SNDR (dB)"
        set xrange [*:0]
        set key left top
        plot "@DATA@" using 1:2 with linespoints pt 7 ps 0.6 lc rgb "#1f4e99" title "SNDR"@EXTRA@
    }]
}

# ONES DENSITY AGAINST DC INPUT
# Input: a table, one DC input a line, three columns: differential input in V, ones density on
# transistors, ones density of the model. A density that was not run is written "-".
# Full scale is 0.5 V, so the ideal density is (1 + vin / 0.5) / 2.
proc plots::density {directory input output} {
    set rows [lsort -real -index 0 [read_table $input 3 1]]
    foreach row $rows {
        foreach density [lrange $row 1 2] {
            if {$density ne "-" && ($density < 0 || $density > 1)} {
                fail "$input: ones density $density lies outside 0 to 1"
            }
        }
    }
    set data [write_data $directory density.dat $rows]

    run_gnuplot $directory $output [string map [list @DATA@ $data] {
        set title "Ones density against DC input"
        set datafile missing "-"
        set xlabel "Differential DC input (V)"
        set ylabel "Ones density"
        set key left top
        plot (1 + x / 0.5) / 2 with lines dashtype 2 lc rgb "#808080" title "ideal", \
             "@DATA@" using 1:2 with points pt 7 ps 0.8 lc rgb "#1f4e99" title "transistors", \
             "@DATA@" using 1:3 with points pt 6 ps 1.2 lc rgb "#c0392b" title "model"
    }]
}

# INT1 LOOP GAIN
# Input: ngspice wrdata of four vectors in this order: |T| in dB and phase in degrees in the
# integrating phase, then the same in the hold phase. With wr_singlescale that is five columns
# (frequency, then the four), and without it eight (frequency before each vector). A first line
# of vector names, as wr_vecnames writes it, is allowed.
proc plots::loop_gain {directory input output} {
    if {![file isfile $input]} {
        fail "no input file $input"
    }
    set channel [open $input r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    set columns ""
    set number 0
    if {[llength $lines] > 0 && [regexp {^\s*[A-Za-z]} [lindex $lines 0]]} {
        set columns [llength [regexp -all -inline {\S+} [lindex $lines 0]]]
        set lines [lreplace $lines 0 0]
        set number 1
    }

    set rows {}
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$columns eq ""} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns || ($columns != 5 && $columns != 8)} {
            fail "$input, line $number: [llength $fields] columns, expected 5 or 8 on every line and in the header"
        }
        foreach field $fields {
            if {[catch {::spectrum::check_number $field "value"}]} {
                fail "$input, line $number: '$field' is not a number"
            }
        }
        if {$columns == 8} {
            lassign $fields frequency
            foreach index {2 4 6} {
                if {abs([lindex $fields $index] - $frequency) > 1e-6 * abs($frequency)} {
                    fail "$input, line $number: the frequency columns differ"
                }
            }
            set fields [list $frequency {*}[lmap index {1 3 5 7} {lindex $fields $index}]]
        }
        if {[lindex $fields 0] <= 0} {
            fail "$input, line $number: frequency [lindex $fields 0] is not positive"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$input holds [llength $rows] data rows, at least 2 are needed"
    }
    set data [write_data $directory loop_gain.dat $rows]

    run_gnuplot $directory $output [string map [list @DATA@ $data] {
        set multiplot layout 2,1 title "Integrator 1 loop gain"
        set logscale x
        set autoscale xfix
        set format x ""
        set ylabel "|T| (dB)"
        set key right top
        set lmargin 10
        set bmargin 0.5
        plot "@DATA@" using 1:2 with lines lw 1.5 lc rgb "#1f4e99" title "integrating (phase 2)", \
             "@DATA@" using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "hold (phase 1)", \
             0 with lines dashtype 2 lc rgb "#808080" notitle
        set format x "10^{%T}"
        set xlabel "Frequency (Hz)"
        set ylabel "Phase (degrees)"
        set ytics 30
        set tmargin 0.5
        set bmargin 3
        plot "@DATA@" using 1:3 with lines lw 1.5 lc rgb "#1f4e99" notitle, \
             "@DATA@" using 1:5 with lines lw 1.5 lc rgb "#c0392b" notitle
        unset multiplot
    }]
}

# COMMAND LINE
proc plots::main {arguments} {
    set usage "usage: plots.tcl spectrum|sndr|density|loop_gain INPUT OUTPUT.png ?rate HZ? ?band HZ?"
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        fail $usage
    }
    lassign $arguments kind input output
    set options [dict create rate 32e6 band 500e3]
    foreach {key value} [lrange $arguments 3 end] {
        if {$kind ne "spectrum" || ![dict exists $options $key]} {
            fail "unknown option '$key' for $kind; $usage"
        }
        ::spectrum::check_number $value $key
        dict set options $key $value
    }
    if {$kind ni {spectrum sndr density loop_gain}} {
        fail "unknown plot '$kind'; $usage"
    }
    if {[file extension $output] ne ".png"} {
        fail "output $output must end in .png"
    }
    file mkdir [file dirname [file normalize $output]]
    set output [file normalize $output]

    set directory [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots.[pid]]
    file mkdir $directory
    file delete $output
    try {
        if {$kind eq "spectrum"} {
            spectrum $directory $input $output [dict get $options rate] [dict get $options band]
        } else {
            $kind $directory $input $output
        }
    } on error {message options} {
        file delete $output
        return -options $options $message
    } finally {
        file delete -force $directory
    }
    puts "$kind: $output ([file size $output] bytes)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
