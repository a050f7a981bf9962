package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root model blocks.tcl]
source [file join $root model runs.tcl]

# In the middle of a count plateau of the ideal loop, so a tie at zero does not decide the count.
set dc 0.2519
set cycles 256
set extra_offset 2e-3

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# LOOP DECK
# The loop bench's own deck with only its DC input changed, so a change there reaches this run.
proc loop_deck {} {
    global root dc
    set channel [open [file join $root benches loop.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel

    set text [blocks::deck_head "Elkwave agreement: the whole modulator on transistors at a DC input of $dc V, 256 cycles from reset"]
    set found 0
    set saved 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+vin\s*=} $line]} {
            set line ".param vin=$dc"
            incr found
        } elseif {[regexp -nocase {^\.include\s+cells/(\S+)} $line -> cell]} {
            set line ".include [file join $root cells $cell]"
        } elseif {[regexp {^save\s} $line]} {
            append line " v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.p1)"
            incr saved
        } elseif {[regexp {^\.endc} $line]} {
            # HELD STATES
            append text "set wr_singlescale\nset wr_vecnames\n"
            append text "let held_x1 = v(xdut.x1p) - v(xdut.x1n)\nlet held_x2 = v(xdut.x2p) - v(xdut.x2n)\n"
            append text "let held_p1 = v(xdut.p1)\nlet held_dout = v(dout)\n"
            append text "wrdata [file join $::env(SIGNOFF_DIR) loop_wave.txt] held_x1 held_x2 held_p1 held_dout\n"
        }
        append text $line "\n"
    }
    if {$found != 1 || $saved != 1} {
        error "benches/loop.sp has $found lines of .param vin and $saved save lines, expected one each"
    }
    return $text
}

# A .param of the loop deck, in seconds.
proc loop_param {name} {
    global root
    set channel [open [file join $root benches loop.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\[0-9.\]+)n\\s*$" $text -> value]} {
        error "benches/loop.sp has no .param $name in ns"
    }
    return [expr {$value * 1e-9}]
}

# TRANSISTOR STATES
# The decision of cycle k is dout 20 ns after its clk edge, as the loop deck reads it, and the
# held x1 and x2 are read 0.6 ns before p1 falls in that cycle, on which the decision was taken.
proc transistor_states {release cycles} {
    set period [loop_param period]
    set tclk [loop_param tclk]
    set wave [blocks::read_wave [file join $::env(SIGNOFF_DIR) loop_wave.txt]]
    set times [dict get $wave time]
    set half [expr {[blocks::env SIGNOFF_VDD] / 2.0}]
    set p1_falls [blocks::crossings $times [dict get $wave held_p1] $half fall]
    set first [expr {$tclk + 0.25e-9 + $period * ceil(($release - $tclk - 0.25e-9) / $period)}]
    set bits {}
    set x1 {}
    set x2 {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$first + $k * $period}]
        lappend bits [expr {[blocks::value_at $times [dict get $wave held_dout] [expr {$edge + 20e-9}]] > $half}]
        set t [expr {[blocks::first_after $p1_falls $edge] - 0.6e-9}]
        lappend x1 [blocks::value_at $times [dict get $wave held_x1] $t]
        lappend x2 [blocks::value_at $times [dict get $wave held_x2] $t]
    }
    return [list $bits $x1 $x2]
}

# MODEL STATES
# Line 0 of the model's record is the latch's preset, so its bit k + 1 is the transistors' bit
# k, and its state line k is the state held before that decision.
proc model_states {image name cycles} {
    global dc
    set dir [file dirname $image]
    set states [file join $dir ${name}_states.txt]
    set path [runs::simulate $image $name +points=[expr {$cycles + 1}] +dc=[format %.9g $dc] +states=$states]
    set bits [lrange [spectrum::read_bits $path] 1 end]
    set channel [open $states r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $bits] != $cycles || [llength $lines] != $cycles + 1} {
        error "$name: [llength $bits] decisions and [llength $lines] states, expected $cycles and [expr {$cycles + 1}]"
    }
    set x1 {}
    set x2 {}
    foreach line [lrange $lines 0 end-1] {
        lassign $line a b
        lappend x1 $a
        lappend x2 $b
    }
    return [list $bits $x1 $x2]
}

# The first cycle whose decisions differ (the count of cycles when none do), and the largest
# differences of held x1 and x2 before it, in percent of the reference.
proc compare_states {transistors model} {
    global cycles
    lassign $transistors bits_t x1_t x2_t
    lassign $model bits_m x1_m x2_m
    set first $cycles
    for {set k 0} {$k < $cycles} {incr k} {
        if {[lindex $bits_t $k] != [lindex $bits_m $k]} {
            set first $k
            break
        }
    }
    set d1 0.0
    set d2 0.0
    for {set k 0} {$k < max($first, 1)} {incr k} {
        set d1 [expr {max($d1, abs([lindex $x1_t $k] - [lindex $x1_m $k]))}]
        set d2 [expr {max($d2, abs([lindex $x2_t $k] - [lindex $x2_m $k]))}]
    }
    set vref $runs::vref
    return [list $first [expr {100.0 * $d1 / $vref}] [expr {100.0 * $d2 / $vref}]]
}

proc main {} {
    global dc cycles extra_offset

    # TRANSISTORS
    set loop [blocks::simulate loop [loop_deck] {ones ones_density release_ns}]
    set ones [dict get $loop ones]
    if {abs($ones / double($cycles) - [dict get $loop ones_density]) > 1e-4} {
        error "the loop deck's count and density disagree"
    }
    set transistors [expr {$ones / double($cycles)}]
    set states [transistor_states [expr {[dict get $loop release_ns] * 1e-9}] $cycles]
    if {[tcl::mathop::+ {*}[lindex $states 0]] != $ones} {
        error "the waveform gives [tcl::mathop::+ {*}[lindex $states 0]] ones, the loop deck $ones"
    }

    # MODEL FROM THE SAME CORNER
    set parameters [dict merge [blocks::block_parameters] [blocks::sampling_parameters] \
        [dict remove [blocks::noise_parameters] input_noise]]
    set image [runs::compile corner $parameters]
    set model [runs::density $image corner $dc $cycles]
    lassign [compare_states $states [model_states $image corner_states $cycles]] first x1_pct x2_pct

    set shifted $parameters
    dict set shifted int1_offset [expr {[dict get $parameters int1_offset] + $extra_offset}]
    set margin [runs::density [runs::compile offset $shifted] offset $dc $cycles]

    set ideal [runs::density [runs::compile ideal {}] ideal $dc $cycles]

    # FIGURES
    figure density_delta [expr {abs($model - $transistors)}]
    figure transistor_density $transistors
    figure model_density $model
    figure model_density_2mv $margin
    figure ideal_density $ideal
    figure offset_delta [expr {abs($margin - $transistors)}]
    figure int1_offset_mv [expr {[dict get $parameters int1_offset] * 1e3}]
    figure first_difference_cycle $first
    figure x1_difference_pct $x1_pct
    figure x2_difference_pct $x2_pct
}

if {[catch main message]} {
    puts stderr "agreement bench failed: $message"
    exit 1
}
