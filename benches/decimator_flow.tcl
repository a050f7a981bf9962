package require json

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decimator_flow]
}
file mkdir $work

if {![info exists env(FLOW_HOME)]} {
    puts stderr "error: FLOW_HOME is not set"
    exit 1
}
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set results $work/results/ihp-sg13g2/decimator/base
set logs $work/logs/ihp-sg13g2/decimator/base

# FLOW
# The stock Makefile runs in the work folder, so nothing is written under FLOW_HOME or the tree.
# One core keeps the run repeatable and leaves the others to the simulations.
set make [list make -C $work -f $env(FLOW_HOME)/Makefile NUM_CORES=1 \
    DESIGN_CONFIG=$root/flow/config.mk ELKWAVE_ROOT=$root WORK_HOME=$work]
if {[catch {exec {*}$make >& $work/flow.log}]} {
    puts stderr "error: the flow failed, see $work/flow.log"
    exit 1
}

# ROUTE VIOLATIONS
set file [open $logs/5_2_route.json]
set metrics [json::json2dict [read $file]]
close $file
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    puts stderr "error: $logs/5_2_route.json has no violation count"
    exit 1
}
puts "route_violations = [dict get $metrics detailedroute__route__drc_errors]"
if {![dict exists $metrics detailedroute__antenna__violating__nets]} {
    puts stderr "error: $logs/5_2_route.json has no antenna count"
    exit 1
}
puts "antenna_violations = [dict get $metrics detailedroute__antenna__violating__nets]"

# TIMING AND AREA
# OpenSTA reads one Liberty corner a session, with the SDC's derates and the routed parasitics.
foreach {corner liberty} [list \
        slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set env(LIBERTY) $liberty
    set env(RESULTS) $results
    set env(SDC) $root/flow/decimator.sdc
    if {[catch {exec openroad -exit -no_init -threads 1 $root/flow/timing.tcl >& $work/timing_$corner.log}]} {
        puts stderr "error: timing at the $corner corner failed, see $work/timing_$corner.log"
        exit 1
    }
    set file [open $work/timing_$corner.log]
    set log [read $file]
    close $file
    foreach name {setup_slack_ns hold_slack_ns unconstrained_endpoints} {
        if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
            puts stderr "error: $work/timing_$corner.log has no $name"
            exit 1
        }
        if {$name eq "unconstrained_endpoints"} {
            puts "unconstrained_endpoints_$corner = $value"
        } else {
            puts "[string map [list _ns _${corner}_ns] $name] = $value"
        }
    }
    if {$corner eq "slow" && [regexp -line {^area_um2 = (\S+)$} $log -> area]} {
        puts "area_um2 = $area"
    }
}
