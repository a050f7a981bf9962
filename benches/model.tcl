package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root model blocks.tcl]
source [file join $root model runs.tcl]

# SNDR TEST AND LEVEL SWEEP
set tone_dbfs -6.0
set tone_freq 31e3
set levels {-70 -50 -30 -20 -6 -4 -3 -2 -1}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc sweep {image prefix bin {levels {}}} {
    global tone_dbfs
    if {$levels eq ""} {
        set levels $::levels
    }
    set sndrs {}
    foreach level $levels {
        set result [runs::tone $image ${prefix}_[string map {- m} $level] $level $bin]
        lappend sndrs [dict get $result sndr_db]
        if {$level == $tone_dbfs} {
            set main $result
        }
    }
    set result [dict create \
        sndr_db [dict get $main sndr_db] \
        sfdr_db [dict get $main sfdr_db] \
        sfdr_spur_khz [expr {[dict get $main spur_hz] / 1e3}]]
    foreach key {hd2_db hd3_db} {
        if {![dict exists $main $key]} {
            error "$prefix: no $key at $tone_dbfs dBFS"
        }
        dict set result $key [dict get $main $key]
    }
    if {[llength $levels] < 2} {
        return $result
    }
    set peak [tcl::mathfunc::max {*}$sndrs]
    dict set result peak_sndr_db $peak
    dict set result peak_level_dbfs [lindex $levels [lsearch -exact $sndrs $peak]]

    # A loop with no positive SNDR at low levels has no dynamic range to print, and its row
    # then fails for want of the figure.
    if {[catch {spectrum::dynamic_range $levels $sndrs} range]} {
        puts stderr "$prefix: no dynamic range: $range"
    } else {
        dict set result dynamic_range_db $range
    }
    return $result
}

proc main {} {
    global root tone_freq tone_dbfs
    set bin [spectrum::tone_bin $runs::rate $runs::points $tone_freq]

    # BLOCK PARAMETERS
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    set parameters [blocks::block_parameters]
    set parameters [dict merge $parameters [blocks::sampling_parameters]]
    set noise [blocks::noise_parameters]
    set parameters [dict merge $parameters [dict remove $noise input_noise]]
    dict set parameters seed $seed

    set channel [open [file join $::env(SIGNOFF_DIR) model_parameters.txt] w]
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel

    # MODEL RUNS
    # The ideal blocks are the same at every corner, so they run at the typical corner only, and
    # at the test level only, to keep the bench's time.
    set sets [list {} [sweep [runs::compile corner $parameters] corner $bin]]
    if {[blocks::env SIGNOFF_CORNER] eq "tt"} {
        lappend sets ideal_ [sweep [runs::compile ideal {}] ideal $bin [list $tone_dbfs]]
    }

    # FIGURES
    foreach key {sndr_db sfdr_db hd2_db hd3_db sfdr_spur_khz peak_sndr_db dynamic_range_db peak_level_dbfs} {
        foreach {prefix set} $sets {
            if {[dict exists $set $key]} {
                figure $prefix$key [dict get $set $key]
            }
        }
    }
    figure input_noise_uvrms [expr {[dict get $noise input_noise] * 1e6}]
    foreach name {int1 int2} {
        set vg1 [dict get $parameters ${name}_vg1]
        set ratio [dict get $parameters ${name}_ratio]
        figure ${name}_gain [dict get $parameters ${name}_gain]
        figure ${name}_dac_gain [dict get $parameters ${name}_dac_gain]
        figure ${name}_dc_gain_db [expr {-20.0 * log10($vg1)}]
        figure ${name}_leak [expr {1.0 - (1.0 + $vg1) / (1.0 + (1.0 + $ratio) * $vg1)}]
        figure ${name}_vg3 [dict get $parameters ${name}_vg3]
        figure ${name}_compression_pct [expr {[dict get $parameters ${name}_compression] * 100}]
        figure ${name}_fit_residual_mv [expr {[dict get $parameters ${name}_residual] * 1e3}]
        figure ${name}_settle_residual_pct [expr {[dict get $parameters ${name}_settle_residual] * 100}]
        figure ${name}_offset_mv [expr {[dict get $parameters ${name}_offset] * 1e3}]
        figure ${name}_swing_v [dict get $parameters ${name}_swing]
        figure ${name}_tau_ns [expr {[dict get $parameters ${name}_tau] * 1e9}]
        figure ${name}_slew_v_per_ns [expr {[dict get $parameters ${name}_slew] * 1e-9}]
        figure ${name}_window_ns [expr {[dict get $parameters ${name}_window] * 1e9}]
        figure ${name}_noise_uv [expr {[dict get $parameters ${name}_noise] * 1e6}]
    }
    figure int1_input_d2 [dict get $parameters int1_input_d2]
    figure int1_input_d3 [dict get $parameters int1_input_d3]
    figure comparator_offset_mv [expr {[dict get $parameters comparator_offset] * 1e3}]
    figure comparator_hysteresis_mv [expr {[dict get $parameters comparator_hysteresis] * 1e3}]
}

if {[catch main message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
