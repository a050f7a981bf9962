package require Tcl 8.6
package require math::fourier

# Spectrum of a single-bit record. A record is a list of bits, 1 taken as +1 and 0 as -1, so a
# sine of amplitude 1 is full scale (0 dBFS).
#
# Every record is weighted by a Hann window. On the ideal loop at -6 dBFS (2^18 points, bin 251)
# the rectangular and Hann windows gave the same SNDR within 0.1 dB (54.97 and 55.05 dB) and SFDR
# within 0.6 dB (75.2 and 74.7 dB), so a coherent tone's shaped noise did not leak measurably.
# Hann is kept because anything in a record that is not periodic in it, such as the settling
# after reset or an idle tone between bins, leaks through a rectangular window's sidelobes, which
# fall only 6 dB an octave against 18 dB for Hann. Under Hann a coherent component fills exactly
# its own bin and the one on each side.
#
# Bins counted:
#   signal   tone_bin - 1 to tone_bin + 1
#   DC       0 and 1, never counted as noise
#   band     bins 0 to floor(band / bin width), both ends included
#   noise    every other bin of the band, distortion included
#
# SFDR is the tone's centre bin against the largest band bin outside the signal and DC bins.
# Both are single bins under the same window, so a coherent harmonic reads at its true level.
# HD2 and HD3 are the centre bins of the second and third harmonics against the tone's, in dBc.
# A harmonic above the band has no figure.

namespace eval spectrum {
    variable signal_halfwidth 1
    variable dc_bins 2
}

proc spectrum::fail {kind message} {
    return -code error -errorcode [list SPECTRUM $kind] $message
}

# READING A RECORD
proc spectrum::read_bits {path} {
    if {![file isfile $path]} {
        fail MISSING "no bitstream file $path"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel

    if {$text eq ""} {
        fail EMPTY "bitstream file $path is empty"
    }

    # A file that stops without its final newline was cut while it was written.
    if {[string index $text end] ne "\n"} {
        fail TRUNCATED "bitstream file $path does not end with a newline"
    }

    set bits {}
    set number 0
    foreach line [split [string range $text 0 end-1] "\n"] {
        incr number
        if {$line ne "0" && $line ne "1"} {
            fail GARBLED "bitstream file $path, line $number: expected 0 or 1, read '[string range $line 0 39]'"
        }
        lappend bits $line
    }
    return $bits
}

proc spectrum::samples {bits} {
    if {[llength $bits] == 0} {
        fail EMPTY "empty record"
    }
    set samples {}
    set index 0
    foreach bit $bits {
        if {$bit eq "1"} {
            lappend samples 1.0
        } elseif {$bit eq "0"} {
            lappend samples -1.0
        } else {
            fail GARBLED "record item $index is '$bit', not 0 or 1"
        }
        incr index
    }
    return $samples
}

# CHECKS
proc spectrum::check_length {npoints} {
    if {$npoints == 0} {
        fail EMPTY "empty record"
    }
    if {$npoints < 64 || ($npoints & ($npoints - 1)) != 0} {
        fail LENGTH "record of $npoints points; the length must be a power of two, at least 64"
    }
}

proc spectrum::check_number {value what} {
    if {![string is double -strict $value] || [string trim $value] ne $value
            || [catch {expr {$value == $value && abs($value) < Inf}} finite] || !$finite} {
        fail NUMBER "$what is '$value', not a finite number"
    }
}

proc spectrum::band_bin {rate npoints band} {
    check_number $rate "sample rate"
    check_number $band "band"
    if {$rate <= 0 || $band <= 0 || $band > $rate / 2.0} {
        fail RANGE "band $band Hz at $rate Hz: the band must lie between 0 and half the sample rate"
    }
    return [expr {int(floor($band * $npoints / double($rate) + 1e-9))}]
}

# BIN POWERS
# Each bin's power is scaled so that the bins of a tone add up to its power (A^2/2), and a
# full-scale sine therefore adds up to 0.5.
proc spectrum::bin_powers {samples} {
    set npoints [llength $samples]
    check_length $npoints

    set pi [expr {acos(-1.0)}]
    set weighted {}
    set weight_squares 0.0
    set n 0
    foreach sample $samples {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $npoints)}]
        lappend weighted [expr {$weight * $sample}]
        set weight_squares [expr {$weight_squares + $weight * $weight}]
        incr n
    }

    set transform [math::fourier::dft $weighted]

    set scale [expr {2.0 / ($npoints * $weight_squares)}]
    set powers {}
    foreach pair [lrange $transform 0 [expr {$npoints / 2}]] {
        lassign $pair re im
        lappend powers [expr {$scale * ($re * $re + $im * $im)}]
    }
    lset powers 0 [expr {[lindex $powers 0] / 2.0}]
    lset powers end [expr {[lindex $powers end] / 2.0}]
    return $powers
}

# A tone's centre bin holds 2/3 of its power under the Hann window. Scaling by 3/2 makes a
# full-scale coherent sine read 0 dBFS at its peak, as spectra are usually drawn.
proc spectrum::peak_dbfs {power} {
    return [expr {10.0 * log10(max($power, 1e-30) * 1.5 / 0.5)}]
}

# FIGURES
proc spectrum::check_tone {rate npoints band tone_bin} {
    variable signal_halfwidth
    variable dc_bins

    set last [band_bin $rate $npoints $band]
    if {![string is entier -strict $tone_bin]} {
        fail NUMBER "tone bin is '$tone_bin', not an integer"
    }
    set low [expr {$tone_bin - $signal_halfwidth}]
    set high [expr {$tone_bin + $signal_halfwidth}]
    if {$low < $dc_bins || $high > $last} {
        fail RANGE "tone bin $tone_bin: its bins $low to $high must lie between the DC bins (0 to [expr {$dc_bins - 1}]) and the band edge (bin $last)"
    }
    return [list $low $high $last]
}

# Returns sndr_db, sfdr_db, signal_dbfs, noise_dbfs, tone_hz, spur_hz (the largest bin counted
# as noise), bin_hz and band_bins, and hd2_db and hd3_db for harmonics in the band.
proc spectrum::figures {powers npoints rate band tone_bin} {
    variable dc_bins

    check_length $npoints
    if {[llength $powers] != $npoints / 2 + 1} {
        fail LENGTH "[llength $powers] bin powers for a record of $npoints points"
    }
    lassign [check_tone $rate $npoints $band $tone_bin] low high last

    set signal 0.0
    set noise 0.0
    set spur 0.0
    set spur_bin -1
    for {set k $dc_bins} {$k <= $last} {incr k} {
        set power [lindex $powers $k]
        if {$k >= $low && $k <= $high} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
            if {$power > $spur} {
                set spur $power
                set spur_bin $k
            }
        }
    }
    set peak [lindex $powers $tone_bin]

    if {$signal <= 0.0 || $peak <= 0.0} {
        fail RANGE "no signal power at tone bin $tone_bin"
    }
    set noise [expr {max($noise, 1e-30)}]
    set spur [expr {max($spur, 1e-30)}]

    set bin_hz [expr {double($rate) / $npoints}]
    set result [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        sfdr_db [expr {10.0 * log10($peak / $spur)}] \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        noise_dbfs [expr {10.0 * log10($noise / 0.5)}] \
        tone_hz [expr {$tone_bin * $bin_hz}] \
        spur_hz [expr {$spur_bin * $bin_hz}] \
        bin_hz $bin_hz \
        band_bins [expr {$last + 1}]]

    # HARMONICS
    foreach order {2 3} {
        set harmonic [expr {$order * $tone_bin}]
        if {$harmonic <= $last} {
            set power [expr {max([lindex $powers $harmonic], 1e-30)}]
            dict set result hd${order}_db [expr {10.0 * log10($power / $peak)}]
        }
    }
    return $result
}

# Adds mean, the record's average (+1 when every bit is 1), which the window does not weigh. The
# tone bin is planned for a record of planned points, so a record of any other length fails:
# the tone then falls between other bins and would be read as noise.
proc spectrum::analyse {bits rate band tone_bin planned} {
    set npoints [llength $bits]
    check_length $npoints
    if {![string is entier -strict $planned] || $npoints != $planned} {
        fail LENGTH "record of $npoints points, planned $planned"
    }
    set samples [samples $bits]

    # Check the tone and band before the transform, which takes seconds.
    check_tone $rate $npoints $band $tone_bin

    set result [figures [bin_powers $samples] $npoints $rate $band $tone_bin]
    dict set result mean [expr {[tcl::mathop::+ {*}$samples] / $npoints}]
    return $result
}

# TONE PLACEMENT
proc spectrum::is_prime {number} {
    if {$number < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $number} {incr divisor} {
        if {$number % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# The lower of two equally near primes is taken.
proc spectrum::tone_bin {rate npoints freq} {
    check_number $rate "sample rate"
    check_number $freq "frequency"
    check_length $npoints
    if {$rate <= 0 || $freq <= 0 || $freq >= $rate / 2.0} {
        fail RANGE "tone at $freq Hz does not lie between 0 and half of $rate Hz"
    }
    set target [expr {$freq * $npoints / double($rate)}]
    set below [expr {int(floor($target))}]
    set above [expr {$below + 1}]
    while {$below >= 2 && ![is_prime $below]} {
        incr below -1
    }
    while {![is_prime $above]} {
        incr above
    }
    if {$below < 2 || $target - $below > $above - $target} {
        set bin $above
    } else {
        set bin $below
    }
    if {$bin >= $npoints / 2} {
        fail RANGE "no prime bin below half the record near $freq Hz"
    }
    return $bin
}

# CORNERS
# The lowest figure is the worst. Of equal figures, the first given is taken.
proc spectrum::worst_corner {figures} {
    if {[catch {dict size $figures} size]} {
        fail GARBLED "corner figures are not a dict of corner and value"
    }
    if {$size == 0} {
        fail EMPTY "no corner figures"
    }
    set worst ""
    set lowest ""
    dict for {corner value} $figures {
        check_number $value "figure of corner $corner"
        if {$worst eq "" || $value < $lowest} {
            set worst $corner
            set lowest $value
        }
    }
    return $worst
}

# DYNAMIC RANGE
# Amplitudes are in dBFS. Below -20 dBFS the in-band noise of this loop does not depend on the
# input, so SNDR rises 1 dB for each dB of input there. The dynamic range is the mean of SNDR less
# amplitude over the points at or below -20 dBFS with positive SNDR, which is the range from full
# scale down to where SNDR extrapolates to 0 dB.
proc spectrum::dynamic_range {amplitudes sndrs} {
    if {[llength $amplitudes] != [llength $sndrs]} {
        fail LENGTH "[llength $amplitudes] amplitudes against [llength $sndrs] SNDR figures"
    }
    set total 0.0
    set count 0
    foreach amplitude $amplitudes sndr $sndrs {
        check_number $amplitude "amplitude"
        check_number $sndr "SNDR"
        if {$amplitude > 0} {
            fail RANGE "amplitude $amplitude dBFS is above full scale"
        }
        if {$amplitude <= -20.0 && $sndr > 0.0} {
            set total [expr {$total + $sndr - $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        fail RANGE "no point at or below -20 dBFS with positive SNDR"
    }
    return [expr {$total / $count}]
}
