package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::structure
package require epsid::cache
package require epsid::runner
package require epsid::discovery
package require epsid::nldm
package require epsid::flow

namespace eval sim {
    variable out [file join $::epsid_root build test sim]
    variable cells {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R
                    DFFLQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R}
    variable found {}
    # the cache of make lib, so that tests after it in make test rerun no deck
    epsid::cache::configure [file join $::epsid_root build cache]
    epsid::runner::configure -jobs [exec nproc] -dir [file join $out runs] \
        -model [epsid::kit::model_card asap7 tt] -osdi [epsid::kit::osdi asap7]
}

proc sim::context {cell} {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    epsid::flow::context {kit asap7 corner tt vdd 0.70} \
        [dict create netlist $netlist structure [epsid::structure::analyse $netlist]]
}

# A constraint scenario with the end state of its history
proc sim::started {context model scenario} {
    set request [epsid::constraint::history_request $context $model $scenario]
    set result [lindex [epsid::history::run history [list [list $context $request]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    dict replace $scenario history $request state [dict get $result state]
}

# Context and discovery result of a cell, computed once
proc sim::discovered {cell} {
    variable found
    if {![dict exists $found $cell]} {
        set context [context $cell]
        dict set found $cell [list $context [epsid::discovery::discover $context]]
    }
    dict get $found $cell
}
