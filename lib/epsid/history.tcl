package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::structure
package require epsid::logic
package require epsid::trip
package provide epsid::history 0.1

# CLOCKED HISTORY
# The end state goes to each point as .ic lines without uic, so that ngspice
# solves the devices' inner nodes for it. Under uic they start at 0 V and take
# charge from the stack nodes.
namespace eval epsid::history {
    # Nominal-supply times, scaled with the reference delay
    variable settle 100e-12             ;# before the first move
    variable hold 400e-12               ;# after each move
    variable slew 5e-12                 ;# 10-90% of every move
    variable steps_per_hold 50
    # A history whose nodes have not settled runs again this much longer
    variable stretch 4
    variable tries 3
    # A settled node moves by less than this share of the supply over the
    # last half hold
    variable still 0.01
    variable depth 12                   ;# moves of one search at most
}

# FUNCTIONAL MODEL
# Built from the discovered state group and output functions
proc epsid::history::model {discovery} {
    set state [expr {[dict exists $discovery state] ? [dict get $discovery state] : {}}]
    set model [dict create kind [dict get $discovery kind] outputs [dict get $discovery outputs] functions {}]
    if {[dict exists $discovery inputs]} {
        dict set model inputs [dict get $discovery inputs]
    }
    dict for {output text} [dict get $discovery functions] {
        dict set model functions $output [epsid::logic::parse $text]
    }
    foreach key {clocked_on next_state enable data_in clear preset} {
        if {[dict exists $state $key]} {
            dict set model $key [epsid::logic::parse [dict get $state $key]]
        }
    }
    foreach key {clear_preset_var1 clear_preset_var2} {
        if {[dict exists $state $key]} {
            dict set model $key [dict get $state $key]
        }
    }
    return $model
}

proc epsid::history::sequential {model} {
    expr {[dict get $model kind] in {ff latch clock_gating}}
}

proc epsid::history::var_level {value stored} {
    switch -- $value {
        H { return 1 }
        L { return 0 }
        N { return $stored }
    }
    error "clear and preset together give '$value', which the functional model does not take"
}

# Next stored state {IQ IQN}
proc epsid::history::step {model previous levels stored} {
    lassign $stored iq iqn
    set clear [expr {[dict exists $model clear] && [epsid::logic::evaluate [dict get $model clear] $levels]}]
    set preset [expr {[dict exists $model preset] && [epsid::logic::evaluate [dict get $model preset] $levels]}]
    if {$clear && $preset} {
        return [list [var_level [dict get $model clear_preset_var1] $iq] [var_level [dict get $model clear_preset_var2] $iqn]]
    }
    if {$clear} { return {0 1} }
    if {$preset} { return {1 0} }
    switch -- [dict get $model kind] {
        ff {
            set clock [dict get $model clocked_on]
            if {![epsid::logic::evaluate $clock $previous] && [epsid::logic::evaluate $clock $levels]} {
                set iq [epsid::logic::evaluate [dict get $model next_state] $levels]
                return [list $iq [expr {!$iq}]]
            }
        }
        latch - clock_gating {
            if {[epsid::logic::evaluate [dict get $model enable] $levels]} {
                set iq [epsid::logic::evaluate [dict get $model data_in] $levels]
                return [list $iq [expr {!$iq}]]
            }
        }
        default {
            error "the functional model has no storage rule for a [dict get $model kind] cell"
        }
    }
    return $stored
}

proc epsid::history::outputs {model levels stored} {
    lassign $stored iq iqn
    set assignment [dict merge $levels [dict create IQ $iq IQN $iqn]]
    set result {}
    dict for {output ast} [dict get $model functions] {
        dict set result $output [epsid::logic::evaluate $ast $assignment]
    }
    return $result
}

# The start vector is applied first because it may force the stored state
# (asynchronous pins, an open latch).
proc epsid::history::trace {model start events stored} {
    set stored [step $model $start $start $stored]
    set levels $start
    set rows [list [outputs $model $levels $stored]]
    foreach event $events {
        lassign $event pin level
        set next [dict replace $levels $pin $level]
        set stored [step $model $levels $next $stored]
        set levels $next
        lappend rows [outputs $model $levels $stored]
    }
    list $rows $stored
}

# Stored state before a delay stimulus's edge: the one under which the edge
# moves OUTPUT the way the stimulus says
proc epsid::history::stored_before {model stimulus output} {
    set input [dict get $stimulus input]
    set start [dict get $stimulus start]
    set vector [dict replace [dict get $stimulus side] $input $start]
    set after [dict replace $vector $input [expr {!$start}]]
    set rising [expr {[dict get $stimulus output_edge] eq "rise"}]
    foreach candidate {{0 1} {1 0}} {
        set stored [step $model $vector $vector $candidate]
        set before [dict get [outputs $model $vector $stored] $output]
        set later [dict get [outputs $model $after [step $model $vector $after $stored]] $output]
        if {$before == !$rising && $later == $rising} {
            return $stored
        }
    }
    error "no stored state lets $input [dict get $stimulus input_edge] move $output [dict get $stimulus output_edge] under [epsid::deck::describe_side $vector]"
}

# MOVES
# Pins of the clock and the asynchronous groups
proc epsid::history::roles {model} {
    set clocks {}
    foreach key {clocked_on enable} {
        if {[dict exists $model $key]} {
            lappend clocks {*}[epsid::logic::vars [dict get $model $key]]
        }
    }
    set asynchronous {}
    foreach key {clear preset} {
        if {[dict exists $model $key]} {
            lappend asynchronous {*}[epsid::logic::vars [dict get $model $key]]
        }
    }
    list [lsort -unique $clocks] [lsort -unique $asynchronous]
}

# Shortest run of single-pin moves over PINS from VECTOR and STORED to a state
# that DONE accepts, as {moves vector stored}, or "". Moves are tried in the
# order of PINS.
proc epsid::history::search {model pins vector stored done} {
    variable depth
    set queue [list [list {} $vector $stored]]
    set seen [dict create [list $vector $stored] 1]
    while {[llength $queue] > 0} {
        set next {}
        foreach item $queue {
            lassign $item moves levels state
            if {[llength $moves] >= $depth} { continue }
            foreach pin $pins {
                set moved [dict replace $levels $pin [expr {![dict get $levels $pin]}]]
                set after [step $model $levels $moved $state]
                set path [concat $moves [list [list $pin [dict get $moved $pin]]]]
                if {[{*}$done $moved $after]} {
                    return [list $path $moved $after]
                }
                if {[dict exists $seen [list $moved $after]]} { continue }
                dict set seen [list $moved $after] 1
                lappend next [list $path $moved $after]
            }
        }
        set queue $next
    }
    return ""
}

proc epsid::history::differs {stored levels state} {
    expr {[lindex $state 0] != [lindex $stored 0]}
}

proc epsid::history::reaches {vector stored levels state} {
    expr {$state eq $stored && [dict get $levels] eq [dict get $vector]}
}

# Moves that capture the opposite stored value, then store STORED and end on
# VECTOR. Data pins come first and the clock next, so that data moves while
# the clock holds. Asynchronous pins move only where the state cannot be
# changed without them.
proc epsid::history::plan {model vector stored} {
    lassign [roles $model] clocks asynchronous
    set inputs [expr {[dict exists $model inputs] ? [dict get $model inputs] : [dict keys $vector]}]
    set data {}
    foreach pin $inputs {
        if {$pin ni $clocks && $pin ni $asynchronous} {
            lappend data $pin
        }
    }
    set ordered {}
    foreach pin $inputs {
        if {[dict exists $vector $pin]} {
            dict set ordered $pin [dict get $vector $pin]
        } else {
            error "the start vector [epsid::deck::describe_side $vector] has no level for $pin"
        }
    }
    set vector $ordered
    set stored [step $model $vector $vector $stored]
    foreach pins [list [concat $data $clocks] [concat $data $clocks $asynchronous]] {
        set away [search $model $pins $vector $stored [list epsid::history::differs $stored]]
        if {$away eq ""} { continue }
        lassign $away moves levels state
        set back [search $model $pins $levels $state [list epsid::history::reaches $vector $stored]]
        if {$back eq ""} { continue }
        return [concat $moves [lindex $back 0]]
    }
    error "no run of input moves stores the opposite value and comes back to [epsid::deck::describe_side $vector] with IQ [lindex $stored 0]"
}

# REQUESTS AND DECKS
# A request names the state a history must reach. LOAD is in farads, on every
# output. The label names the state alone, so that stimuli of one state share
# one deck.
proc epsid::history::request {context model vector stored seeds load} {
    set netlist [dict get $context netlist]
    set levels [epsid::structure::defined_levels $netlist [dict get $context structure] $vector $seeds]
    set loops {}
    foreach loop [dict get $context structure loops] {
        foreach net [dict get $loop nodes] {
            dict set loops $net [dict get $levels $net]
        }
    }
    set stored [step $model $vector $vector $stored]
    set label "[epsid::deck::describe_side $vector] IQ=[lindex $stored 0]"
    dict create vector $vector stored $stored seeds $seeds load $load label $label \
        moves [plan $model $vector $stored] loops $loops outputs [outputs $model $vector $stored]
}

# Deck names of the nodes whose end levels make the state: every node of a
# net that is neither a rail nor an input
proc epsid::history::state_nodes {netlist inputs} {
    set skipped [concat [dict values [dict get $netlist rails]] $inputs]
    set names {}
    dict for {net nodes} [dict get $netlist net_nodes] {
        if {$net in $skipped} { continue }
        foreach node $nodes {
            lappend names [epsid::deck::node_name $netlist $node]
        }
    }
    return $names
}

# Nodes that must sit at a rail, as name -> level: every node of a loop net,
# and the outputs
proc epsid::history::checked_nodes {netlist request} {
    set checked {}
    dict for {net level} [dict get $request loops] {
        foreach node [dict get $netlist net_nodes $net] {
            dict set checked [epsid::deck::node_name $netlist $node] $level
        }
    }
    dict for {output level} [dict get $request outputs] {
        dict set checked $output $level
    }
    return $checked
}

proc epsid::history::job {context request {factor 1}} {
    variable settle
    variable hold
    variable slew
    variable steps_per_hold
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set scale [dict get $context scale]
    set inputs [dict get $context inputs]
    set start [expr {$settle * $scale}]
    set length [expr {$hold * $scale * $factor}]
    set full [epsid::trip::ramp [expr {$slew * $scale}]]
    set moves [dict get $request moves]
    set stop [expr {$start + [llength $moves] * $length}]

    # sources, one move every hold
    set points {}
    set levels [dict get $request vector]
    foreach pin $inputs {
        dict set points $pin [list 0 [expr {[dict get $levels $pin] * $vdd}]]
    }
    set time $start
    foreach move $moves {
        lassign $move pin level
        dict lappend points $pin $time [expr {[dict get $levels $pin] * $vdd}] [expr {$time + $full}] [expr {$level * $vdd}]
        dict set levels $pin $level
        set time [expr {$time + $length}]
    }
    set sources [lmap pin $inputs {string cat "vin_$pin $pin 0 " [epsid::deck::pwl [dict get $points $pin]]}]
    set load [epsid::util::format_number [dict get $request load] 8]
    set loads [lmap output [dict keys [dict get $request outputs]] {string cat "cload_$output $output 0 $load"}]

    # every node at the end, the checked ones half a hold before too. The run
    # goes on one step past the end, so that the end lies inside it.
    set end [epsid::util::format_number $stop 9]
    set early [epsid::util::format_number [expr {$stop - $length / 2}] 9]
    set nodes [state_nodes $netlist $inputs]
    set checked [checked_nodes $netlist $request]
    set measures {}
    set expect {}
    set index 0
    foreach node $nodes {
        incr index
        lappend measures "meas tran node$index find v($node) at=$end"
        lappend expect node$index
        if {[dict exists $checked $node]} {
            lappend measures "meas tran early$index find v($node) at=$early"
            lappend expect early$index
        }
    }
    foreach node [dict keys $checked] {
        if {$node ni $nodes} {
            error "checked node $node of [dict get $netlist cell] is not a node of the state"
        }
    }

    set label "[dict get $netlist cell] history of [dict get $request label], [llength $moves] moves, hold [format %.4g [expr {$length * 1e12}]] ps"
    set known [epsid::structure::defined_levels $netlist [dict get $context structure] \
        [dict get $request vector] [dict get $request seeds]]
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [join $sources \n] LOADS [join $loads \n] \
        IC [epsid::deck::initial $netlist $known $vdd] \
        STEP [epsid::util::format_number [expr {$length / $steps_per_hold}] 6] \
        STOP [epsid::util::format_number [expr {$stop + $length / $steps_per_hold}] 9] \
        MEASURES [join $measures \n]]]
    dict create deck $deck expect $expect label $label nodes $nodes checked $checked vdd $vdd
}

# End state as node -> volts. Every checked node must lie in the band of its
# level at the end and half a hold before, and have stopped moving.
proc epsid::history::state {job values} {
    variable still
    set vdd [dict get $job vdd]
    set band [epsid::trip::volts band $vdd]
    set checked [dict get $job checked]
    set state {}
    set index 0
    foreach node [dict get $job nodes] {
        incr index
        set end [dict get $values node$index]
        dict set state $node [epsid::util::format_number $end 6]
        if {![dict exists $checked $node]} { continue }
        set level [dict get $checked $node]
        set early [dict get $values early$index]
        foreach {name value} [list end $end early $early] {
            if {abs($value - $level * $vdd) > $band} {
                error "$node is at [format %.4f $value] V at the $name of the history, not within [format %.3f $band] V of [format %g [expr {$level * $vdd}]] V: [dict get $job label]"
            }
        }
        if {abs($end - $early) > $still * $vdd} {
            error "$node still moves by [format %.4f [expr {$end - $early}]] V over the last half hold: [dict get $job label]"
        }
    }
    return $state
}

# Each result is {state DICT} or {failure TEXT}. A history whose checked nodes
# have not settled runs again with every hold stretched, at most TRIES times
# in all. One that fails to run fails at once.
proc epsid::history::run {stage items} {
    variable tries
    variable stretch
    set results [lrepeat [llength $items] {}]
    set open {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        lappend open $i
    }
    set factor 1
    for {set try 1} {$try <= $tries && [llength $open] > 0} {incr try} {
        set jobs [lmap i $open {job {*}[lindex $items $i] $factor}]
        set outcomes [epsid::runner::run $stage $jobs]
        set again {}
        foreach i $open job $jobs outcome $outcomes {
            if {[dict exists $outcome failure]} {
                lset results $i [dict create failure [dict get $outcome failure]]
            } elseif {[catch {state $job [dict get $outcome values]} found]} {
                lset results $i [dict create failure "after $try run(s): $found ([epsid::runner::deck_path $job])"]
                lappend again $i
            } else {
                lset results $i [dict create state $found]
            }
        }
        set open $again
        set factor [expr {$factor * $stretch}]
    }
    return $results
}

# .ic lines of a history's end state. They hold the nodes during the operating
# point and are released for the transient.
proc epsid::history::initial {state} {
    join [lmap {node volts} $state {string cat ".ic v($node)=$volts"}] \n
}
