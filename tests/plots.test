#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]
source [file join $root tests signals.tcl]
set cases [file join $root tests cases]
set work [file join $root build plots_test]
file delete -force $work
file mkdir $work

set passed 0
set misses {}
set errors {}

# KNOWN MISSES
# Case name and reason. A miss of any other case fails the test, and so does a listed case that
# passes, since its entry is then stale.
set known_misses {}

proc report {verdict name detail} {
    global passed misses errors
    switch $verdict {
        pass {incr passed}
        miss {lappend misses $name}
        error {lappend errors $name}
    }
    puts [format "%-6s %s: %s" $verdict $name $detail]
}

proc plot {arguments} {
    global root
    return [exec tclsh [file join $root scripts plots.tcl] {*}$arguments 2>@1]
}

# The width and height sit in the PNG's IHDR chunk, bytes 16 to 23.
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header x16IuIu width height] != 2} {
        error "$path is not a PNG"
    }
    return [list $width $height]
}

# A plot must exist as a PNG of at least 480 x 300 and at most 60 kB.
proc expect_plot {name arguments} {
    set output [lindex $arguments 2]
    if {[catch {plot $arguments} message]} {
        report error $name $message
        return
    }
    if {![file exists $output]} {
        report miss $name "no $output"
        return
    }
    if {[catch {png_size $output} size]} {
        report miss $name $size
        return
    }
    lassign $size width height
    set bytes [file size $output]
    if {$bytes > 60000 || $width < 480 || $height < 300} {
        report miss $name "$width x $height, $bytes bytes"
    } else {
        report pass $name "$width x $height, $bytes bytes"
    }
}

proc expect_refusal {name arguments} {
    set output [lindex $arguments 2]
    file delete $output
    if {![catch {plot $arguments} message]} {
        report miss $name "accepted the input: $message"
    } elseif {![string match "plots: *" $message]} {
        report error $name $message
    } elseif {[file exists $output]} {
        report miss $name "failed but left $output behind"
    } else {
        report pass $name [lindex [split $message "\n"] 0]
    }
}

proc write_lines {path lines} {
    set channel [open $path w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $path
}

# INPUTS
# Every input below is generated here from the ideal loop or from a two-pole loop gain.
set rate 32e6
set band 500e3
set points 65536
set bin [spectrum::tone_bin $rate $points 31e3]
set bits [signals::ideal_loop_bits $points $bin 0.5]
set bits_file [write_lines [file join $work ideal_m6dbfs.bits] $bits]

set rows [list "# amplitude_dbfs sndr_db"]
set sndr_points 16384
set sndr_bin [spectrum::tone_bin $rate $sndr_points 31e3]
foreach amplitude_dbfs {-60 -40 -20 -10 -6 -3} {
    set amplitude [expr {pow(10.0, $amplitude_dbfs / 20.0)}]
    set result [spectrum::analyse [signals::ideal_loop_bits $sndr_points $sndr_bin $amplitude] $rate $band $sndr_bin $sndr_points]
    lappend rows [format "%g %.2f" $amplitude_dbfs [dict get $result sndr_db]]
}
set sndr_file [write_lines [file join $work sndr.txt] $rows]

# Only every other input has a transistor-like entry, so the missing mark is exercised.
set rows [list "# vin_v transistors model"]
set index 0
foreach vin {-0.2 -0.1 0.0 0.1 0.2 0.25 0.3} {
    set densities {}
    foreach length {256 4096} {
        set bits [signals::ideal_loop_bits $length 0 0.0 [expr {$vin / 0.5}]]
        lappend densities [format %.4f [expr {[tcl::mathop::+ {*}$bits] / double($length)}]]
    }
    if {$index % 2} {
        lset densities 0 -
    }
    lappend rows "$vin [join $densities { }]"
    incr index
}
set density_file [write_lines [file join $work density.txt] $rows]

# T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 at 20 kHz and p2 at 60 MHz for integrating, 40 MHz for hold.
set single {}
set plain [list [join {frequency t_int_db frequency t_int_ph frequency t_hold_db frequency t_hold_ph} " "]]
set pi [expr {acos(-1.0)}]
for {set step 0} {$step <= 120} {incr step} {
    set frequency [expr {10.0 * pow(10.0, $step / 15.0)}]
    set row [list [format %.8e $frequency]]
    foreach p2 {60e6 40e6} {
        set magnitude [expr {60.0 - 10.0 * log10(1.0 + ($frequency / 20e3) ** 2) - 10.0 * log10(1.0 + ($frequency / $p2) ** 2)}]
        set phase [expr {-180.0 / $pi * (atan($frequency / 20e3) + atan($frequency / $p2))}]
        lappend row [format %.8e $magnitude] [format %.8e $phase]
    }
    lappend single [join $row " "]
    set frequency [lindex $row 0]
    lappend plain [join [list $frequency [lindex $row 1] $frequency [lindex $row 2] $frequency [lindex $row 3] $frequency [lindex $row 4]] " "]
}
set single_file [write_lines [file join $work loop_gain_single.txt] $single]
set plain_file [write_lines [file join $work loop_gain_plain.txt] $plain]

# PLOTS FROM GOOD INPUTS
expect_plot spectrum [list spectrum $bits_file [file join $work spectrum.png]]
expect_plot sndr_against_amplitude [list sndr $sndr_file [file join $work sndr.png]]
expect_plot density_against_input [list density $density_file [file join $work density.png]]
expect_plot loop_gain_single_scale [list loop_gain $single_file [file join $work loop_gain.png]]
expect_plot loop_gain_eight_columns [list loop_gain $plain_file [file join $work loop_gain_plain.png]]

# INPUTS THAT MUST FAIL
set refused [file join $work refused.png]
expect_refusal spectrum_missing_file [list spectrum [file join $cases no_such.bits] $refused]
expect_refusal spectrum_cut_mid_line [list spectrum [file join $cases cut_mid_line.bits] $refused]
expect_refusal spectrum_garbled_line [list spectrum [file join $cases garbled.bits] $refused]
expect_refusal sndr_garbled_table [list sndr [file join $cases garbled_sndr.txt] $refused]
expect_refusal density_out_of_range [list density [file join $cases density_out_of_range.txt] $refused]
expect_refusal loop_gain_garbled [list loop_gain [file join $cases garbled_loop_gain.txt] $refused]
expect_refusal loop_gain_header_mismatch [list loop_gain [file join $cases loop_gain_header_mismatch.txt] $refused]
expect_refusal loop_gain_missing_file [list loop_gain [file join $cases no_such.txt] $refused]
expect_refusal unknown_plot [list noise $sndr_file $refused]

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
