source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::history
package require epsid::tables
package require epsid::constraint

# MOVES
# Discovery records as the nine cells have them
set flop [dict create kind ff inputs {CLK D} outputs {QN} functions {QN IQN} state {clocked_on CLK next_state D}]
set latch [dict create kind latch inputs {CLK D} outputs {Q} functions {Q IQ} state {enable CLK data_in D}]
set gate [dict create kind clock_gating inputs {ENA SE CLK} outputs {GCLK} functions {GCLK {CLK & IQ}} \
    state {enable !CLK data_in {ENA | SE}}]
set setreset [dict create kind ff inputs {CLK D RESETN SETN} outputs {QN} functions {QN IQN} \
    state {clocked_on CLK next_state D clear !RESETN preset !SETN clear_preset_var1 H clear_preset_var2 L}]

# Stored values after each move of the plan, and whether it ends on the vector
proc planned {record vector stored} {
    set model [epsid::history::model $record]
    set moves [epsid::history::plan $model $vector $stored]
    set levels $vector
    set state [epsid::history::step $model $vector $vector $stored]
    set values {}
    foreach move $moves {
        lassign $move pin level
        set next [dict replace $levels $pin $level]
        set state [epsid::history::step $model $levels $next $state]
        set levels $next
        lappend values [lindex $state 0]
    }
    set back [expr {[lsort -stride 2 $levels] eq [lsort -stride 2 $vector]}]
    list $moves $values $back
}

test history-plan-flop {a flop captures the other value with the clock, then its own, with D moving while the clock is high} -body {
    planned $flop {CLK 0 D 1} {0 1}
} -result {{{CLK 1} {D 0} {CLK 0} {CLK 1} {D 1} {CLK 0}} {1 1 1 0 0 0} 1}

test history-plan-flop-other {from the other stored value the moves mirror those} -body {
    planned $flop {CLK 0 D 0} {1 0}
} -result {{{CLK 1} {D 1} {CLK 0} {CLK 1} {D 0} {CLK 0}} {0 0 0 1 1 1} 1}

test history-plan-latch {an open latch follows D there and back, a closed one is opened and closed} -body {
    list [planned $latch {CLK 1 D 0} {0 1}] [planned $latch {CLK 0 D 0} {1 0}]
} -result {{{{D 1} {D 0}} {1 0} 1} {{{CLK 1} {D 1} {CLK 0} {D 0}} {0 1 1 1} 1}}

test history-plan-gate {the clock gate takes ENA high while CLK is low, then CLK up and ENA low} -body {
    planned $gate {ENA 0 SE 0 CLK 1} {1 0}
} -result {{{CLK 0} {ENA 1} {CLK 1} {ENA 0}} {0 1 1 1} 1}

test history-plan-clocked-first {with both asynchronous pins released, the state is written by the clock} -body {
    lindex [planned $setreset {CLK 0 D 1 RESETN 1 SETN 1} {0 1}] 0
} -result {{CLK 1} {D 0} {CLK 0} {CLK 1} {D 1} {CLK 0}}

test history-plan-asynchronous {with RESETN held low the state moves only through SETN} -body {
    planned $setreset {CLK 0 D 0 RESETN 0 SETN 0} {1 0}
} -result {{{SETN 1} {SETN 0}} {0 1} 1}

test history-plan-none {a stored value that no move can change fails} -body {
    set stuck [dict replace $flop state {clocked_on CLK next_state 1}]
    epsid::history::plan [epsid::history::model $stuck] {CLK 0 D 0} {1 0}
} -returnCodes error -result {no run of input moves stores the opposite value and comes back to CLK=0 D=0 with IQ 1}

test history-plan-missing-pin {a start vector without a level for an input fails} -body {
    epsid::history::plan [epsid::history::model $flop] {CLK 0} {1 0}
} -returnCodes error -result {the start vector CLK=0 has no level for D}

test history-stored-before {the stored value before a clock edge is the one the edge changes, in both edges} -body {
    set model [epsid::history::model $flop]
    list [epsid::history::stored_before $model {input CLK start 0 side {D 1} input_edge rise output_edge fall} QN] \
        [epsid::history::stored_before $model {input CLK start 0 side {D 0} input_edge rise output_edge rise} QN]
} -result {{0 1} {1 0}}

test history-stored-before-none {a stimulus whose edge cannot move the output that way fails} -body {
    epsid::history::stored_before [epsid::history::model $flop] {input CLK start 1 side {D 1} input_edge fall output_edge fall} QN
} -returnCodes error -result {no stored state lets CLK fall move QN fall under D=1 CLK=1}

# END STATE
# A job of two nodes, the loop node checked at 0 and the output at 1
set checkJob [dict create vdd 0.7 label test nodes {x1.n_loop QN x1.n_stack} checked {x1.n_loop 0 QN 1}]

proc end_state {loop loopEarly qn qnEarly} {
    epsid::history::state $::checkJob [dict create node1 $loop early1 $loopEarly node2 $qn early2 $qnEarly node3 0.81]
}

test history-state {the end state holds every node, and checked nodes at their rails pass} -body {
    end_state 0.0 0.0 0.7 0.7
} -result {x1.n_loop 0 QN 0.7 x1.n_stack 0.81}

test history-state-band {a checked node just inside 10% of its rail passes, one just past fails, at the end and half a hold before} -body {
    list [catch {end_state 0.0699 0.0699 0.7 0.7}] [catch {end_state 0.0701 0.0699 0.7 0.7} message] $message \
        [catch {end_state 0.0 0.0 0.7 0.6299} message] $message
} -result {0 1 {x1.n_loop is at 0.0701 V at the end of the history, not within 0.070 V of 0 V: test} 1 {QN is at 0.6299 V at the early of the history, not within 0.070 V of 0.7 V: test}}

test history-state-moving {a checked node that moves by more than 1% of the supply over the last half hold fails, in both directions} -body {
    list [catch {end_state 0.0 0.0069 0.7 0.7}] [catch {end_state 0.0 0.0071 0.7 0.7} message] $message \
        [catch {end_state 0.0071 0.0 0.7 0.7} message] $message
} -result {0 1 {x1.n_loop still moves by -0.0071 V over the last half hold: test} 1 {x1.n_loop still moves by 0.0071 V over the last half hold: test}}

test history-state-missing {a missing or garbled measurement fails} -body {
    list [catch {epsid::history::state $checkJob {node1 0 early1 0 node2 0.7 node3 0.8}} message] $message \
        [catch {end_state x 0.0 0.7 0.7} message] $message
} -result {1 {key "early2" not known in dictionary} 1 {expected floating-point number but got "x"}}

# RETRIES
# A runner that answers each history job from RESPOND with its hold factor
proc history_runs {respond} {
    set context [sim::context DFFHQNx2_ASAP7_75t_R]
    set model [epsid::history::model [dict create kind ff inputs {CLK D} outputs {QN} functions {QN IQN} \
        state {clocked_on CLK next_state D}]]
    set request [epsid::history::request $context $model {CLK 0 D 1} {0 1} {N_10_1 0} 0.18e-15]
    rename epsid::runner::run real_run
    proc epsid::runner::run {stage jobs} "lmap job \$jobs \{$respond \$job\}"
    try {
        epsid::history::run test [list [list $context $request]]
    } finally {
        rename epsid::runner::run {}
        rename real_run epsid::runner::run
    }
}

# Every node at its checked level, or the loop left mid-rail below hold 1600 ps
proc answer {job} {
    regexp {hold (\S+) ps} [dict get $job label] -> hold
    lappend ::holds $hold
    set values {}
    set index 0
    foreach node [dict get $job nodes] {
        incr index
        set level [expr {[dict exists $job checked $node] ? [dict get $job checked $node] * 0.7 : 0.3}]
        if {$hold < 1600 && [dict exists $job checked $node] && $node ne "QN"} {
            set level 0.35
        }
        dict set values node$index $level
        dict set values early$index $level
    }
    dict create values $values solver main
}

test history-run-stretched {a history that does not settle runs again four times longer, and is taken} -body {
    set ::holds {}
    set result [lindex [history_runs answer] 0]
    list [dict exists $result state] $::holds
} -result {1 {400 1600}}

test history-run-fails {a history still unsettled after three runs fails, naming the node} -body {
    set ::holds {}
    proc slow {job} {
        set answer [answer $job]
        dict for {name value} [dict get $answer values] {
            if {$value == 0.35 || $value == 0} { dict set answer values $name 0.35 }
        }
        return $answer
    }
    set result [lindex [history_runs slow] 0]
    list $::holds [string match {after 3 run(s): x1.* is at 0.3500 V at the end of the history*} [dict get $result failure]]
} -result {{400 1600 6400} 1}

test history-run-error {a history that fails to run fails at once} -body {
    set ::holds {}
    proc broken {job} {
        regexp {hold (\S+) ps} [dict get $job label] -> hold
        lappend ::holds $hold
        dict create failure "deck.sp: ngspice exit 1"
    }
    list [lindex [history_runs broken] 0] $::holds
} -result {{failure {deck.sp: ngspice exit 1}} 400}

# A TABLE WHOSE HISTORY FAILS
# A made-up hold of 15 ps a move, shorter than the flop's delay, leaves it
# unsettled, so the table fails with the history named and no point runs
test history-table-fails {a table whose stimulus history does not reach its state fails, and runs no point} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set model [epsid::history::model $result]
    set arc [lindex [dict get $result arcs] 0]
    set saved [list $epsid::history::hold $epsid::history::tries]
    set epsid::history::hold 15e-12
    set epsid::history::tries 1
    try {
        set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context $arc fall $model]]] 0]
    } finally {
        lassign $saved epsid::history::hold epsid::history::tries
    }
    list [dict get $table state] [string match {the history of D=1 CLK=0 IQ=0 does not reach its state, after 1 run(s): *} \
        [dict get $table failure]] [epsid::tables::needed $table]
} -result {failed 1 {}}

# STARTING LINES OF A POINT
# A gate's point starts from the operating point, guided by .nodeset lines;
# a sequential cell's point needs its history's state
test history-start-gate {an INVx1 point deck holds .nodeset lines, no .ic, and runs without uic} -body {
    lassign [sim::discovered INVx1_ASAP7_75t_R] context result
    set arc [lindex [dict get $result arcs] 0]
    set table [epsid::nldm::new_table $context $arc rise [epsid::history::model $result]]
    set deck [dict get [epsid::nldm::point_job $context Y [lindex [dict get $table stimuli] 0] 20 1.44] deck]
    list [expr {[regexp -all -line {^\.nodeset } $deck] > 0}] [regexp -line {^\.ic } $deck] \
        [regexp -line {^tran \S+ \S+$} $deck] [dict exists [lindex [dict get $table stimuli] 0] history]
} -result {1 0 1 0}

test history-start-no-state {a point of a stimulus whose history has not run is refused} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set table [epsid::nldm::new_table $context [lindex [dict get $result arcs] 0] fall [epsid::history::model $result]]
    epsid::nldm::point_job $context QN [lindex [dict get $table stimuli] 0] 20 1.44
} -returnCodes error -result {the history of D=1 CLK=0 IQ=0 has not run}

test history-start-no-history {a stimulus of a cell with storage loops and no history request is refused} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    epsid::nldm::point_job $context QN [lindex [dict get [lindex [dict get $result arcs] 0] stimuli] 0] 20 1.44
} -returnCodes error -result {DFFHQNx2_ASAP7_75t_R has storage loops, so its points start from a history, which this stimulus lacks}

test history-search-no-state {a constraint search of a scenario whose history has not run is refused} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    set model [epsid::history::model $result]
    set arc [lindex [dict get $result constraints] 0]
    set scenario [epsid::constraint::scenario $model $result $arc [lindex [dict get $arc stimuli] 0] rise]
    dict set scenario seeds [epsid::constraint::seeds_for $context $model $scenario]
    dict set scenario history [epsid::constraint::history_request $context $model $scenario]
    epsid::constraint::search_job $context $scenario 5 5 0.0 25e-12
} -returnCodes error -match glob -result {the history of * has not run: DHLx1_ASAP7_75t_R *}

# SECOND SIMULATION
# The clock to QN fall of DFFHQNx2 at 320 ps and 0.18 fF, from the history's
# end state held for the operating point, against one run that holds the
# history's own moves and then the measured edge. Both take a 0.25 ps step.
proc inline_point {context stimulus history slew load} {
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set hold $epsid::history::hold
    set fast [epsid::trip::ramp $epsid::history::slew]
    set settle $epsid::history::settle
    set moves [dict get $history moves]
    set edge [expr {$settle + [llength $moves] * $hold + $epsid::nldm::settle}]
    set ramp [epsid::trip::ramp $slew]
    set stop [expr {$edge + $ramp + 600e-12}]
    set levels [dict get $history vector]
    set points {}
    foreach pin [dict get $context inputs] {
        dict set points $pin [list 0 [expr {[dict get $levels $pin] * $vdd}]]
    }
    set time $settle
    foreach move $moves {
        lassign $move pin level
        dict lappend points $pin $time [expr {[dict get $levels $pin] * $vdd}] [expr {$time + $fast}] [expr {$level * $vdd}]
        dict set levels $pin $level
        set time [expr {$time + $hold}]
    }
    set pin [dict get $stimulus input]
    dict lappend points $pin $edge [expr {[dict get $levels $pin] * $vdd}] [expr {$edge + $ramp}] [expr {(1 - [dict get $levels $pin]) * $vdd}]
    set sources [lmap pin [dict get $context inputs] {string cat "vin_$pin $pin 0 " [epsid::deck::pwl [dict get $points $pin]]}]
    set ic [epsid::deck::initial $netlist [epsid::structure::defined_levels $netlist [dict get $context structure] \
        [dict get $history vector] [dict get $history seeds]] $vdd]
    set label "DFFHQNx2 history and edge in one run"
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [join $sources \n] LOADS "cload QN 0 [expr {$load * 1e-15}]" IC $ic STEP 0.25e-12 \
        STOP [epsid::util::format_number $stop 9] \
        MEASURES "meas tran delay trig v(CLK) val=[expr {$vdd / 2}] td=[expr {$edge - 1e-12}] rise=1 targ v(QN) val=[expr {$vdd / 2}] td=[expr {$edge - 1e-12}] fall=1"]]
    set result [lindex [epsid::runner::run second [list [dict create deck $deck expect delay label $label]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    expr {[dict get $result values delay] * 1e12}
}

test history-second-simulation {DFFHQNx2 CLK to QN fall at 320 ps and 0.18 fF from the stored end state lies within 0.05 ps of one run through the history} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set model [epsid::history::model $result]
    set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context [lindex [dict get $result arcs] 0] fall $model]]] 0]
    set stimulus [lindex [dict get $table stimuli] 0]
    set job [epsid::nldm::point_job $context QN $stimulus 320 0.18 "" 1 1 0.25e-12]
    set point [lindex [epsid::runner::run second [list $job]] 0]
    set stored [lindex [epsid::nldm::point_value $job [dict get $point values]] 0]
    set inline [inline_point $context $stimulus [dict get $stimulus history] 320e-12 0.18]
    list [dict get $stimulus history moves] [expr {abs($stored - $inline) < 0.05}] [expr {$stored > 90 && $stored < 120}]
} -result {{{CLK 1} {D 0} {CLK 0} {CLK 1} {D 1} {CLK 0}} 1 1}

cleanupTests
