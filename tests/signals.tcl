namespace eval signals {}

proc signals::gaussian {} {
    set pi [expr {acos(-1.0)}]
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * $pi * rand())}]
}

# Tcl's rand() is a fixed linear congruential generator, so a seed given to srand() makes the
# same record on every machine. A harmonic_dbc given alone is a third harmonic; harmonics is a
# dict of order and level in dBc. Returns the samples and the noise's own mean square.
proc signals::tone_in_noise {npoints bin amplitude noise_rms seed {harmonic_dbc {}} {harmonics {}}} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    if {$harmonic_dbc ne ""} {
        dict set harmonics 3 $harmonic_dbc
    }
    set levels {}
    dict for {order dbc} $harmonics {
        lappend levels $order [expr {$amplitude * pow(10.0, $dbc / 20.0)}]
    }
    set samples {}
    set noise_power 0.0
    for {set n 0} {$n < $npoints} {incr n} {
        set phase [expr {2.0 * $pi * $bin * $n / $npoints}]
        set noise [expr {$noise_rms * [gaussian]}]
        set noise_power [expr {$noise_power + $noise * $noise}]
        set sample [expr {$amplitude * sin($phase) + $noise}]
        foreach {order level} $levels {
            set sample [expr {$sample + $level * sin($order * $phase + 0.7)}]
        }
        lappend samples $sample
    }
    return [list $samples [expr {$noise_power / $npoints}]]
}

# A comparator with uniform dither on [-1, 1] gives +1 with probability (1 + x) / 2, so the
# mean of its output is the input. Returns the bits and the mean square of the output less
# the input.
proc signals::dithered_bits {npoints bin amplitude offset seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set bits {}
    set noise_power 0.0
    for {set n 0} {$n < $npoints} {incr n} {
        set x [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $n / $npoints)}]
        set value [expr {$x + 2.0 * rand() - 1.0 >= 0.0 ? 1.0 : -1.0}]
        set noise_power [expr {$noise_power + ($value - $x) * ($value - $x)}]
        lappend bits [expr {$value > 0.0 ? 1 : 0}]
    }
    return [list $bits [expr {$noise_power / $npoints}]]
}

# The ideal difference equations of the loop (a_i1 = 1/3, a_f1 = -1/3, a_i2 = 3/5, a_f2 = -2/5),
# used only to feed the measurement and plot tests with a shaped bitstream.
proc signals::ideal_loop_bits {npoints bin amplitude {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set x1 0.0
    set x2 0.0
    set bits {}
    for {set n 0} {$n < $npoints} {incr n} {
        set u [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $n / $npoints)}]
        set v [expr {$x2 >= 0.0 ? 1.0 : -1.0}]
        lappend bits [expr {$v > 0.0 ? 1 : 0}]
        set x2 [expr {$x2 + 0.6 * $x1 - 0.4 * $v}]
        set x1 [expr {$x1 + ($u - $v) / 3.0}]
    }
    return $bits
}

# CASE FILES
# A case file holds one "key value" pair a line; blank lines and lines starting with # are skipped.
proc signals::read_case {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set case {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "$path, line $number: expected a key and a value"
        }
        dict set case {*}$line
    }
    return $case
}
