#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests signals.tcl]
set cases [file join $root tests cases]

set passed 0
set misses {}
set errors {}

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
            [list spur_bin [expr {[dict get $result spur_hz] / $bin_hz}] [expr {3 * $bin}] 0] \
            [list sndr_db [dict get $result sndr_db] [expr {-$harmonic_dbc}] $tolerance]
    }
}

# The bit path: 1 must read as +1, so the record's mean is the offset.
expect_values dithered_bits {
    set case [signals::read_case [file join $cases dithered_bits.case]]
    dict with case {
        set bin [spectrum::tone_bin $rate $points $frequency]
        lassign [signals::dithered_bits $points $bin $amplitude $offset $seed] bits noise_power
        set result [spectrum::analyse $bits $rate $band $bin]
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
        set result [spectrum::analyse [signals::ideal_loop_bits $points $bin $amplitude] $rate $band $bin]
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
expect_failure analyse_empty_record {spectrum::analyse {} 32e6 500e3 251} EMPTY
expect_failure analyse_truncated_record {
    set points [dict get [signals::read_case [file join $cases truncated.case]] points]
    spectrum::analyse [lrepeat $points 1] 32e6 500e3 251
} LENGTH
expect_failure analyse_garbled_bit {spectrum::analyse [lreplace [lrepeat 1024 0] 7 7 2] 32e6 500e3 3} GARBLED
expect_failure analyse_tone_above_band {spectrum::analyse [lrepeat 262144 0] 32e6 500e3 4096} RANGE
expect_failure analyse_tone_on_dc {spectrum::analyse [lrepeat 262144 0] 32e6 500e3 2} RANGE
expect_failure dynamic_range_lengths {spectrum::dynamic_range {-60 -40} {10}} LENGTH

# SUMMARY
foreach name $misses {
    puts "missed: $name"
}
foreach name $errors {
    puts "unexpected error: $name"
}
puts "tests passed = $passed"
puts "tests failed = [expr {[llength $misses] + [llength $errors]}]"
exit [expr {[llength $errors] > 0}]
