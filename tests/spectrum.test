#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests signals.tcl]
set cases [file join $root tests cases]

set passed 0
set misses {}
set errors {}

# KNOWN MISSES
# Case name and reason. A miss of any other case fails the test, and so does a listed case that
# passes, since its entry is then stale.
set known_misses {}

# CASE KINDS
# A miss is a result that differs from its expectation. An error is anything the case did not
# expect, such as an error raised where a figure was expected or an error not raised by the
# measurement.
proc report_miss {name detail} {
    global misses
    lappend misses $name
    puts "miss   $name: $detail"
}

proc report_pass {name detail} {
    global passed
    incr passed
    puts "pass   $name$detail"
}

proc report_error {name message} {
    global errors
    lappend errors $name
    puts "error  $name: $message"
}

# Each check is {label measured expected tolerance}; the case passes when every check is met.
proc expect_values {name script} {
    if {[catch {uplevel #0 $script} checks options]} {
        report_error $name [dict get $options -errorinfo]
        return
    }
    set missed {}
    set details {}
    foreach check $checks {
        lassign $check label measured expected tolerance
        lappend details [format "%s %.3f (expected %.3f)" $label $measured $expected]
        if {abs($measured - $expected) > $tolerance} {
            lappend missed [format "%s %.3f against %.3f +/- %g" $label $measured $expected $tolerance]
        }
    }
    if {[llength $missed] > 0} {
        report_miss $name [join $missed ", "]
    } else {
        report_pass $name ": [join $details {, }]"
    }
}

proc expect_equal {name script expected} {
    if {[catch {uplevel #0 $script} result options]} {
        report_error $name [dict get $options -errorinfo]
    } elseif {$result ne $expected} {
        report_miss $name "returned '$result', expected '$expected'"
    } else {
        report_pass $name ": $result"
    }
}

proc expect_failure {name script kind} {
    set code [catch {uplevel #0 $script} result options]
    if {$code == 0} {
        report_miss $name "returned without an error, expected SPECTRUM $kind"
        return
    }
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] ne "SPECTRUM"} {
        report_error $name [dict get $options -errorinfo]
    } elseif {[lindex $errorcode 1] ne $kind} {
        report_miss $name "failed with [join $errorcode { }] ($result), expected SPECTRUM $kind"
    } else {
        report_pass $name ": $result"
    }
}

proc db {ratio} {
    return [expr {10.0 * log10($ratio)}]
}

# KNOWN ANSWERS
# The expected SNDR comes from the generated noise's own mean square, of which a 500 kHz band
# of the 16 MHz Nyquist range holds 1/32.
expect_values tone_in_noise {
    set case [signals::read_case [file join $cases tone_in_noise.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        lassign [signals::tone_in_noise $points $bin $amplitude $noise_rms $seed] samples noise_power
        set result [spectrum::figures [spectrum::bin_powers $samples] $points $rate $band $bin]
        set in_band [expr {$noise_power * $band / ($rate / 2.0)}]
        list \
            [list sndr_db [dict get $result sndr_db] [db [expr {$amplitude ** 2 / 2.0 / $in_band}]] $tolerance] \
            [list signal_dbfs [dict get $result signal_dbfs] [db [expr {$amplitude ** 2}]] $tolerance] \
            [list noise_dbfs [dict get $result noise_dbfs] [db [expr {$in_band / 0.5}]] $tolerance]
    }
}

expect_values third_harmonic {
    set case [signals::read_case [file join $cases third_harmonic.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        lassign [signals::tone_in_noise $points $bin $amplitude $noise_rms $seed $harmonic_dbc] samples
        set result [spectrum::figures [spectrum::bin_powers $samples] $points $rate $band $bin]
        set bin_hz [expr {$rate / double($points)}]
        list \
            [list sfdr_db [dict get $result sfdr_db] [expr {-$harmonic_dbc}] $tolerance] \
            [list hd3_db [dict get $result hd3_db] $harmonic_dbc $tolerance] \
            [list spur_bin [expr {[dict get $result spur_hz] / $bin_hz}] [expr {3 * $bin}] 0] \
            [list sndr_db [dict get $result sndr_db] [expr {-$harmonic_dbc}] $tolerance]
    }
}

# A swap of HD2 and HD3 or a factor of 2 in either shows here.
expect_values two_harmonics {
    set case [signals::read_case [file join $cases two_harmonics.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        lassign [signals::tone_in_noise $points $bin $amplitude $noise_rms $seed {} $harmonics] samples
        set result [spectrum::figures [spectrum::bin_powers $samples] $points $rate $band $bin]
        set bin_hz [expr {$rate / double($points)}]
        list \
            [list hd2_db [dict get $result hd2_db] [dict get $harmonics 2] $tolerance] \
            [list hd3_db [dict get $result hd3_db] [dict get $harmonics 3] $tolerance] \
            [list sfdr_db [dict get $result sfdr_db] [expr {-[dict get $harmonics 2]}] $tolerance] \
            [list spur_bin [expr {[dict get $result spur_hz] / $bin_hz}] [expr {2 * $bin}] 0]
    }
}

# The third harmonic lies above the band, so it has no figure, though it is the larger.
expect_equal third_harmonic_above_band {
    set case [signals::read_case [file join $cases third_above_band.case]]
    dict with case {
        lassign [signals::tone_in_noise $points $bin $amplitude $noise_rms $seed {} $harmonics] samples
        set result [spectrum::figures [spectrum::bin_powers $samples] $points $rate $band $bin]
        list [dict exists $result hd3_db] [format %.1f [dict get $result hd2_db]] [format %.1f [dict get $result sfdr_db]]
    }
} {0 -70.0 70.0}

# The bit path: 1 must read as +1, so the record's mean is the offset.
expect_values dithered_bits {
    set case [signals::read_case [file join $cases dithered_bits.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        lassign [signals::dithered_bits $points $bin $amplitude $offset $seed] bits noise_power
        set result [spectrum::analyse $bits $rate $band $bin $points]
        set in_band [expr {$noise_power * $band / ($rate / 2.0)}]
        list \
            [list sndr_db [dict get $result sndr_db] [db [expr {$amplitude ** 2 / 2.0 / $in_band}]] $tolerance] \
            [list signal_dbfs [dict get $result signal_dbfs] [db [expr {$amplitude ** 2}]] $tolerance] \
            [list mean [dict get $result mean] $offset 0.01]
    }
}

expect_values ideal_loop_reference {
    set case [signals::read_case [file join $cases ideal_loop.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        set result [spectrum::analyse [signals::ideal_loop_bits $points $bin $amplitude] $rate $band $bin $points]
        list \
            [list sndr_db [dict get $result sndr_db] $sndr $tolerance] \
            [list sfdr_db [dict get $result sfdr_db] $sfdr $tolerance] \
            [list signal_dbfs [dict get $result signal_dbfs] [db [expr {$amplitude ** 2}]] 0.1]
    }
}

expect_values dynamic_range {
    list [list dynamic_range_db [spectrum::dynamic_range {-60 -40 -20 -6} {10 30 50 55}] 70 0.001]
}

# TONE PLACEMENT
# 31 kHz is bin 253.95 of 2^18 at 32 MHz, between the primes 251 and 257; bin 255 is nearer 257.
expect_equal tone_bin_below {spectrum::tone_bin 32e6 262144 31e3} 251
expect_equal tone_bin_above {spectrum::tone_bin 32e6 262144 [expr {255 * 32e6 / 262144}]} 257
expect_equal tone_bin_prime {spectrum::tone_bin 32e6 262144 [expr {263 * 32e6 / 262144}]} 263

# WORST CORNER
expect_equal worst_corner_given_order {
    set case [signals::read_case [file join $cases worst_corner.case]]
    spectrum::worst_corner [dict get $case figures]
} ss_hot

expect_equal worst_corner_reversed_order {
    set case [signals::read_case [file join $cases worst_corner.case]]
    set reversed {}
    foreach {value corner} [lreverse [dict get $case figures]] {
        lappend reversed $corner $value
    }
    spectrum::worst_corner $reversed
} ss_hot

expect_equal worst_corner_tie_first {spectrum::worst_corner {ss_cold 54.2 ss_hot 54.2 tt 55}} ss_cold
expect_equal worst_corner_tie_other_first {spectrum::worst_corner {ss_hot 54.2 ss_cold 54.2 tt 55}} ss_hot
expect_failure worst_corner_empty {spectrum::worst_corner {}} EMPTY
expect_failure worst_corner_not_a_number {spectrum::worst_corner {tt 55.0 ss_hot n/a}} NUMBER

# READING RECORDS
expect_equal read_eight_bits {spectrum::read_bits [file join $cases eight.bits]} {1 1 0 1 0 0 0 1}
expect_failure read_empty_file {spectrum::read_bits [file join $cases empty.bits]} EMPTY
expect_failure read_missing_file {spectrum::read_bits [file join $cases no_such.bits]} MISSING
expect_failure read_cut_mid_line {spectrum::read_bits [file join $cases cut_mid_line.bits]} TRUNCATED
expect_failure read_garbled_line {spectrum::read_bits [file join $cases garbled.bits]} GARBLED

# RECORDS THAT MUST FAIL
expect_failure analyse_empty_record {spectrum::analyse {} 32e6 500e3 251 262144} EMPTY
expect_failure analyse_truncated_record {
    set points [dict get [signals::read_case [file join $cases truncated.case]] points]
    spectrum::analyse [lrepeat $points 1] 32e6 500e3 251 262144
} LENGTH
expect_failure analyse_short_record {
    set case [signals::read_case [file join $cases short_record.case]]
    dict with case {
        set bits [lrange [signals::ideal_loop_bits $points $bin $amplitude] 0 [expr {$kept - 1}]]
        spectrum::analyse $bits $rate $band $bin $points
    }
} LENGTH
expect_failure analyse_no_planned_length {spectrum::analyse [lrepeat 1024 0] 32e6 500e3 3 {}} LENGTH
expect_failure analyse_garbled_bit {spectrum::analyse [lreplace [lrepeat 1024 0] 7 7 2] 32e6 500e3 3 1024} GARBLED
expect_failure analyse_tone_above_band {spectrum::analyse [lrepeat 262144 0] 32e6 500e3 4096 262144} RANGE
expect_failure analyse_tone_on_dc {spectrum::analyse [lrepeat 262144 0] 32e6 500e3 2 262144} RANGE
expect_failure dynamic_range_lengths {spectrum::dynamic_range {-60 -40} {10}} LENGTH

# SUMMARY
set failed 0
foreach name $misses {
    if {[dict exists $known_misses $name]} {
        puts "known miss: $name ([dict get $known_misses $name])"
    } else {
        puts "missed: $name"
        incr failed
    }
}
dict for {name reason} $known_misses {
    if {[lsearch -exact $misses $name] < 0} {
        puts "listed as a known miss but did not miss: $name"
        incr failed
    }
}
foreach name $errors {
    puts "unexpected error: $name"
    incr failed
}
puts "tests passed = $passed"
puts "tests missed = [llength $misses]"
puts "tests failed = $failed"
exit [expr {$failed > 0}]
