#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
set work [file join $root build blocks_test]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

proc report {verdict name detail} {
    global passed failed
    if {$verdict eq "pass"} {
        incr passed
    } else {
        incr failed
    }
    puts [format "%-6s %s: %s" $verdict $name $detail]
}

# Each check is {label measured expected tolerance}.
proc expect_values {name script} {
    if {[catch {uplevel #0 $script} checks options]} {
        report error $name [dict get $options -errorinfo]
        return
    }
    set missed {}
    set details {}
    foreach check $checks {
        lassign $check label measured expected tolerance
        lappend details [format "%s %.6g (expected %.6g)" $label $measured $expected]
        if {abs($measured - $expected) > $tolerance} {
            lappend missed [format "%s %.6g against %.6g +/- %g" $label $measured $expected $tolerance]
        }
    }
    if {[llength $missed] > 0} {
        report miss $name [join $missed ", "]
    } else {
        report pass $name [join $details ", "]
    }
}

proc expect_failure {name script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        report miss $name "returned without an error, expected one matching '$pattern'"
    } elseif {![string match $pattern $message]} {
        report miss $name "failed with '$message', expected '$pattern'"
    } else {
        report pass $name $message
    }
}

# A synthetic integrator driven through the deck's plan by the fitted equation itself.
proc synthetic {fit ratio} {
    set plan [blocks::plan]
    set held [list 0.0]
    set grounds {}
    set ideal {}
    set x 0.0
    foreach u [dict get $plan inputs] a [dict get $plan y] {
        set share_in [expr {$u / 3.0}]
        set share_dac [expr {-0.5 * (2 * $a - 1) / 3.0}]
        lappend ideal [list $share_in $share_dac]
        set step [expr {[dict get $fit gain] * $share_in + [dict get $fit dac_gain] * $share_dac + [dict get $fit offset_step]}]
        set x [blocks::fitted_step $fit $ratio $x $step]
        lappend held $x
    }
    foreach x $held {
        lappend grounds [expr {[dict get $fit vg1] * $x + [dict get $fit vg3] * $x ** 3}]
    }
    return [list $plan $held $grounds $ideal]
}

set truth [dict create gain 1.02 dac_gain 0.97 offset_step 1e-3 vg1 2e-3 vg3 0.02]
set still [dict create tau 0.0 slew 0.0 window 13e-9]

# KNOWN ANSWERS
expect_values least_squares {
    lassign [blocks::least_squares {{1 0} {0 1} {1 1} {1 -1}} {3 -2 1 5}] solution residual
    list [list c0 [lindex $solution 0] 3 1e-12] [list c1 [lindex $solution 1] -2 1e-12] [list residual $residual 0 1e-12]
}

expect_values virtual_ground {
    lassign [synthetic $truth [expr {1.0 / 3.0}]] plan held grounds
    set ground [blocks::fit_virtual_ground $held $grounds [blocks::fit_rows $plan 1 0.8]]
    list [list vg1 [dict get $ground vg1] 2e-3 1e-9] [list vg3 [dict get $ground vg3] 0.02 1e-9]
}

# Unequal input and DAC gains, so a swap of the two shows.
expect_values integrator_fit {
    lassign [synthetic $truth [expr {1.0 / 3.0}]] plan held grounds ideal
    set rows [blocks::fit_rows $plan 1 0.8]
    set ground [blocks::fit_virtual_ground $held $grounds $rows]
    set fit [blocks::fit_integrator int1 $held $ideal $rows [expr {1.0 / 3.0}] $ground $still]
    list [list gain [dict get $fit gain] 1.02 1e-6] [list dac_gain [dict get $fit dac_gain] 0.97 1e-6] \
        [list offset_step [dict get $fit offset_step] 1e-3 1e-8] [list residual [dict get $fit residual] 0 1e-9]
}

# The leak of a finite gain: with vg1 = 1/A the pole is 1 - c/(A + 1 + c).
expect_values leak_of_dc_gain {
    set fit [dict create vg1 [expr {1.0 / 500}] vg3 0.0 offset_step 0.0]
    set x [blocks::fitted_step $fit [expr {1.0 / 3.0}] 0.5 0.0]
    list [list pole [expr {$x / 0.5}] [expr {1.0 - (1.0 / 3.0) / (500 + 1 + 1.0 / 3.0)}] 1e-12]
}

# SETTLING
# A step of 0.33 V with tau = 10 ns read 1.07 ns against the value at the end of phase 2.
proc settling_wave {tau} {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 0.01e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-9 ? 0.0 : 0.33 * (1.0 - exp(-($t - 1e-9) / $tau))}]
    }
    return [dict create time $times x1 $values]
}

expect_values settling_slow {
    set result [blocks::settling_fit [settling_wave 10e-9] x1 1e-9 15e-9]
    list [list tau_ns [expr {[dict get $result tau] * 1e9}] 10 0.1] [list final [dict get $result final] 0.33 1e-3] \
        [list window_ns [expr {[dict get $result window] * 1e9}] 14 0.1]
}

expect_values settling_fast {
    set result [blocks::settling_fit [settling_wave 1.2e-9] x1 1e-9 15e-9]
    list [list tau_ns [expr {[dict get $result tau] * 1e9}] 1.2 0.02] [list final [dict get $result final] 0.33 1e-4]
}

expect_values crossings {
    lassign [blocks::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] first second
    lassign [blocks::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall] fall
    list [list first_rise $first 0.5 1e-12] [list second_rise $second 2.5 1e-12] [list first_fall $fall 1.5 1e-12]
}

# FITS THAT MUST FAIL
set levels {0.3 -0.3 0.6 -0.6}
set good [dict create gain 1.0 dac_gain 1.0 vg1 2e-3 vg3 0.01 residual 1e-4 largest_step 0.33]
expect_values good_fit_passes {
    blocks::check_fit int1 $good [expr {1.0 / 3.0}] 1.1 $levels
    list [list passed 1 1 0]
}
expect_failure negative_leak {blocks::check_fit int1 [dict replace $good vg1 -1e-3] [expr {1.0 / 3.0}] 1.1 $levels} "int1 fit: pole * is 1 or more*"
expect_failure pole_above_one_at_swing {blocks::check_fit int1 [dict replace $good vg3 -0.05] [expr {1.0 / 3.0}] 1.1 $levels} "int1 fit: pole is 1 or more at 0.6 V*"
expect_failure low_gain {blocks::check_fit int1 [dict replace $good gain 0.38] [expr {1.0 / 3.0}] 1.1 $levels} "int1 fit: charge-transfer gain 0.38 outside*"
expect_failure low_dac_gain {blocks::check_fit int2 [dict replace $good dac_gain 1.2] 1.0 1.1 $levels} "int2 fit: charge-transfer dac_gain 1.2 outside*"
expect_failure swing_short {blocks::check_fit int1 $good [expr {1.0 / 3.0}] 0.12 $levels} "int1 fit: a fitted step reaches 0.6 V, beyond*"
expect_failure large_residual {blocks::check_fit int1 [dict replace $good residual 5e-3] [expr {1.0 / 3.0}] 1.1 $levels} "int1 fit: rms residual 5 mV over*"
expect_failure singular_fit {blocks::least_squares {{1 1} {1 1} {1 1}} {1 2 3}} "the block fit is singular"
expect_failure too_few_rows {blocks::least_squares {{1 1} {1 2}} {1 2}} "2 rows for a fit of 2 unknowns"

# WAVEFORM FILES
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
expect_failure wave_missing {blocks::read_wave [file join $work no_such.txt]} "the block deck wrote no no_such.txt"
expect_failure wave_garbled {
    set text " time x1\n"
    for {set n 0} {$n < 200} {incr n} {
        append text "$n 0.1\n"
    }
    append text "200\n"
    blocks::read_wave [write_file [file join $work garbled.txt] $text]
} "garbled.txt: a line of 1 values, expected 2"
expect_failure wave_short {blocks::read_wave [write_file [file join $work short.txt] " time x1\n0 0\n1 0\n"]} "short.txt holds too few points"

# SUMMARY
puts "tests passed = $passed"
puts "tests failed = $failed"
exit [expr {$failed > 0}]
