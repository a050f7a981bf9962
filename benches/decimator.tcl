set sources(check) {model/elkwave_model.sv rtl/sinc3_decimator.sv tb/sinc3_decimator_tb.sv}
set sources(reset) {rtl/sinc3_decimator.sv tb/sinc3_decimator_reset_tb.sv}

set test [lindex $argv 0]
if {[llength $argv] != 1 || ![info exists sources($test)]} {
    puts stderr "usage: tclsh benches/decimator.tcl check|reset"
    exit 2
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/decimator_$test
}
file mkdir $work

foreach source $sources($test) {
    if {![file exists $source]} {
        puts stderr "error: $source is missing"
        exit 1
    }
}

# COMPILE AND RUN
# exec fails on a non-zero exit, so a compile error or a $fatal in the bench fails the bench.
set image [file join $work $test.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources($test) >@ stdout 2>@ stderr} message]} {
    puts stderr "error: iverilog: $message"
    exit 1
}
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr} message]} {
    puts stderr "error: vvp: $message"
    exit 1
}
