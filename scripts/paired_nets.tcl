# Wiring capacitance of int1's paired nets in an extracted netlist (fF)
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/paired_nets.tcl build/extracted/int1.spice"
    exit 1
}
proc of {table key} {
    if {[dict exists $table $key]} { return [dict get $table $key] }
    return 0.0
}

set handle [open [lindex $argv 0]]
set total [dict create]
set between [dict create]
set mos 0
while {[gets $handle line] >= 0} {
    set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
    set name [string tolower [lindex $fields 0]]
    if {[regexp {^x} $name] && [regexp {sg13_lv_(n|p)mos} $line]} {
        incr mos
        continue
    }
    if {![regexp {^c} $name] || [llength $fields] < 4} continue
    lassign [lrange $fields 1 3] a b value
    if {![string is double -strict $value]} {
        puts stderr "error: unread capacitor line: $line"
        exit 1
    }
    set femto [expr {$value * 1e15}]
    foreach net [list $a $b] {
        dict set total $net [expr {[of $total $net] + $femto}]
    }
    set key [lsort [list $a $b]]
    dict set between $key [expr {[of $between $key] + $femto}]
}
close $handle

puts "MOS instances: $mos"
foreach {p n} {gp gn x1p x1n xota_fp xota_fn xota_sp xota_sn tp tn bp bn} {
    puts [format "%-8s %7.2f fF   %-8s %7.2f fF" $p [of $total $p] $n [of $total $n]]
}
foreach {a b c d} {gp x1n gn x1p gp x1p gn x1n xota_fp x1n xota_fn x1p} {
    puts [format "%s-%s %6.2f fF   %s-%s %6.2f fF" $a $b [of $between [lsort [list $a $b]]] \
        $c $d [of $between [lsort [list $c $d]]]]
}
foreach {a b} {gp gn x1p x1n xota_fp xota_fn} {
    puts [format "%s-%s %6.2f fF" $a $b [of $between [lsort [list $a $b]]]]
}
puts [format "tail %.2f fF, cmc %.2f fF" [of $total xota_tail] [of $total cmc]]
set all 0.0
dict for {key value} $between { set all [expr {$all + $value}] }
puts [format "all wiring %.0f fF" $all]
