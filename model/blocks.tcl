package require Tcl 8.6

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # TIMING OF THE BLOCK DECK
    # clock_gen makes the phases from a clock whose rising edge starts cycle j at tclk + j period.
    # rst is released in cycle release_cycle, and the synchroniser releases rsts two falling clk
    # edges later, so step 0 of the plan is phase 2 of cycle release_cycle + 2.
    variable period 31.25e-9
    variable tclk 1e-9
    variable release_cycle 3
    variable input_change 22e-9   ;# into the cycle before, in phase 2
    variable decision_change 3e-9 ;# into the cycle, as the comparator resolves in phase 1
    variable ramp_step 0.5e-3

    variable vref 0.5
    variable ratio1 [expr {1.0 / 3.0}] ;# Cs1/CI1
    variable ratio2 1.0                 ;# (Cs2a + Cs2b)/CI2

    # FIT LIMITS
    # Each held-output fit must have a positive slope of the virtual ground against the output
    # over the levels it covers (a pole below 1), a charge-transfer gain that a ratio of matched
    # unit capacitors can give, residuals under the size of the gain errors it is meant to find,
    # and every level it takes inside the measured swing.
    variable gain_low 0.9
    variable gain_high 1.1
    # rms residual a step, as a share of the largest fitted step. An error of int2 reaches the
    # input through int1, divided in band by a_i1/(1 - z^-1), so each int2 limit is twice int1's.
    variable residual_limit {int1 0.01 int2 0.02}
    variable swing_margin 0.9        ;# fit levels within this share of the swing
    variable settle_residual_limit {int1 0.02 int2 0.04} ;# rms of the waveform fit, share of the step
    variable final_limit {int1 0.02 int2 0.04}          ;# asymptote against the held fit's final value, share of the step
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

# A level that changes in phase 2 of the cycle before the one that takes it.
proc blocks::level_pwl {levels} {
    variable period
    variable tclk
    variable input_change
    set points [list 0 [number [lindex $levels 0]]]
    set cycle 0
    set previous [lindex $levels 0]
    foreach level $levels {
        if {$level != $previous} {
            set start [expr {$tclk + ($cycle - 1) * $period + $input_change}]
            lappend points [number $start] [number $previous] [number [expr {$start + 1e-9}]] [number $level]
        }
        set previous $level
        incr cycle
    }
    return $points
}

# A decision that changes early in phase 1 of the cycle that takes it.
proc blocks::decision_pwl {flags} {
    variable period
    variable tclk
    variable decision_change
    set points [list 0 [expr {[lindex $flags 0] ? "{vdd}" : "0"}]]
    set cycle 0
    set previous [lindex $flags 0]
    foreach flag $flags {
        if {$flag != $previous} {
            set start [expr {$tclk + $cycle * $period + $decision_change}]
            lappend points [number $start] [expr {$previous ? "{vdd}" : "0"}] \
                [number [expr {$start + 0.2e-9}]] [expr {$flag ? "{vdd}" : "0"}]
        }
        set previous $flag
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
# Both integrators take the same decisions, as in the loop, from one clock_gen. int1 swings like
# a slow sine of 0.66 V through steps of 0.083 to 0.33 V of both signs, with cycles that hold it
# (an input equal to the reference, whose ideal step is zero) at its peaks, at inputs from -0.5
# to 0.5 V; int2 follows as its integral within 0.65 V. Then steps that drive both into their
# rails (swing). Each move is an input and a decision; the sequence came from a search that
# keeps both outputs inside those levels. The levels are those of the ideal blocks; the fit takes
# what the transistors did.
namespace eval blocks {
    variable moves {
        U {0.49 0} D {-0.49 1} H {0.5 1} L {-0.5 0} T {0.25 0} t {-0.25 1}
        W {0.0 0} w {0.0 1} O {-0.25 0} o {0.25 1}
    }
    variable fit_sequence WwwWWwwWWTHHoDDDLLUUUUHotDDDLOTUU
    # The first steps after reset are left out of every fit, because int2's CMFB is still settling
    # there at ss_cold: its virtual ground read 34 mV at 0.40 V in the second step against 1.8 mV
    # at 0.36 V later in the same run.
    variable settle_in 8
    variable rail_sequence UUUUDDDDDDDDDDD
}

proc blocks::plan {} {
    variable vref
    variable moves
    variable fit_sequence
    variable rail_sequence

    set inputs {}
    set decisions {}
    set ideal1 {}
    set ideal2 {}
    set x1 0.0
    set x2 0.0
    foreach move [split $fit_sequence$rail_sequence ""] {
        lassign [dict get $moves $move] input decision
        lappend ideal1 $x1
        lappend ideal2 $x2
        set v [expr {2 * $decision - 1}]
        set x2 [expr {$x2 + 0.6 * $x1 - 0.4 * $vref * $v}]
        set x1 [expr {$x1 + ($input - $vref * $v) / 3.0}]
        lappend inputs $input
        lappend decisions $decision
    }
    lappend ideal1 $x1
    lappend ideal2 $x2
    return [dict create inputs $inputs y $decisions fit_steps [string length $fit_sequence] \
        ideal1 $ideal1 ideal2 $ideal2]
}

# Fit rows are the planned steps after the settling-in and before the rails whose ideal levels
# stay within limit.
proc blocks::fit_rows {plan name limit} {
    variable settle_in
    set rows {}
    set levels [dict get $plan ideal$name]
    for {set k $settle_in} {$k < [dict get $plan fit_steps]} {incr k} {
        if {abs([lindex $levels $k]) <= $limit && abs([lindex $levels [expr {$k + 1}]]) <= $limit} {
            lappend rows $k
        }
    }
    return $rows
}

# The settling steps: int1's largest planned step from near zero, and int2's largest step.
proc blocks::settle_steps {plan} {
    variable vref
    variable settle_in
    set ideal1 [dict get $plan ideal1]
    set y [dict get $plan y]
    set best1 0
    set best2 0
    set largest1 0.0
    set largest2 0.0
    for {set k $settle_in} {$k < [dict get $plan fit_steps]} {incr k} {
        set step1 [expr {abs([lindex $ideal1 [expr {$k + 1}]] - [lindex $ideal1 $k])}]
        if {abs([lindex $ideal1 $k]) < 0.05 && $step1 > $largest1 + 1e-9} {
            set largest1 $step1
            set best1 $k
        }
        set step2 [expr {abs(0.6 * [lindex $ideal1 $k] - 0.4 * $vref * (2 * [lindex $y $k] - 1))}]
        if {$step2 > $largest2 + 1e-9} {
            set largest2 $step2
            set best2 $k
        }
    }
    return [list $best1 $best2]
}

# Phase-line loads, the bench's input and reference through their source resistances, and bias_gen,
# as both block decks have them.
proc blocks::bench_sources {inp inn} {
    set text ""
    foreach line {p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb} {
        append text "cw_$line $line 0 60f\n"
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
ribias vdd ibias 10meg                ; source resistance, so the pin takes 10 uA within 1 %
xbias vdd vss ibias vbn vbnc vbp vbpc vcmi vcmo bias_gen
"
    return $text
}

# BLOCK DECK
# The cycles before step 0 hold the first step's input and zero decisions.
proc blocks::block_deck {plan} {
    variable period
    variable tclk
    variable release_cycle
    variable ramp_step

    set steps [llength [dict get $plan inputs]]
    set before [expr {$release_cycle + 2}]
    set cycles [expr {$before + $steps + 1}]
    set inputs [concat [lrepeat $before [lindex [dict get $plan inputs] 0]] [dict get $plan inputs]]
    set y [concat [lrepeat $before 0] [dict get $plan y]]

    # The comparator fires first in the cycle after release, up a staircase and down again.
    set half [expr {$steps / 2}]
    set ramp [lrepeat [expr {$before + 1}] [expr {-($half - 1) * $ramp_step / 2.0}]]
    for {set j 0} {$j < $steps - 1} {incr j} {
        lappend ramp [staircase_level $j $half]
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

    set release [expr {$tclk + $release_cycle * $period + 22e-9}]
    set stop [expr {$tclk + $cycles * $period}]

    set text [deck_head "Elkwave model parameters: int1, int2 and the comparator stepped in their own clocked networks"]
    append text "
* SOLVER
* KLU, at a sixth less CPU time on the extracted int1. Under trap the 50 Ohm sources into the
* clock and reset pins ring from step to step, and the step fell to nothing at rst at ss_cold;
* gear damps that mode.
.option rshunt=1e12 klu method=gear

.param period=[number $period]
.param tclk=[number $tclk]

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* 50 Ohm sources with 0.2 ns edges, as the loop bench drives the top
vclk clks 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {period/2-0.2n} {period})
rclk clks clk 50
vrst rsts_bench 0 pwl(0 {vdd} [number $release] {vdd} [number [expr {$release + 0.5e-9}]] 0)
rrst rsts_bench rst 50

* PHASES
* clock_gen makes every phase and the DAC selects from the planned decisions.
[source vy ys 0 [decision_pwl $y]]
ry ys yplan 50
xclk vdd vss clk rst yplan p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb clock_gen
"
    append text [bench_sources $inp $inn]
    append text "
* INTEGRATORS AND COMPARATOR LOAD
xint1 vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1
xint2 vdd vss x1p x1n refp refn x2p x2n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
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
set wr_singlescale
set wr_vecnames
save v(x1p) v(x1n) v(x2p) v(x2n) v(y) v(p1) v(p2) v(p2e) v(rsts) v(xint1.gp) v(xint1.gn) v(xint2.vgp) v(xint2.vgn)
tran 0.2n [number $stop]
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let vg1 = v(xint1.gn) - v(xint1.gp)
let vg2 = v(xint2.vgp) - v(xint2.vgn)
let p1 = v(p1)
let p2 = v(p2)
let p2e = v(p2e)
let rsts = v(rsts)
let y = v(y)
wrdata [file join [env SIGNOFF_DIR] blocks_wave.txt] x1 x2 vg1 vg2 p1 p2 p2e rsts y
.endc
.end
"
    return $text
}

proc blocks::staircase_level {j half} {
    variable ramp_step
    if {$j < $half} {
        return [expr {(2 * $j - $half + 1) * $ramp_step / 2.0}]
    }
    return [expr {($half - 1 - 2 * ($j - $half)) * $ramp_step / 2.0}]
}

# WAVEFORMS
# Reads the deck's wrdata file into a dict of columns by name.
proc blocks::read_wave {path} {
    if {![file isfile $path]} {
        error "the block deck wrote no [file tail $path]"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "[file tail $path]: a line of [llength $values] values, expected $count"
        }
        foreach name $names value $values {
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 100} {
        error "[file tail $path] holds too few points"
    }
    return $columns
}

# Crossings of a column through a level, rising or falling, linearly interpolated.
proc blocks::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($direction eq "rise" && $previous < $level && $value >= $level)
                || ($direction eq "fall" && $previous > $level && $value <= $level)} {
            lappend found [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Index of the last point at or before t, by bisection.
proc blocks::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0] || $t > [lindex $times $high]} {
        error "time [number $t] lies outside the block deck's run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc blocks::value_at {times values t} {
    set i [index_at $times $t]
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First element of a sorted list after t.
proc blocks::first_after {list t} {
    foreach value $list {
        if {$value > $t} {
            return $value
        }
    }
    error "no edge after [number $t]"
}

proc blocks::last_before {list t} {
    set found ""
    foreach value $list {
        if {$value < $t} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no edge before [number $t]"
    }
    return $found
}

# EDGES OF THE STEPS
# Step k starts where p2 rises in cycle release_cycle + 2 + k and ends where p2e falls, which
# opens the virtual-ground switches. Each edge is the start, the end, and the rise and fall of
# the p1 before the start.
proc blocks::step_edges {wave steps} {
    variable period
    variable tclk
    variable release_cycle
    set times [dict get $wave time]
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set releases [crossings $times [dict get $wave rsts] $half fall]
    if {[llength $releases] != 1} {
        error "rsts fell [llength $releases] times in the block deck, expected once"
    }
    set release [lindex $releases 0]
    set p2_rises [crossings $times [dict get $wave p2] $half rise]
    set p2e_falls [crossings $times [dict get $wave p2e] $half fall]
    set p1_rises [crossings $times [dict get $wave p1] $half rise]
    set p1_falls [crossings $times [dict get $wave p1] $half fall]

    set first [first_after $p2_rises $release]
    set cycle [expr {int(floor(($first - $tclk) / $period))}]
    if {$cycle != $release_cycle + 2} {
        error "the first phase 2 after reset is in cycle $cycle, planned [expr {$release_cycle + 2}]"
    }
    set edges {}
    set start $first
    for {set k 0} {$k <= $steps} {incr k} {
        if {$k == $steps} {
            lappend edges [list $start "" [last_before $p1_rises $start] [last_before $p1_falls $start]]
            break
        }
        set end [first_after $p2e_falls $start]
        lappend edges [list $start $end [last_before $p1_rises $start] [last_before $p1_falls $start]]
        set start [first_after $p2_rises $end]
    }
    return $edges
}

# LEAST SQUARES
# Solves the normal equations of sum over rows of (row . c - target)^2 by Gaussian elimination
# with partial pivoting, and returns the solution and the rms residual.
proc blocks::least_squares {rows targets} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] <= $n} {
        error "[llength $rows] rows for a fit of $n unknowns"
    }
    set m [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach row $rows target $targets {
        for {set i 0} {$i < $n} {incr i} {
            lset m $i $n [expr {[lindex $m $i $n] + [lindex $row $i] * $target}]
            for {set j 0} {$j < $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $col]) > abs([lindex $m $pivot $col])} {
                set pivot $i
            }
        }
        if {abs([lindex $m $pivot $col]) < 1e-300} {
            error "the block fit is singular"
        }
        set swap [lindex $m $col]
        lset m $col [lindex $m $pivot]
        lset m $pivot $swap
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $col} {
                continue
            }
            set factor [expr {[lindex $m $i $col] / [lindex $m $col $col]}]
            for {set j $col} {$j <= $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $factor * [lindex $m $col $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {[lindex $m $i $n] / [lindex $m $i $i]}]
    }
    set sum 0.0
    foreach row $rows target $targets {
        set value 0.0
        foreach a $row c $solution {
            set value [expr {$value + $a * $c}]
        }
        set sum [expr {$sum + ($value - $target) ** 2}]
    }
    return [list $solution [expr {sqrt($sum / [llength $rows])}]]
}

# SETTLING
# The same slewing and linear settling as the model's settle function.
proc blocks::settle {step tau slew window} {
    set direction [expr {$step < 0.0 ? -1.0 : 1.0}]
    if {$tau <= 0.0} {
        if {$slew > 0.0 && $step * $direction > $slew * $window} {
            return [expr {$direction * $slew * $window}]
        }
        return $step
    }
    if {$slew <= 0.0 || $step * $direction <= $slew * $tau} {
        return [expr {$step * (1.0 - exp(-$window / $tau))}]
    }
    set slew_time [expr {$step * $direction / $slew - $tau}]
    if {$slew_time >= $window} {
        return [expr {$direction * $slew * $window}]
    }
    return [expr {$step - $direction * $slew * $tau * exp(-($window - $slew_time) / $tau)}]
}

# Least squares of x = final - amplitude exp(-(t - from)/tau) at a fixed tau, in closed form.
# Returns the rms residual, tau, final and amplitude.
proc blocks::exponential_fit {grid from tau} {
    set n 0
    set se 0.0
    set see 0.0
    set sx 0.0
    set sxe 0.0
    set sxx 0.0
    foreach {t x} $grid {
        if {$t >= $from} {
            set e [expr {exp(-($t - $from) / $tau)}]
            incr n
            set se [expr {$se + $e}]
            set see [expr {$see + $e * $e}]
            set sx [expr {$sx + $x}]
            set sxe [expr {$sxe + $x * $e}]
            set sxx [expr {$sxx + $x * $x}]
        }
    }
    set det [expr {$n * $see - $se * $se}]
    if {$det <= 0.0} {
        return [list Inf $tau 0.0 0.0]
    }
    # x = final + c e, with c = -amplitude
    set c [expr {($n * $sxe - $se * $sx) / $det}]
    set final [expr {($sx - $c * $se) / $n}]
    set sum [expr {$sxx - 2.0 * $final * $sx - 2.0 * $c * $sxe + $n * $final ** 2 + 2.0 * $final * $c * $se + $c * $c * $see}]
    return [list [expr {sqrt(max($sum, 0.0) / $n)}] $tau $final [expr {-$c}]]
}

# An exponential x_final - b exp(-(t - t_from)/tau) is fitted to the output from where it comes
# within 10 % of its final value, and at the earliest 40 % into the phase, to the end of phase 2.
# The later start leaves out the overshoot after slewing, which OTA1 recovers from with a slower
# tail of about 1.5 ns. The final value is the fit's own
# asymptote, not the output where phase 2 ends, so a slow step is not read as a fast one. tau
# is searched on a grid of 1 % steps, with x_final and b by least squares at each. The window
# runs from where the exponential would start, a whole step away, to the end of phase 2, so the
# wrong-way kick and the switch pole are folded into a shorter window. The slew rate is the
# steepest slope once the output has gone a tenth of the way. A step that never comes within
# 10 % of its final value is taken as slewing through the whole phase at its steepest slope.
proc blocks::settling_fit {wave column start end} {
    set times [dict get $wave time]
    set values [dict get $wave $column]
    set before [value_at $times $values $start]
    set grid {}
    for {set t [expr {$start + 0.1e-9}]} {$t <= $end} {set t [expr {$t + 0.1e-9}]} {
        lappend grid $t [value_at $times $values $t]
    }
    set final [value_at $times $values $end]
    set result ""
    for {set pass 0} {$pass < 4} {incr pass} {
        set size [expr {$final - $before}]
        set from ""
        foreach {t x} $grid {
            if {abs($x - $final) > 0.1 * abs($size)} {
                set from ""
            } elseif {$from eq ""} {
                set from $t
            }
        }
        if {$from eq ""} {
            break
        }
        set from [expr {max($from, $start + 0.4 * ($end - $start))}]
        set best ""
        for {set tau 0.05e-9} {$tau < 100e-9} {set tau [expr {$tau * 1.02}]} {
            set trial [exponential_fit $grid $from $tau]
            if {$best eq "" || [lindex $trial 0] < [lindex $best 0]} {
                set best $trial
            }
        }
        set coarse [lindex $best 1]
        for {set tau [expr {$coarse / 1.02}]} {$tau < $coarse * 1.02} {set tau [expr {$tau * 1.001}]} {
            set trial [exponential_fit $grid $from $tau]
            if {[lindex $trial 0] < [lindex $best 0]} {
                set best $trial
            }
        }
        lassign $best residual tau final amplitude
        set size [expr {$final - $before}]
        set result [list $tau $final $amplitude $from $residual]
    }

    # SLEW RATE
    set slew 0.0
    set steepest 0.0
    set previous_t ""
    foreach {t x} $grid {
        if {$previous_t ne ""} {
            set slope [expr {abs($x - $previous_x) / ($t - $previous_t)}]
            if {abs($x - $before) > 0.1 * abs($size)} {
                set slew [expr {max($slew, $slope)}]
            }
            if {$t > $start + 2e-9} {
                set steepest [expr {max($steepest, $slope)}]
            }
        }
        set previous_t $t
        set previous_x $x
    }

    if {$result eq ""} {
        return [dict create tau 0.0 slew $steepest window [expr {$end - $start}] final $final \
            size $size residual 0.0 settled 0]
    }
    lassign $result tau final amplitude from residual
    set window [expr {$end - ($from - $tau * log(abs($size / $amplitude)))}]
    return [dict create tau $tau slew $slew window $window final $final size $size \
        residual [expr {$residual / abs($size)}] settled 1]
}

# VIRTUAL GROUND
# The OTA's own transfer, from the held samples of both signs within the fit's levels: the
# virtual-ground voltage that holds an output x is e(x) = vg0 + vg1 x + vg3 x^3, and vg1 = 1/A
# for a DC gain A. The leak of the finite gain and the compression at large outputs both follow
# from e, so neither is fitted from the steps.
proc blocks::fit_virtual_ground {held grounds rows} {
    set matrix {}
    set targets {}
    set used {}
    foreach k $rows {
        foreach index [list $k [expr {$k + 1}]] {
            if {[lsearch -exact $used $index] >= 0} {
                continue
            }
            lappend used $index
            set x [lindex $held $index]
            lappend matrix [list 1.0 $x [expr {$x ** 3}]]
            lappend targets [lindex $grounds $index]
        }
    }
    lassign [least_squares $matrix $targets] solution residual
    lassign $solution vg0 vg1 vg3
    return [dict create vg0 $vg0 vg1 $vg1 vg3 $vg3 vg_residual $residual]
}

# HELD-OUTPUT FIT
# Charge conservation over phase 2 with the virtual ground at e(x):
#   x[k+1] + (1 + c) e(x[k+1]) = x[k] + e(x[k]) + settle(g_in s_in[k] + g_dac s_dac[k]) + b
# for a capacitor ratio c, the ideal input and DAC shares of the step, their charge-transfer
# gains and an offset step b. e comes from the virtual ground, so only g_in, g_dac and b are
# fitted. The settled share of each step comes from the measured settling, so the settling is not
# counted again in the gains.
proc blocks::fit_integrator {name held ideal rows ratio ground settling} {
    set a1 [dict get $ground vg1]
    set a3 [dict get $ground vg3]
    set gain 1.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set matrix {}
        set targets {}
        foreach k $rows {
            set x [lindex $held $k]
            set next [lindex $held [expr {$k + 1}]]
            lassign [lindex $ideal $k] share_in share_dac
            set step [expr {$share_in + $share_dac}]
            set fraction 1.0
            if {abs($step) > 1e-9} {
                set fraction [expr {[settle [expr {$gain * $step}] [dict get $settling tau] [dict get $settling slew] [dict get $settling window]] / ($gain * $step)}]
            }
            lappend matrix [list [expr {$fraction * $share_in}] [expr {$fraction * $share_dac}] 1.0]
            lappend targets [expr {$next + (1.0 + $ratio) * ($a1 * $next + $a3 * $next ** 3) - $x - ($a1 * $x + $a3 * $x ** 3)}]
        }
        lassign [least_squares $matrix $targets] solution residual
        lassign $solution gain_in gain_dac offset_step
        set gain $gain_in
    }
    set largest 0.0
    foreach k $rows {
        set largest [expr {max($largest, abs([tcl::mathop::+ {*}[lindex $ideal $k]]))}]
    }
    return [dict create gain $gain_in dac_gain $gain_dac offset_step $offset_step residual $residual vg1 $a1 vg3 $a3 \
        largest_step $largest]
}

proc blocks::check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Fails on a fit that is not physical.
proc blocks::check_fit {name fit ratio swing levels} {
    variable gain_low
    variable gain_high
    variable residual_limit
    variable swing_margin
    set a1 [dict get $fit vg1]
    set a3 [dict get $fit vg3]
    set largest 0.0
    foreach x $levels {
        set largest [expr {max($largest, abs($x))}]
    }
    foreach key {gain dac_gain} {
        set gain [dict get $fit $key]
        check {$gain >= $gain_low && $gain <= $gain_high} \
            "$name fit: charge-transfer $key [number $gain] outside $gain_low to $gain_high"
    }
    check {$a1 > 0.0} \
        "$name fit: pole [number [expr {(1.0 + $a1) / (1.0 + (1.0 + $ratio) * $a1)}]] is 1 or more (virtual ground [number $a1] V/V of output)"
    set slope [expr {$a1 + 3.0 * $a3 * $largest ** 2}]
    check {$slope > 0.0} \
        "$name fit: pole is 1 or more at [number $largest] V (virtual ground slope [number $slope] V/V)"
    set limit [expr {[dict get $residual_limit $name] * [dict get $fit largest_step]}]
    check {[dict get $fit residual] <= $limit} \
        "$name fit: rms residual [number [expr {[dict get $fit residual] * 1e3}]] mV over the limit of [number [expr {$limit * 1e3}]] mV"
    check {$largest <= $swing_margin * $swing} \
        "$name fit: a fitted step reaches [number $largest] V, beyond $swing_margin of the swing [number $swing] V"
}

proc blocks::check_settling {name settling final} {
    variable settle_residual_limit
    variable final_limit
    if {![dict get $settling settled]} {
        puts stderr "$name settling: the step did not come within 10 % of its final value; taken as slewing"
        return
    }
    set residual_limit [dict get $settle_residual_limit $name]
    set error_limit [dict get $final_limit $name]
    check {[dict get $settling residual] <= $residual_limit} \
        "$name settling fit: rms residual [number [dict get $settling residual]] of the step, over $residual_limit"
    set error [expr {([dict get $settling final] - $final) / [dict get $settling size]}]
    check {abs($error) <= $error_limit} \
        "$name settling fit: asymptote [number [dict get $settling final]] V lies [number [expr {$error * 100}]] % of the step from the held fit's [number $final] V, over [expr {$error_limit * 100}] %"
}

# Output of one step by the fitted equation, solved by Newton's method as in the model.
proc blocks::fitted_step {fit ratio x step} {
    set a1 [dict get $fit vg1]
    set a3 [dict get $fit vg3]
    set rhs [expr {$x + $a1 * $x + $a3 * $x ** 3 + $step}]
    set next [expr {$rhs / (1.0 + (1.0 + $ratio) * $a1)}]
    for {set i 0} {$i < 6} {incr i} {
        set f [expr {$next + (1.0 + $ratio) * ($a1 * $next + $a3 * $next ** 3) - $rhs}]
        set df [expr {1.0 + (1.0 + $ratio) * ($a1 + 3.0 * $a3 * $next ** 2)}]
        set next [expr {$next - $f / $df}]
    }
    return $next
}

# BLOCK PARAMETERS
proc blocks::block_parameters {} {
    variable vref
    variable ratio1
    variable ratio2
    variable swing_margin
    variable residual_limit
    variable gain_low
    variable gain_high
    variable settle_residual_limit
    variable final_limit

    set plan [plan]
    set steps [llength [dict get $plan inputs]]
    set fit_steps [dict get $plan fit_steps]
    simulate blocks [block_deck $plan] {}
    set wave [read_wave [file join [env SIGNOFF_DIR] blocks_wave.txt]]
    set times [dict get $wave time]
    set edges [step_edges $wave $steps]

    # HELD OUTPUTS
    # Read late in phase 1, before p1e falls. Where p1 and p1e open, their charge kicks x1 by
    # about 13 mV for the gap before phase 2, which is no change of the charge on CI1.
    set x1 {}
    set x2 {}
    set vg1 {}
    set vg2 {}
    foreach edge $edges {
        set t [expr {[lindex $edge 3] - 0.6e-9}]
        lappend x1 [value_at $times [dict get $wave x1] $t]
        lappend x2 [value_at $times [dict get $wave x2] $t]
        lappend vg1 [value_at $times [dict get $wave vg1] $t]
        lappend vg2 [value_at $times [dict get $wave vg2] $t]
    }

    # IDEAL STEPS
    # int2 takes the x1 that int1 actually held.
    # Each is the input's share and the DAC's share, in that order.
    set ideal1 {}
    set ideal2 {}
    foreach u [dict get $plan inputs] a [dict get $plan y] held [lrange $x1 0 end-1] {
        lappend ideal1 [list [expr {$u / 3.0}] [expr {-$vref * (2 * $a - 1) / 3.0}]]
        lappend ideal2 [list [expr {0.6 * $held}] [expr {-0.4 * $vref * (2 * $a - 1)}]]
    }

    # SWING
    # The smaller of the two rails that the last steps reach, as a symmetric clip.
    set p [dict create]
    foreach name {int1 int2} held [list $x1 $x2] {
        set tail [lrange $held $fit_steps end]
        dict set p ${name}_swing [expr {min([tcl::mathfunc::max {*}$tail], -[tcl::mathfunc::min {*}$tail])}]
    }

    # SETTLING AND FITS
    foreach name {int1 int2} held [list $x1 $x2] grounds [list $vg1 $vg2] ideal [list $ideal1 $ideal2] \
            ratio [list $ratio1 $ratio2] k [settle_steps $plan] column {x1 x2} limit {0.8 0.8} number {1 2} {
        lassign [lindex $edges $k] start end
        set settling [settling_fit $wave $column $start [expr {$end - 0.1e-9}]]
        set rows [fit_rows $plan $number $limit]
        set ground [fit_virtual_ground $held $grounds $rows]
        set fit [fit_integrator $name $held $ideal $rows $ratio $ground $settling]
        set levels {}
        foreach row $rows {
            lappend levels [lindex $held $row] [lindex $held [expr {$row + 1}]]
        }
        lassign [lindex $ideal $k] share_in share_dac
        set final [fitted_step $fit $ratio [lindex $held $k] \
            [expr {[dict get $fit gain] * $share_in + [dict get $fit dac_gain] * $share_dac + [dict get $fit offset_step]}]]

        set a1 [dict get $fit vg1]
        puts stderr [format "%s fit: %d rows, input gain %.5f and DAC gain %.5f (limits %.2f to %.2f), residual %.3f mV rms (limit %.3f), levels to %.3f V of the swing %.3f V (limit %.0f %%)" \
            $name [llength $rows] [dict get $fit gain] [dict get $fit dac_gain] $gain_low $gain_high \
            [expr {[dict get $fit residual] * 1e3}] [expr {[dict get $residual_limit $name] * [dict get $fit largest_step] * 1e3}] \
            [tcl::mathfunc::max {*}[lmap x $levels {expr {abs($x)}}]] [dict get $p ${name}_swing] [expr {$swing_margin * 100}]]
        puts stderr [format "%s virtual ground: DC gain %.1f dB (pole %.6f, limit below 1), %.3g V/V^3, offset %.3f mV, residual %.4f mV rms" \
            $name [expr {$a1 > 0 ? -20.0 * log10($a1) : 0.0}] [expr {(1.0 + $a1) / (1.0 + (1.0 + $ratio) * $a1)}] \
            [dict get $fit vg3] [expr {[dict get $ground vg0] * 1e3}] [expr {[dict get $ground vg_residual] * 1e3}]]
        puts stderr [format "%s settling: step %.3f V, tau %.3f ns, slew %.3f V/ns, window %.2f ns, fit residual %.2f %% of the step (limit %.0f %%), asymptote %.4f V against the held fit's %.4f V (limit %.0f %% of the step)" \
            $name [dict get $settling size] [expr {[dict get $settling tau] * 1e9}] [expr {[dict get $settling slew] * 1e-9}] \
            [expr {[dict get $settling window] * 1e9}] [expr {[dict get $settling residual] * 100}] [expr {[dict get $settle_residual_limit $name] * 100}] \
            [dict get $settling final] $final [expr {[dict get $final_limit $name] * 100}]]

        check_fit $name $fit $ratio [dict get $p ${name}_swing] $levels
        check_settling $name $settling $final

        dict set p ${name}_gain [dict get $fit gain]
        dict set p ${name}_dac_gain [dict get $fit dac_gain]
        dict set p ${name}_offset_step [dict get $fit offset_step]
        dict set p ${name}_ratio $ratio
        dict set p ${name}_vg1 $a1
        dict set p ${name}_vg3 [dict get $fit vg3]
        dict set p ${name}_tau [dict get $settling tau]
        dict set p ${name}_slew [dict get $settling slew]
        dict set p ${name}_window [dict get $settling window]
        dict set p ${name}_residual [dict get $fit residual]
        dict set p ${name}_settle_residual [dict get $settling residual]
        dict set p ${name}_compression [compression $fit $ratio]
    }
    dict set p int1_offset [expr {[dict get $p int1_offset_step] / ([dict get $p int1_gain] / 3.0)}]
    dict set p int2_offset [expr {[dict get $p int2_offset_step] / ([dict get $p int2_gain] * 0.6)}]
    set p [dict remove $p int1_offset_step int2_offset_step]

    # COMPARATOR
    # Decision k is taken on staircase level k - 1, read 12 ns after p1 rises; the first 1 going
    # up and the first 0 coming down bound the two thresholds to half a step.
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set decisions {}
    for {set k 1} {$k < $steps} {incr k} {
        set t [expr {[lindex $edges $k 2] + 12e-9}]
        lappend decisions [expr {[value_at $times [dict get $wave y] $t] > $half}]
    }
    set p [dict merge $p [comparator_thresholds $decisions $steps]]
    return $p
}

# Shortfall of a 0.33 V step from 0.33 to 0.66 V against the same step without the cubic term.
proc blocks::compression {fit ratio} {
    set linear [dict replace $fit vg3 0.0]
    set plain [expr {[fitted_step $linear $ratio 0.33 0.33] - 0.33}]
    set real [expr {[fitted_step $fit $ratio 0.33 0.33] - 0.33}]
    return [expr {1.0 - $real / $plain}]
}

proc blocks::comparator_thresholds {decisions steps} {
    variable ramp_step
    set half [expr {$steps / 2}]
    set up ""
    set down ""
    for {set k 1} {$k < $steps} {incr k} {
        set j [expr {$k - 1}]
        set level [staircase_level $j $half]
        set d [lindex $decisions $j]
        if {$j < $half && $up eq "" && $d} {
            set up [expr {$level - $ramp_step / 2.0}]
        }
        if {$j >= $half && $up ne "" && $down eq "" && !$d} {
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
proc blocks::int1_sub_blocks {} {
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
    return $blocks
}

proc blocks::noise_deck {} {
    variable root
    set blocks [int1_sub_blocks]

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

# INPUT SAMPLING
# int1's two input branches sample DC levels through the bench's 500 Ohm source, one a cycle,
# with clock_gen's phases at this corner and the virtual grounds held at vcmi. The charge each
# branch delivers in phase 2 is the current of its virtual-ground source over the phase, and
# its difference against the level, fitted with a cubic, gives the sampled input's second- and
# third-order terms, input referred. The branches are the schematic's, since the listed int1
# may be extracted.
namespace eval blocks {
    variable sampling_levels {-0.5 -0.25 0.0 0.25 0.5 0.0 -0.5}
}

proc blocks::sampling_deck {} {
    variable period
    variable tclk
    variable sampling_levels
    set before 2
    set levels [concat [lrepeat $before [lindex $sampling_levels 0]] $sampling_levels]
    set inp {}
    set inn {}
    foreach u $levels {
        lappend inp [expr {0.6 + $u / 2.0}]
        lappend inn [expr {0.6 - $u / 2.0}]
    }
    set stop [expr {$tclk + ([llength $levels] + 1) * $period}]
    set text [deck_head "Elkwave model parameters: int1's input branches sampling DC levels at this corner"]
    append text "
* INT1 SUB-BLOCKS
[int1_sub_blocks]
* SOLVER
* a tight reltol, since the distortion is a few parts in 10^4 of the charge
.option reltol=1e-5 rshunt=1e12 klu

.param period=[number $period]
.param tclk=[number $tclk]

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclk clks 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {period/2-0.2n} {period})
rclk clks clk 50
xclk vdd vss clk 0 0 p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb clock_gen
"
    append text [bench_sources $inp $inn]
    append text "
* BRANCHES
* y is held low, as the branches see it in the loop when the DAC subtracts
xbrp vdd vss inp bp tp gp refp refn p1 p1b p1e p2e p2yb p2n vcmi int1_branch
xbrn vdd vss inn bn tn gn refp refn p1 p1b p1e p2e p2nb p2y vcmi int1_branch
egp gp0 0 vcmi 0 1
egn gn0 0 vcmi 0 1
vgp gp0 gp 0
vgn gn0 gn 0

.control
set num_threads=1
save v(p2) i(vgp) i(vgn) v(vdd)
tran 0.1n [number $stop]
let half = v(vdd)\[0\]/2
let q = i(vgp) - i(vgn)
"
    set count [llength $sampling_levels]
    for {set k 0} {$k < $count} {incr k} {
        set from [number [expr {$tclk + ($before + $k) * $period + 12e-9}]]
        append text "meas tran p2r_$k when v(p2)=\$&half rise=1 from=$from
meas tran p2f_$k when v(p2)=\$&half fall=1 from=\$&p2r_$k
meas tran q_$k integ q from=\$&p2r_$k to=\$&p2f_$k
echo q_$k = \$&q_$k
"
    }
    append text ".endc\n.end\n"
    return $text
}

proc blocks::sampling_parameters {} {
    variable sampling_levels
    set count [llength $sampling_levels]
    set want {}
    for {set k 0} {$k < $count} {incr k} {
        lappend want q_$k
    }
    set figures [simulate sampling [sampling_deck] $want]
    set rows {}
    set targets {}
    for {set k 0} {$k < $count} {incr k} {
        set u [lindex $sampling_levels $k]
        lappend rows [list 1.0 $u [expr {$u ** 2}] [expr {$u ** 3}]]
        lappend targets [dict get $figures q_$k]
    }
    lassign [least_squares $rows $targets] solution residual
    lassign $solution q0 q1 q2 q3
    check {abs($q1) > 0.0} "input sampling fit: no charge against the input"
    set d2 [expr {$q2 / $q1}]
    set d3 [expr {$q3 / $q1}]
    set relative [expr {$residual / abs($q1 * 0.5)}]
    puts stderr [format "input sampling fit: %d levels, %.4g C/V, second order %.3g /V, third order %.3g /V^2, residual %.2g of the charge at 0.5 V" \
        $count $q1 $d2 $d3 $relative]
    check {$relative < 1e-3} "input sampling fit: residual [number $relative] of the charge at 0.5 V, over 1e-3"
    return [dict create int1_input_d2 $d2 int1_input_d3 $d3 sampling_residual $relative]
}
