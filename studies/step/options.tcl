#!/usr/bin/env tclsh
# usage: tclsh studies/step/options.tcl "OPTIONS" ?"OPTIONS" ...?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::kit
package require epsid::netlist
package require epsid::structure
package require epsid::cache
package require epsid::runner
package require epsid::discovery
package require epsid::flow

set cells {INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R}
set timings {}
foreach settle {310e-12 290e-12 330e-12} {
    foreach ramp {15e-12 25e-12} {
        lappend timings [dict create settle $settle ramp $ramp period 400e-12]
    }
}

set contexts {}
foreach cell $cells {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    dict set contexts $cell [epsid::flow::context {kit asap7 corner tt vdd 0.7} \
        [dict create netlist $netlist structure [epsid::structure::analyse $netlist]]]
}

set run 0
foreach options $argv {
    set failed 0
    set first ""
    incr run
    set out [file join $root build study-options set$run]
    file delete -force $out
    epsid::cache::configure [file join $out cache]
    epsid::runner::configure -jobs [exec nproc] -dir [file join $out runs] \
        -model [epsid::kit::model_card asap7 tt] -osdi [epsid::kit::osdi asap7]
    # the same setting as fallback, so that a failure stays a failure
    dict set epsid::deck::solvers main "$options noinit"
    dict set epsid::deck::solvers fallback "$options noinit"
    foreach timing $timings {
        set epsid::discovery::timing $timing
        foreach cell $cells {
            if {[catch {epsid::discovery::discover [dict get $contexts $cell]} message]} {
                incr failed
                if {$first eq ""} { set first [lindex [split $message \n] end] }
            }
        }
    }
    puts "$failed of [expr {[llength $timings] * [llength $cells]}] passes failed with '$options'"
    if {$first ne ""} { puts "  first: [string range $first 0 200]" }
}
