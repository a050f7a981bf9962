# Drain current of every OTA1 device at tt, 27 C, with int1 held in reset and clocked (uA)
package require Tcl 8.6

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/ota1_currents.tcl cells/int1.spice build/layout/ota1_currents.txt"
    exit 1
}
lassign $argv source target
set root [file normalize [file join [file dirname [info script]] ..]]
set source [file normalize $source]
set target [file normalize $target]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "error: PDK_ROOT is not set"
    exit 1
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
# The input, reference and bias sources are the block benches' own.
source [file join $root model blocks.tcl]

# OTA1 DEVICES
set handle [open $source]
set lines {}
while {[gets $handle line] >= 0} {
    set line [string trim [lindex [split $line ";"] 0]]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[string index $line 0] eq "+" && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

set devices {}
set inside 0
foreach line $lines {
    set fields [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $fields 0] eq ".subckt"} {
        set inside [expr {[lindex $fields 1] eq "int1_ota"}]
    } elseif {[lindex $fields 0] eq ".ends"} {
        set inside 0
    } elseif {$inside && [string match x* [lindex $fields 0]]} {
        foreach field $fields {
            if {[regexp {^sg13_lv_(n|p)mos$} $field]} {
                lappend devices [lindex $fields 0] $field
            }
        }
    }
}
if {![llength $devices]} {
    puts stderr "error: no MOS device of int1_ota in $source"
    exit 1
}

# DECK
# The CMFB island has no DC path, so the currents are averaged over the last clock period of a
# transient rather than read from an operating point. The currents still rise by 2 % from the tenth
# to the twentieth period, and those of the supply devices are within 1 % of 60 periods' at 30.
set period 31.25e-9
set cycles 30
set deck "OTA1 device currents at tt with int1 held in reset

.lib $kit/models/cornerMOSlv.lib mos_tt
.lib $kit/models/cornerCAP.lib cap_typ
.lib $kit/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.include $root/cells/bias_gen.spice
.include $source
.option method=gear reltol=1e-4
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
[blocks::bench_sources 0.6 0.6]
* PHASES
* Ideal phases with clock_gen's order and gaps. In every phase 2 the p side's DAC takes refn and
* the n side's refp.
vp1 p1 0 pulse(0 {vdd} 1n 0.2n 0.2n 14.6n $period)
vp1b p1b 0 pulse({vdd} 0 1n 0.2n 0.2n 14.6n $period)
vp1e p1e 0 pulse(0 {vdd} 1n 0.2n 0.2n 14.3n $period)
vp1eb p1eb 0 pulse({vdd} 0 1n 0.2n 0.2n 14.3n $period)
vp2 p2 0 pulse(0 {vdd} 16.2n 0.2n 0.2n 14.6n $period)
vp2b p2b 0 pulse({vdd} 0 16.2n 0.2n 0.2n 14.6n $period)
vp2e p2e 0 pulse(0 {vdd} 16.2n 0.2n 0.2n 14.3n $period)
vp2eb p2eb 0 pulse({vdd} 0 16.2n 0.2n 0.2n 14.3n $period)
vp2y p2y 0 0
vp2yb p2yb 0 {vdd}
vp2n p2n 0 pulse(0 {vdd} 16.2n 0.2n 0.2n 14.6n $period)
vp2nb p2nb 0 pulse({vdd} 0 16.2n 0.2n 0.2n 14.6n $period)
vrst rsts 0 {vdd}
vrstb rstsb 0 0

xdut vdd vss inp inn refp refn x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb p2y p2yb p2n p2nb rsts rstsb
+ vbn vbnc vbp vbpc vcmi vcmo int1

.control
set num_threads=1
"
set saves {}
foreach {name model} $devices {
    lappend saves "@n.xdut.xota.$name.n$model\[ids\]"
}
append deck "save [join $saves { }]\n"
append deck "tran 0.2n [expr {$cycles * $period}]\n"
foreach {name model} $devices save $saves {
    append deck "meas tran current_$name avg $save from=[expr {($cycles - 1) * $period}] to=[expr {$cycles * $period}]\n"
    append deck "let current_ua = abs(current_$name)*1e6\n"
    append deck "echo current xota.$name = \$&current_ua\n"
}
append deck ".endc\n.end\n"

# RUN
set dir [file join [file dirname $target] ota1_currents]
file mkdir $dir
set channel [open [file join $dir run.sp] w]
puts -nonewline $channel $deck
close $channel
set channel [open [file join $dir .spiceinit] w]
foreach model {psp103 psp103_nqs r3_cmc} {
    puts $channel "osdi $kit/osdi/$model.osdi"
}
close $channel
cd $dir
if {[catch {exec ngspice -b run.sp -o run.log 2>@1} message]} {
    puts stderr "error: ngspice failed in $dir: $message"
    exit 1
}

# CURRENTS
# A failed measure keeps an old value, so each device must have its own measure line and echo.
set handle [open run.log]
set log [read $handle]
close $handle
foreach line [split $log "\n"] {
    if {[regexp -nocase {^\s*(error|.*measure.*failed)} $line]} {
        puts stderr "error: ngspice reported in $dir/run.log: [string trim $line]"
        exit 1
    }
}
set output {}
foreach {name model} $devices {
    if {![regexp -line "^current_$name\\s*=\\s*(\\S+)" $log]} {
        puts stderr "error: no measure of $name in $dir/run.log"
        exit 1
    }
    if {![regexp -line "^current xota.$name = (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "error: no current of $name in $dir/run.log"
        exit 1
    }
    append output [format "xota.%s %.1f\n" $name $value]
}
set channel [open $target w]
puts -nonewline $channel $output
close $channel
