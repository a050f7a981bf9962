package require Tcl 8.6

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rate 32e6
    variable band 500e3
    variable points 262144
    variable vref 0.5
}

# Parameters go to the bench's root module, so every run is compiled with its own set. An empty
# dict gives the ideal blocks. Keys that are not parameters of the bench, such as the fits'
# residuals, are left out.
proc runs::compile {name parameters} {
    variable root
    set dir [file join $::env(SIGNOFF_DIR) model]
    file mkdir $dir
    set image [file join $dir $name.vvp]
    set channel [open [file join $root model elkwave_model_bench.sv] r]
    set names [regexp -all -inline {parameter\s+(?:real|integer)\s+([A-Za-z0-9_]+)} [read $channel]]
    close $channel
    set known {}
    foreach {match parameter} $names {
        lappend known $parameter
    }
    set command [list iverilog -g2012 -o $image]
    dict for {key value} $parameters {
        if {[lsearch -exact $known $key] >= 0} {
            lappend command -P elkwave_model_bench.$key=[format %.9g $value]
        }
    }
    lappend command [file join $root model elkwave_model.sv] [file join $root model elkwave_model_bench.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed for the $name model: $message"
    }
    return $image
}

# Runs a compiled model and returns the path of its bitstream.
proc runs::simulate {image name args} {
    set path [file join [file dirname $image] $name.txt]
    file delete $path
    if {[catch {exec vvp -n $image +out=$path {*}$args 2>@1} message]} {
        error "vvp failed on $name: $message"
    }
    if {![file exists $path]} {
        error "vvp wrote no bitstream for $name"
    }
    return $path
}

proc runs::amplitude {dbfs} {
    variable vref
    return [expr {$vref * pow(10.0, $dbfs / 20.0)}]
}

# SNDR AND SFDR OF ONE TONE
proc runs::tone {image name dbfs bin} {
    variable rate
    variable band
    variable points
    set path [simulate $image $name +points=$points +amplitude=[format %.9g [amplitude $dbfs]] +bin=$bin]
    return [spectrum::analyse [spectrum::read_bits $path] $rate $band $bin $points]
}

# ONES DENSITY FROM RESET
# The first bit after release is the latch's preset, which the transistor count does not
# include, so it is dropped.
proc runs::density {image name dc cycles} {
    set path [simulate $image $name +points=[expr {$cycles + 1}] +dc=[format %.9g $dc]]
    set bits [lrange [spectrum::read_bits $path] 1 end]
    if {[llength $bits] != $cycles} {
        error "$name: [llength $bits] decisions, expected $cycles"
    }
    return [expr {[tcl::mathop::+ {*}$bits] / double($cycles)}]
}
