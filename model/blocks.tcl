package require Tcl 8.6

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # TIMING OF THE BLOCK DECK
    # The phases are those of benches/int1_settle.sp. Reset is released late in phase 1 of
    # cycle 5, as in the loop, so the first phase 2 after release is step 0 of the plan.
    variable period 31.25e-9
    variable tp1 1e-9
    variable tp2 16.2e-9
    variable width 14.8e-9
    variable lead 0.3e-9
    variable reset_cycles 5
    variable steps 32
    variable fit_steps 14    ;# steps before the rails, which the fit takes
    variable turn 19         ;# first step down to the negative rails

    variable vref 0.5
    variable step_input 0.49
    variable ramp_step 0.5e-3
}

proc blocks::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc blocks::number {value} {
    return [format %.6g $value]
}

# SIMULATION
# Runs one deck in the bench's folder and returns its "name = value" lines as a dict. Any
# ngspice error, and any figure in want that the log lacks, fails the run, except a failed
# measure named in may_fail.
proc blocks::simulate {name text want {may_fail {}}} {
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    if {[catch {exec ngspice -b $deck -o $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel

    set figures [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match "*timestep too small*" $line]} {
            if {![regexp -nocase {^\s*error:\s+(?:measure\s+|&)([A-Za-z0-9_]+)} $line -> failed]
                    || [lsearch -exact $may_fail [string tolower $failed]] < 0} {
                error "ngspice reported in $name.log: [string trim $line]"
            }
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures [string tolower $key] $value
        }
    }
    foreach key $want {
        if {![dict exists $figures $key]} {
            error "$name.log has no $key; a measure failed"
        }
    }
    return $figures
}

# The deck's title, then the corner's models and the cells as signoff gives them.
proc blocks::deck_head {title} {
    return "$title\n\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
}

# PWL OF A SWITCHED LINE
# A line that pulses with phase 2 in the cycles whose flag is 1, with the phase's edges.
proc blocks::phase2_pwl {flags inverted} {
    variable period
    variable tp2
    variable width
    set low [expr {$inverted ? "{vdd}" : "0"}]
    set high [expr {$inverted ? "0" : "{vdd}"}]
    set points [list 0 $low]
    set cycle 0
    foreach flag $flags {
        if {$flag} {
            set rise [expr {$cycle * $period + $tp2}]
            set fall [expr {$rise + $width - 0.2e-9}]
            lappend points [number $rise] $low [number [expr {$rise + 0.2e-9}]] $high \
                [number $fall] $high [number [expr {$fall + 0.2e-9}]] $low
        }
        incr cycle
    }
    return $points
}

# A level that changes in phase 2 of the cycle before the one that takes it.
proc blocks::level_pwl {levels} {
    variable period
    set points [list 0 [number [lindex $levels 0]]]
    set cycle 0
    set previous [lindex $levels 0]
    foreach level $levels {
        if {$level != $previous} {
            set start [expr {($cycle - 1) * $period + 22e-9}]
            lappend points [number $start] [number $previous] [number [expr {$start + 1e-9}]] [number $level]
        }
        set previous $level
        incr cycle
    }
    return $points
}

proc blocks::source {name plus minus points} {
    set lines {}
    set text "$name $plus $minus pwl("
    foreach {time value} $points {
        append text "$time $value "
        if {[string length $text] > 90} {
            lappend lines [string trimright $text]
            set text "+ "
        }
    }
    lappend lines "[string trimright $text])"
    return [join $lines "\n"]
}

# PLAN OF THE BLOCK DECK
# int1 takes a +0.33 V step (settling), six cycles that return it to where they start while it
# sits near 0.25 V, a -0.33 V step, the same six cycles near 0 V, then steps that drive it into
# both rails (swing). int2 is kept near +0.25 V and then near -0.1 V, then driven into both
# rails. The levels are those of the ideal blocks; the fit takes what the transistors did.
proc blocks::plan {} {
    variable steps
    variable fit_steps
    variable turn
    variable vref
    variable step_input

    set inputs {}
    set y1 {}
    set y2 {}
    set x1 0.0
    set x2 0.0
    for {set k 0} {$k < $steps} {incr k} {
        if {$k == 0 || ($k >= $fit_steps && $k < $turn)} {
            set input $step_input
            set decision 0
        } elseif {$k == $fit_steps / 2 || $k >= $turn} {
            set input [expr {-$step_input}]
            set decision 1
        } else {
            set input 0.0
            set decision [expr {$k % 2}]
        }

        if {$k < $fit_steps} {
            set target [expr {$k < $fit_steps / 2 ? 0.25 : -0.1}]
            set low [expr {$x2 + 0.6 * $x1 + 0.4 * $vref}]
            set high [expr {$x2 + 0.6 * $x1 - 0.4 * $vref}]
            set second [expr {abs($high - $target) < abs($low - $target)}]
        } else {
            set second [expr {$k < $turn ? 0 : 1}]
        }

        set x2 [expr {$x2 + 0.6 * $x1 - 0.4 * $vref * (2 * $second - 1)}]
        set x1 [expr {$x1 + ($input - $vref * (2 * $decision - 1)) / 3.0}]
        lappend inputs $input
        lappend y1 $decision
        lappend y2 $second
    }
    return [dict create inputs $inputs y1 $y1 y2 $y2]
}

proc blocks::largest_int2_step {plan} {
    variable vref
    variable fit_steps
    set inputs [dict get $plan inputs]
    set y1 [dict get $plan y1]
    set y2 [dict get $plan y2]
    set x1 0.0
    set best 0
    set largest 0.0
    for {set k 0} {$k < $fit_steps} {incr k} {
        set step [expr {abs(0.6 * $x1 - 0.4 * $vref * (2 * [lindex $y2 $k] - 1))}]
        if {$step > $largest} {
            set largest $step
            set best $k
        }
        set x1 [expr {$x1 + ([lindex $inputs $k] - $vref * (2 * [lindex $y1 $k] - 1)) / 3.0}]
    }
    return $best
}

proc blocks::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# BLOCK DECK
proc blocks::block_deck {plan int2_step} {
    variable period
    variable tp1
    variable tp2
    variable width
    variable lead
    variable reset_cycles
    variable steps
    variable ramp_step

    set cycles [expr {$reset_cycles + $steps}]
    set before [lrepeat $reset_cycles 0]
    set inputs [concat [lrepeat $reset_cycles [lindex [dict get $plan inputs] 0]] [dict get $plan inputs]]
    set y1 [concat $before [dict get $plan y1]]
    set y2 [concat $before [dict get $plan y2]]
    set n1 {}
    set n2 {}
    foreach a $y1 b $y2 {
        lappend n1 [expr {!$a}]
        lappend n2 [expr {!$b}]
    }

    # The comparator fires first in the cycle after release, up a staircase and down again.
    set half [expr {$steps / 2}]
    set ramp [lrepeat [expr {$reset_cycles + 1}] [expr {-($half - 1) * $ramp_step / 2.0}]]
    for {set j 0} {$j < $steps - 1} {incr j} {
        if {$j < $half} {
            lappend ramp [expr {(2 * $j - $half + 1) * $ramp_step / 2.0}]
        } else {
            lappend ramp [expr {($half - 1 - 2 * ($j - $half)) * $ramp_step / 2.0}]
        }
    }
    set inp {}
    set inn {}
    foreach u $inputs {
        lappend inp [expr {0.6 + $u / 2.0}]
        lappend inn [expr {0.6 - $u / 2.0}]
    }
    set rampp {}
    set rampn {}
    foreach r $ramp {
        lappend rampp [expr {$r / 2.0}]
        lappend rampn [expr {-$r / 2.0}]
    }

    set release [expr {$reset_cycles * $period + 15.6e-9}]
    set stop [expr {$cycles * $period + 17e-9}]

    set text [deck_head "Elkwave model parameters: int1, int2 and the comparator stepped in their own clocked networks"]
    append text "
* SOLVER
.option rshunt=1e12

.param period=[number $period]
.param tp1=[number $tp1]
.param tp2=[number $tp2]
.param width=[number $width]
.param lead=[number $lead]

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASES
vp1 p1s 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1b p1bs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n} {period})
vp1e p1es 0 pulse(0 {vdd} {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp1eb p1ebs 0 pulse({vdd} 0 {tp1} 0.2n 0.2n {width-0.2n-lead} {period})
vp2 p2s 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2b p2bs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n} {period})
vp2e p2es 0 pulse(0 {vdd} {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vp2eb p2ebs 0 pulse({vdd} 0 {tp2} 0.2n 0.2n {width-0.2n-lead} {period})
vrst rstss 0 pwl(0 {vdd} [number $release] {vdd} [number [expr {$release + 0.2e-9}]] 0)
vrstb rstsbs 0 pwl(0 0 [number $release] 0 [number [expr {$release + 0.2e-9}]] {vdd})

* DAC SELECT
* Each integrator has its own decisions, so each has its own select lines.
[source vp2y1 p2y1s 0 [phase2_pwl $y1 0]]
[source vp2yb1 p2yb1s 0 [phase2_pwl $y1 1]]
[source vp2n1 p2n1s 0 [phase2_pwl $n1 0]]
[source vp2nb1 p2nb1s 0 [phase2_pwl $n1 1]]
[source vp2y2 p2y2s 0 [phase2_pwl $y2 0]]
[source vp2yb2 p2yb2s 0 [phase2_pwl $y2 1]]
[source vp2n2 p2n2s 0 [phase2_pwl $n2 0]]
[source vp2nb2 p2nb2s 0 [phase2_pwl $n2 1]]
"
    foreach line {p1 p1b p1e p1eb p2 p2b p2e p2eb p2y1 p2yb1 p2n1 p2nb1 p2y2 p2yb2 p2n2 p2nb2 rsts rstsb} {
        append text "r$line ${line}s $line 50\ncw_$line $line 0 60f\n"
    }
    append text "
* INPUT AND REFERENCE
[source vinp inps 0 [level_pwl $inp]]
[source vinn inns 0 [level_pwl $inn]]
rinp inps inp 500
rinn inns inn 500
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 50
rrefn refns refn 50

* BIAS
iibias vdd ibias 10u
ribias vdd ibias 1meg
xbias vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen

* INTEGRATORS AND COMPARATOR LOAD
xint1 vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y1 p2yb1 p2n1 p2nb1 rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1
xint2 vdd vss x1p x1n refp refn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y2 p2yb2 p2n2 p2nb2 rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int2
xload vdd vss x2p x2n p1 p1b rsts yl ylb doutl comparator
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_x2p x2p 0 15f
cw_x2n x2n 0 15f
cw_yl yl 0 20f
cw_ylb ylb 0 20f
cdoutl doutl 0 32f
"
    foreach line {vbn vbnc vbp vbpc vcmi vcmo} {
        append text "cw_$line $line 0 40f\n"
    }
    append text "
* COMPARATOR STAIRCASE
* int2's closed-loop output resistance in hold and its output node, as in the resolve bench
ecm cm 0 vcmo 0 1
[source vcp cps cm [level_pwl $rampp]]
[source vcn cns cm [level_pwl $rampn]]
rcp cps c2p 1k
rcn cns c2n 1k
ccp c2p 0 200f
ccn c2n 0 200f
xcmp vdd vss c2p c2n p1 p1b rsts y yb dout comparator
cw_y y 0 20f
cw_yb yb 0 20f
cdout dout 0 32f

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(y) v(vdd)
tran 0.2n [number $stop]
let half = v(vdd)\[0\]/2
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
"
    # HELD OUTPUTS
    # int1 and int2 hold their outputs in phase 1, and the value before step k is read late in it.
    for {set k 0} {$k <= $steps} {incr k} {
        set t [number [expr {($reset_cycles + $k) * $period + 15.5e-9}]]
        append text "meas tran x1_$k find x1 at=$t\nmeas tran x2_$k find x2 at=$t\necho x1_$k = \$&x1_$k\necho x2_$k = \$&x2_$k\n"
    }

    # DECISIONS
    for {set k 1} {$k < $steps} {incr k} {
        set t [number [expr {($reset_cycles + $k) * $period + $tp1 + 12e-9}]]
        append text "meas tran y_$k find v(y) at=$t\nlet d_$k = y_$k gt half\necho d_$k = \$&d_$k\n"
    }

    # SETTLING
    foreach {name node k} [list s1 x1 0 s2 x2 $int2_step] {
        set start [number [expr {($reset_cycles + $k) * $period + $tp2}]]
        set final [number [expr {($reset_cycles + $k) * $period + $tp2 + $width - $lead - 0.1e-9}]]
        append text "
meas tran ${name}_before find $node at=$start
meas tran ${name}_final find $node at=$final
let ${name}_size = abs(${name}_final - ${name}_before)
let ${name}_error = abs($node - ${name}_final)
let ${name}_tol90 = 0.9*${name}_size
let ${name}_tol10 = 0.1*${name}_size
let ${name}_tol1 = 0.01*${name}_size
meas tran ${name}_t90 when ${name}_error=\$&${name}_tol90 cross=last from=$start to=$final
meas tran ${name}_t10 when ${name}_error=\$&${name}_tol10 cross=last from=$start to=$final
meas tran ${name}_t1 when ${name}_error=\$&${name}_tol1 cross=last from=$start to=$final
let ${name}_slope = abs(deriv($node))
meas tran ${name}_slew max ${name}_slope from=\$&${name}_t90 to=$final
meas tran ${name}_ramp max ${name}_slope from=[number [expr {($reset_cycles + $k) * $period + $tp2 + 2e-9}]] to=$final
let ${name}_start = $start
let ${name}_end = $final
echo ${name}_size = \$&${name}_size
echo ${name}_start = \$&${name}_start
echo ${name}_end = \$&${name}_end
echo ${name}_t10 = \$&${name}_t10
echo ${name}_t1 = \$&${name}_t1
echo ${name}_slew = \$&${name}_slew
echo ${name}_ramp = \$&${name}_ramp
"
    }
    append text ".endc\n.end\n"
    return $text
}

# LEAST SQUARES
# Solves for c in sum over rows of (row . c - target)^2, three unknowns, by Cramer's rule.
proc blocks::fit3 {rows targets} {
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set b [lrepeat 3 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < 3} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set det [det3 $m]
    if {abs($det) < 1e-30} {
        error "the block fit is singular"
    }
    set solution {}
    for {set i 0} {$i < 3} {incr i} {
        set replaced $m
        for {set j 0} {$j < 3} {incr j} {
            lset replaced $j $i [lindex $b $j]
        }
        lappend solution [expr {[det3 $replaced] / $det}]
    }
    return $solution
}

proc blocks::det3 {m} {
    lassign [lindex $m 0] a b c
    lassign [lindex $m 1] d e f
    lassign [lindex $m 2] g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# SETTLING PARAMETERS
# tau from the 10 % and 1 % points of the error, and the window from where an exponential
# through them starts to the end of phase 2, so the wrong-way kick and the switch pole are
# folded into a shorter window. The slew rate is the steepest slope once the output has gone a
# tenth of the way, which for a step too small to slew is 0.9 of its linear slope. A step that
# never comes within 1 % of where phase 2 leaves it is taken as slewing through the whole phase,
# at its steepest slope after the first 2 ns.
proc blocks::settling {figures name} {
    if {![dict exists $figures ${name}_t1] || ![dict exists $figures ${name}_slew]} {
        return [list 0.0 [dict get $figures ${name}_ramp] \
            [expr {[dict get $figures ${name}_end] - [dict get $figures ${name}_start]}]]
    }
    set t10 [dict get $figures ${name}_t10]
    set t1 [dict get $figures ${name}_t1]
    set tau [expr {($t1 - $t10) / log(10.0)}]
    if {$tau <= 0.0} {
        error "$name: error reaches 1 % before 10 %; no settling fit"
    }
    set window [expr {[dict get $figures ${name}_end] - ($t10 - $tau * log(10.0))}]
    return [list $tau [dict get $figures ${name}_slew] $window]
}

# BLOCK PARAMETERS
# One row of the fit a step k of the unclipped part of the plan: the change of the held output
# against minus the output (leak), the ideal step (gain) and one (offset).
proc blocks::fit_integrator {held steps_before coefficients} {
    set rows {}
    set targets {}
    foreach k [iota $steps_before] {
        set ideal [lindex $coefficients $k]
        set x [lindex $held $k]
        lappend rows [list [expr {-$x}] $ideal 1.0]
        lappend targets [expr {[lindex $held [expr {$k + 1}]] - $x}]
    }
    return [fit3 $rows $targets]
}

proc blocks::block_parameters {} {
    variable steps
    variable fit_steps
    variable vref

    set plan [plan]
    set int2_step [largest_int2_step $plan]
    set want {s1_size s1_start s1_end s1_ramp s2_size s2_start s2_end s2_ramp}
    set may_fail {}
    foreach name {s1 s2} {
        lappend may_fail ${name}_t90 ${name}_t10 ${name}_t1 ${name}_slew
    }
    for {set k 0} {$k <= $steps} {incr k} {
        lappend want x1_$k x2_$k
    }
    for {set k 1} {$k < $steps} {incr k} {
        lappend want d_$k
    }
    set figures [simulate blocks [block_deck $plan $int2_step] $want $may_fail]

    set x1 {}
    set x2 {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend x1 [dict get $figures x1_$k]
        lappend x2 [dict get $figures x2_$k]
    }

    # IDEAL STEPS
    # int2 takes the x1 that int1 actually held.
    set ideal1 {}
    set ideal2 {}
    foreach u [dict get $plan inputs] a [dict get $plan y1] b [dict get $plan y2] held [lrange $x1 0 end-1] {
        lappend ideal1 [expr {($u - $vref * (2 * $a - 1)) / 3.0}]
        lappend ideal2 [expr {0.6 * $held - 0.4 * $vref * (2 * $b - 1)}]
    }
    lassign [fit_integrator $x1 $fit_steps $ideal1] leak1 gain1 bias1
    lassign [fit_integrator $x2 $fit_steps $ideal2] leak2 gain2 bias2

    set p [dict create]
    dict set p int1_gain $gain1
    dict set p int1_leak $leak1
    dict set p int1_offset [expr {$bias1 / ($gain1 / 3.0)}]
    dict set p int2_gain $gain2
    dict set p int2_leak $leak2
    dict set p int2_offset [expr {$bias2 / ($gain2 * 0.6)}]

    # SWING
    # The smaller of the two rails that the last steps reach, as a symmetric clip.
    foreach name {int1 int2} held [list $x1 $x2] {
        set tail [lrange $held $fit_steps end]
        dict set p ${name}_swing [expr {min([tcl::mathfunc::max {*}$tail], -[tcl::mathfunc::min {*}$tail])}]
    }

    foreach name {int1 int2} short {s1 s2} {
        lassign [settling $figures $short] tau slew window
        dict set p ${name}_tau $tau
        dict set p ${name}_slew $slew
        dict set p ${name}_window $window
    }

    # COMPARATOR
    # Decision k is taken on staircase level k - 1; the first 1 going up and the first 0 coming
    # down bound the two thresholds to half a step.
    set p [dict merge $p [comparator_thresholds $figures]]
    return $p
}

proc blocks::comparator_thresholds {figures} {
    variable steps
    variable ramp_step
    set half [expr {$steps / 2}]
    set up ""
    set down ""
    for {set k 1} {$k < $steps} {incr k} {
        set j [expr {$k - 1}]
        if {$j < $half} {
            set level [expr {(2 * $j - $half + 1) * $ramp_step / 2.0}]
        } else {
            set level [expr {($half - 1 - 2 * ($j - $half)) * $ramp_step / 2.0}]
        }
        set d [dict get $figures d_$k]
        if {$j < $half && $up eq "" && $d > 0.5} {
            set up [expr {$level - $ramp_step / 2.0}]
        }
        if {$j >= $half && $up ne "" && $down eq "" && $d < 0.5} {
            set down [expr {$level + $ramp_step / 2.0}]
        }
    }
    if {$up eq "" || $down eq ""} {
        error "the comparator did not trip both ways within the staircase of +/-[expr {($half - 1) * $ramp_step / 2e-3}] mV"
    }
    return [dict create comparator_offset [expr {($up + $down) / 2.0}] comparator_hysteresis [expr {$up - $down}]]
}

# NOISE
# The noise bench's own deck, run at this corner. The listed int1 may be extracted and then
# lacks the sub-blocks that the deck builds its networks from, so those come from the cell's
# schematic, and int1 itself is left out to keep the listed one.
proc blocks::noise_deck {} {
    variable root
    set channel [open [env SIGNOFF_NETLIST] r]
    set netlist [read $channel]
    close $channel

    set channel [open [file join $root cells int1.spice] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set blocks ""
    set keep 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {$name ne "int1" && ![regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist]}]
        }
        if {$keep} {
            append blocks $line "\n"
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set keep 0
        }
    }

    set channel [open [file join $root benches noise.sp] r]
    set body [lrange [split [read $channel] "\n"] 1 end]
    close $channel
    set text [deck_head "Elkwave model parameters: input noise by the noise bench's method at this corner"]
    append text "\n* INT1 SUB-BLOCKS\n" $blocks "\n"
    foreach line $body {
        if {![regexp -nocase {^\.include\s+cells/} $line]} {
            append text $line "\n"
        }
    }
    return $text
}

# An error at int1's input is white in the model, so its in-band share of a sample's variance
# is 1/OSR. int2's share comes to the input through (1 - z^-1)/a_i1, whose mean square over the
# band is 9 (2 pi fB/fs)^2/3, as in the noise deck.
proc blocks::noise_parameters {} {
    set want {input_noise_uvrms int2_uv}
    set figures [simulate noise [noise_deck] $want]
    set total [expr {[dict get $figures input_noise_uvrms] * 1e-6}]
    set int2 [expr {[dict get $figures int2_uv] * 1e-6}]
    set int1 [expr {sqrt(max($total * $total - $int2 * $int2, 0.0))}]
    set osr 32.0
    set pi [expr {acos(-1.0)}]
    set shaping [expr {9.0 * pow(2.0 * $pi / (2.0 * $osr), 2) / 3.0}]
    return [dict create \
        int1_noise [expr {$int1 * sqrt($osr)}] \
        int2_noise [expr {$int2 * sqrt($osr / $shaping)}] \
        input_noise $total]
}
