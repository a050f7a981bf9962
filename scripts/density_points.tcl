package require Tcl 8.6
package require csv

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/density_points.tcl VALUES_CSV INPUTS"
    exit 2
}
lassign $argv path inputs

# ONES DENSITY OF EACH RUN
# signoff's values.csv gives every row at every corner; the density is row ones_density, and the
# input is the vin of its run.
set densities [dict create]
set channel [open $path r]
gets $channel
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] row where value
    if {$row eq "ones_density" && [regexp {\mvin=(\S+)} $where -> vin]} {
        dict set densities [format %.4f $vin] $value
    }
}
close $channel

set pairs {}
foreach vin [split $inputs ,] {
    set key [format %.4f $vin]
    if {![dict exists $densities $key] || ![string is double -strict [dict get $densities $key]]} {
        puts stderr "no ones density for vin = $vin in $path"
        exit 1
    }
    lappend pairs $key=[dict get $densities $key]
}
puts [join $pairs " "]
