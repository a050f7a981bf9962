#!/usr/bin/env tclsh
# Usage: tclsh scripts/area.tcl DRAWN_INT1_UM2 [cells/*.spice ...]
#
# Estimates each block's area from its devices. Every kit device gets a core area from its drawn
# size, and a block's estimate is its core sum times the ratio of int1's drawn area to int1's own
# core sum, so routing, wells, ties and dummies are counted as they came out in int1's layout.

# DEVICE CORE AREAS
# MOS: each finger with 0.3 um of gate overhang and 0.6 um of source or drain beside the gate.
# MIM: the plate with 0.6 um a side to its neighbour. Resistors: the body with 0.5 um of head a side.
proc core_area {model params} {
    set w [expr {[dict get $params w] * 1e6}]
    set l [expr {[dict get $params l] * 1e6}]
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            return [expr {$fingers * ($w / $fingers + 0.3) * ($l + 0.6)}]
        }
        cap_cmim {
            return [expr {($w + 1.2) * ($l + 1.2)}]
        }
        rppd - rhigh - rsil {
            return [expr {($w + 1.0) * ($l + 1.0)}]
        }
    }
    error "no area rule for $model"
}

proc si_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $text -> number suffix]} {
        error "can't read the value '$text'"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "can't read the unit of '$text'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# NETLISTS
# Joins continuation lines and keeps each subcircuit's x lines. Ideal r and c elements are wire
# loads and supply straps, so they have no area.
proc read_cells {files} {
    set subckts [dict create]
    foreach file $files {
        set channel [open $file]
        set lines {}
        foreach line [split [read $channel] "\n"] {
            set line [string trim [lindex [split $line ";"] 0]]
            if {[string match "+*" $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel
        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words]} continue
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set subckts $current {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $first 0] eq "x"} {
                dict lappend subckts $current $words
            }
        }
    }
    return $subckts
}

proc block_area {subckts name} {
    set total 0.0
    foreach words [dict get $subckts $name] {
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-zA-Z_]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] [si_value $value]
            } elseif {![dict size $params]} {
                set model $word
            }
        }
        if {[dict exists $subckts $model]} {
            set total [expr {$total + [block_area $subckts $model]}]
        } else {
            set total [expr {$total + [core_area $model $params]}]
        }
    }
    return $total
}

# ESTIMATE
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/area.tcl DRAWN_INT1_UM2 \[cells/*.spice ...\]"
    exit 2
}
set drawn [lindex $argv 0]
set files [lrange $argv 1 end]
if {![llength $files]} {
    set files [glob cells/*.spice]
}
set subckts [read_cells $files]
set ratio [expr {$drawn / [block_area $subckts int1]}]
puts [format "layout_ratio = %.3f" $ratio]
set sum 0.0
foreach block {int1 int2 comparator clock_gen bias_gen} {
    set core [block_area $subckts $block]
    set estimate [expr {$core * $ratio}]
    set sum [expr {$sum + $estimate}]
    puts [format "%s_core_um2 = %.0f" $block $core]
    puts [format "%s_area_um2 = %.0f" $block $estimate]
}
puts [format "analog_area_um2 = %.0f" $sum]
