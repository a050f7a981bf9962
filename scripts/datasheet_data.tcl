#!/usr/bin/env tclsh
# Usage: tclsh scripts/datasheet_data.tcl MODEL_RUN_DIR OUT_DIR ?VIN=DENSITY ...?
#
# Writes the datasheet's plot inputs from a finished run of the model bench (its folder holds
# model_parameters.txt and the model/ bitstreams of the level sweep): the -6 dBFS bitstream,
# SNDR against input level, ones density against DC input, and SFDR against tone frequency. The
# model's densities and tones are run here with the same parameters; transistor densities are
# given as VIN=DENSITY pairs from the loop, agreement and density-sweep benches, and every other
# transistor point is written "-".

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root model runs.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/datasheet_data.tcl MODEL_RUN_DIR OUT_DIR ?VIN=DENSITY ...?"
    exit 2
}
lassign $argv run out
file mkdir $out
set ::env(SIGNOFF_DIR) $out

# PARAMETERS OF THE RUN
set parameters [dict create]
set channel [open [file join $run model_parameters.txt]]
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
        error "model_parameters.txt: can't read '$line'"
    }
    dict set parameters {*}$line
}
close $channel

# SPECTRUM AND LEVEL SWEEP
file copy -force [file join $run model corner_m6.txt] [file join $out spectrum_m6dbfs.bits]
set bin [spectrum::tone_bin $runs::rate $runs::points 31e3]
set table [open [file join $out sndr_against_amplitude.txt] w]
puts $table "# input level (dBFS), SNDR (dB); model, from [file tail $run]"
foreach path [lsort [glob [file join $run model corner_m*.txt]]] {
    regexp {corner_m([0-9]+)\.txt$} $path -> level
    set result [spectrum::analyse [spectrum::read_bits $path] $runs::rate $runs::band $bin $runs::points]
    lappend rows [list -$level [format %.2f [dict get $result sndr_db]]]
}
foreach row [lsort -real -index 0 $rows] {
    puts $table [join $row " "]
}
close $table

# ONES DENSITY AGAINST DC INPUT
set transistors [dict create]
foreach pair [lrange $argv 2 end] {
    if {![regexp {^([-0-9.eE+]+)=([0-9.eE+-]+)$} $pair -> vin density]} {
        error "can't read the transistor point '$pair'"
    }
    dict set transistors [format %.4f $vin] $density
}
set image [runs::compile density $parameters]
set inputs {}
for {set step -9} {$step <= 9} {incr step} {
    lappend inputs [format %.4f [expr {$step * 0.05}]]
}
set inputs [lsort -unique -real [concat $inputs [dict keys $transistors]]]
set table [open [file join $out density_against_input.txt] w]
puts $table "# DC input (V), ones density on transistors, of the model; 256 cycles from reset"
foreach vin $inputs {
    set model [runs::density $image density $vin 256]
    set measured [expr {[dict exists $transistors $vin] ? [dict get $transistors $vin] : "-"}]
    puts $table "$vin $measured [format %.5f $model]"
}
close $table

# SFDR AGAINST TONE FREQUENCY
# The same -6 dBFS test with the tone moved across the band. A tone above a third of the band
# puts its third harmonic out of band, so there the spur is shaped noise or the second harmonic.
set table [open [file join $out sfdr_against_frequency.txt] w]
puts $table "# tone (Hz), SFDR (dB), SNDR (dB); model at -6 dBFS, from [file tail $run]"
foreach frequency {10e3 20e3 31e3 50e3 75e3 100e3 125e3 150e3 200e3 300e3 400e3} {
    set tone_bin [spectrum::tone_bin $runs::rate $runs::points $frequency]
    set name sfdr_[expr {int($frequency / 1e3)}]k
    set result [runs::tone $image $name -6.0 $tone_bin]
    puts $table [format "%.0f %.2f %.2f" [dict get $result tone_hz] [dict get $result sfdr_db] [dict get $result sndr_db]]
}
close $table
