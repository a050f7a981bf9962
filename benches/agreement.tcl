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
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+vin\s*=} $line]} {
            set line ".param vin=$dc"
            incr found
        } elseif {[regexp -nocase {^\.include\s+cells/(\S+)} $line -> cell]} {
            set line ".include [file join $root cells $cell]"
        }
        append text $line "\n"
    }
    if {$found != 1} {
        error "benches/loop.sp has $found lines of .param vin, expected one"
    }
    return $text
}

proc main {} {
    global dc cycles extra_offset

    # TRANSISTORS
    set loop [blocks::simulate loop [loop_deck] {ones ones_density}]
    set ones [dict get $loop ones]
    if {abs($ones / double($cycles) - [dict get $loop ones_density]) > 1e-4} {
        error "the loop deck's count and density disagree"
    }
    set transistors [expr {$ones / double($cycles)}]

    # MODEL FROM THE SAME CORNER
    set parameters [dict merge [blocks::block_parameters] [dict remove [blocks::noise_parameters] input_noise]]
    set model [runs::density [runs::compile corner $parameters] corner $dc $cycles]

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
}

if {[catch main message]} {
    puts stderr "agreement bench failed: $message"
    exit 1
}
