source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::logic

# PURE HELPERS
test sense-positive {every edge kept} -body {
    epsid::discovery::sense_of {rise rise fall fall}
} -result positive_unate

test sense-negative {every edge inverted} -body {
    epsid::discovery::sense_of {rise fall fall rise}
} -result negative_unate

test sense-mixed-both-orders {one kept, one inverted, in either order} -body {
    list [epsid::discovery::sense_of {rise rise rise fall}] [epsid::discovery::sense_of {rise fall rise rise}]
} -result {non_unate non_unate}

test condition-all-sides {an arc toggling in every side state has no when} -body {
    epsid::discovery::condition [list {A 0} {A 1}] {A}
} -result {}

test condition-subset {one side state of two gives its literal} -body {
    epsid::discovery::condition [list {A 1 B 0} {A 1 B 1}] {A B}
} -result {A}

test condition-dont-care {a side input that never blocks the arc stays out of when} -body {
    set sides {}
    foreach se {0 1} {
        lappend sides [list D 1 SE $se SI 0] [list D 0 SE $se SI 1]
    }
    epsid::discovery::condition $sides {D SE SI}
} -result {(D & !SI) | (!D & SI)}

# Events as the sensitisation search records them
proc event {input side start outputEdge {kept 1}} {
    dict create input $input side $side start $start seeds {} output Q \
        input_edge [expr {$start ? "fall" : "rise"}] output_edge $outputEdge initial [expr {$outputEdge eq "fall"}] kept $kept
}

proc group_summary {groups variables} {
    lmap group $groups {
        lassign $group type sense members
        set sides [lsort -unique [lmap member $members {epsid::discovery::project [dict get $member side] $variables}]]
        list $type $sense [epsid::discovery::condition $sides $variables]
    }
}

test async-preset-and-clear {a set pin that lowers the output and raises it under reset is a clear and a preset} -body {
    set clear [event SETN {RESETN 1} 1 fall]
    set clearUnderReset [event SETN {RESETN 0} 1 fall]
    set preset [event SETN {RESETN 0} 0 rise]
    list [group_summary [epsid::discovery::async_groups [list $clear $clearUnderReset $preset]] RESETN] \
        [group_summary [epsid::discovery::async_groups [list $preset $clearUnderReset $clear]] RESETN]
} -result [lrepeat 2 {{preset positive_unate !RESETN} {clear positive_unate {}}}]

test async-reset-negative {a reset pin falling raises QN: a negative preset} -body {
    group_summary [epsid::discovery::async_groups [list [event RESETN {SETN 1} 1 rise]]] SETN
} -result {{preset negative_unate SETN}}

test one-edge-arc {sides that cause only a fall add a combinational_fall arc over every falling side} -body {
    set events [list [event CLK {ENA 1} 0 rise] [event CLK {ENA 1} 1 fall] [event CLK {ENA 0} 1 fall]]
    list [group_summary [epsid::discovery::combinational_groups $events ENA] ENA] \
        [group_summary [epsid::discovery::combinational_groups [lreverse $events] ENA] ENA]
} -result [lrepeat 2 {{combinational positive_unate {}} {combinational_fall positive_unate {}}}]

test one-edge-only {an input that only ever raises the output has a combinational_rise arc alone} -body {
    group_summary [epsid::discovery::combinational_groups [list [event A {B 1} 0 rise] [event A {B 0} 0 rise]] B] B
} -result {{combinational_rise positive_unate {}}}

test both-edges-everywhere {no one-edge arc where every side causes both edges} -body {
    set events [list [event A {B 1} 0 fall] [event A {B 1} 1 rise] [event A {B 0} 0 fall] [event A {B 0} 1 rise]]
    group_summary [epsid::discovery::combinational_groups $events B] B
} -result {{combinational negative_unate {}}}

# Rows sampled with the clock low, high and low again after each data vector
proc gating_rows {triples} {
    lmap level [concat {*}$triples] {dict create GCLK $level}
}

test gating-found {0 while the clock is low, the enable value while it is high} -body {
    set seen [epsid::discovery::gating_role {0 1 1 0} [gating_rows {{0 0 0} {0 1 0} {0 1 0} {0 0 0}}] GCLK]
    dict keys $seen
} -result {0 1}

test gating-high-while-low {an output high while the clock is low is no AND gate} -body {
    epsid::discovery::gating_role {0 1} [gating_rows {{1 0 1} {1 1 1}}] GCLK
} -result {}

test gating-constant {an output that never follows the enable is no gate} -body {
    epsid::discovery::gating_role {0 1} [gating_rows {{0 1 0} {0 1 0}}] GCLK
} -result {}

test gating-two-ways {one enable vector seen as 1 and as 0 is no gate} -body {
    epsid::discovery::gating_role {0 1 0} [gating_rows {{0 0 0} {0 1 0} {0 1 0}}] GCLK
} -result {}

test gating-short-rows {rows missing for a pulsed vector fail} -body {
    epsid::discovery::gating_role {0 1} [lrange [gating_rows {{0 0 0} {0 1 0}}] 0 end-1] GCLK
} -returnCodes error -match glob -result {*5 rows sampled for 2 pulsed vectors*}

test async-state-var {clear and preset by the state they force, and both asserted from the output} -body {
    set async [dict create pins [dict create RESETN {level 0 forced {QN 1}} SETN {level 0 forced {QN 0}}] \
        inactive {RESETN 1 SETN 1} both {QN 0}]
    epsid::discovery::async_state $async {QN IQN}
} -result {clear !RESETN preset !SETN clear_preset_var1 H clear_preset_var2 L}

test async-state-var-other-order {the pin order does not change the state group} -body {
    set async [dict create pins [dict create SETN {level 0 forced {QN 0}} RESETN {level 0 forced {QN 1}}] \
        inactive {SETN 1 RESETN 1} both {QN 1}]
    epsid::discovery::async_state $async {QN IQN}
} -result {preset !SETN clear !RESETN clear_preset_var1 L clear_preset_var2 H}

test stored-value-missing {no output showing the state fails} -body {
    epsid::discovery::stored_value {Y 1} {Y {CLK & IQ}}
} -returnCodes error -match glob -result {*no output shows the stored state*}

test gating-state-roles {ENA | SE: SE is the test pin by its scan name} -body {
    set role [dict create pin CLK data {ENA SE} table [dict create 0 {{GCLK 0}} 1 {{GCLK 1}} 2 {{GCLK 1}} 3 {{GCLK 1}}]]
    set state [epsid::discovery::gating_state $role GCLK]
    list [dict get $state gating] [dict get $state enable_pin] [dict get $state test_pin] [dict get $state enable]
} -result {latch_posedge_precontrol ENA SE !CLK}

test gating-state-no-scan-name {two enables with no scan name fail} -body {
    set role [dict create pin CLK data {A B} table [dict create 0 {{GCLK 0}} 1 {{GCLK 1}} 2 {{GCLK 1}} 3 {{GCLK 1}}]]
    epsid::discovery::gating_state $role GCLK
} -returnCodes error -match glob -result {*no single scan-enable name*}

test gating-state-and {an AND of two enables is no precontrol gate} -body {
    set role [dict create pin CLK data {ENA SE} table [dict create 0 {{GCLK 0}} 1 {{GCLK 0}} 2 {{GCLK 0}} 3 {{GCLK 1}}]]
    epsid::discovery::gating_state $role GCLK
} -returnCodes error -match glob -result {*not an OR of inputs*}

test gray-order {neighbouring vectors differ in one bit} -body {
    set codes [epsid::discovery::gray 3]
    set bad 0
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        set diff [expr {$a ^ $b}]
        if {$diff & ($diff - 1)} { incr bad }
    }
    list [llength [lsort -unique $codes]] $bad
} -result {8 0}

test level-limits {outputs within 10% of a rail read as levels, just past it they stop discovery} -body {
    list [epsid::discovery::level 0.631 0.7 deck out] [epsid::discovery::level 0.069 0.7 deck out] \
        [catch {epsid::discovery::level 0.629 0.7 deck out}] [catch {epsid::discovery::level 0.071 0.7 deck out}]
} -result {1 0 1 1}

test level-message {an unsettled output names the deck} -body {
    epsid::discovery::level 0.35 0.7 /path/deck.sp "output Y"
} -returnCodes error -match glob -result {*unsettled*/path/deck.sp}

# Rows are {output level} dicts sampled before the rising edge, after it and
# after the falling edge, for data vectors 0 and 1 in the order given.
proc edge_rows {triples} {
    lmap level [concat {*}$triples] {dict create Q $level}
}

test edge-rising {the output takes D at the rising edge} -body {
    lassign [epsid::discovery::edge_role {0 1 1 0} [edge_rows {{1 0 0} {0 1 1} {1 1 1} {1 0 0}}]] level table
    list $level [dict keys $table]
} -result {1 {0 1}}

test edge-falling {the output takes D at the falling edge} -body {
    lassign [epsid::discovery::edge_role {0 1 1 0} [edge_rows {{1 1 0} {0 0 1} {1 1 1} {1 1 0}}]] level table
    list $level [dict keys $table]
} -result {0 {0 1}}

test edge-two-ways {a vector captured as 1 once and as 0 later is no flop} -body {
    epsid::discovery::edge_role {0 1 1 0} [edge_rows {{1 0 0} {0 1 1} {1 0 0} {0 0 0}}]
} -result {}

test edge-both {an output moving at both edges is no flop} -body {
    epsid::discovery::edge_role {0 1} [edge_rows {{1 0 1} {1 1 0}}]
} -result {}

test edge-short-rows {rows missing for a pulsed vector fail} -body {
    epsid::discovery::edge_role {0 1} [lrange [edge_rows {{1 0 0} {0 1 1}}] 0 end-1]
} -returnCodes error -match glob -result {*5 rows sampled for 2 pulsed vectors*}

# FUNCTIONS AND ROLES FOUND BY SIMULATION
foreach {cell kind expected} {
    INVx1_ASAP7_75t_R combinational {Y {!A}}
    BUFx2_ASAP7_75t_R combinational {Y {A}}
    NAND2xp33_ASAP7_75t_R combinational {Y {!(A & B)}}
} {
    test function-$cell "truth table of $cell" -body {
        lassign [sim::discovered $cell] context result
        set same {}
        foreach {pin function} $expected {
            lappend same [epsid::logic::equal [dict get $result functions $pin] $function [dict get $result inputs]]
        }
        list [dict get $result kind] $same
    } -result [list $kind [lrepeat [expr {[llength $expected] / 2}] 1]]
}

test role-DFFHQNx2 {rising-edge flop, QN the inverse of the stored D} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    list [dict get $result kind] [dict get $result state] [dict get $result functions] [dict get $result clock_pins]
} -result {ff {clocked_on CLK next_state D} {QN IQN} CLK}

test role-DHLx1 {latch transparent while CLK is high} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    list [dict get $result kind] [dict get $result state] [dict get $result functions] [dict get $result clock_pins]
} -result {latch {enable CLK data_in D} {Q IQ} CLK}

# SDFLx1 is outside the release set. CLK is its first pin, so the truth-table
# deck lets it fall twice, both times capturing 0, and the table looks static.
# Its storage loop sends it to the role search, which finds the falling edge.
test role-SDFLx1-static-table {a flop whose truth-table deck shows no order still gets its clock role} -body {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] SDFLx1_ASAP7_75t_R]
    set structure [epsid::structure::analyse $netlist]
    set context [epsid::flow::context {kit asap7 corner tt vdd 0.70} [dict create netlist $netlist structure $structure]]
    set role [epsid::discovery::clock_role $context CLK]
    list [dict get [epsid::discovery::truth_table $context] sequential] [llength [dict get $structure loops]] \
        [dict get $role kind] [dict get $role level] [lindex [epsid::discovery::state_functions $role QN] 0]
} -result {0 1 ff 0 {(SE & SI) | (!SE & D)}}

# The stored state and the arc's own enabling level stay out of `when`
test when-DFFHQNx2-clock {one clock arc, no when} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type] \
            [dict get $arc timing_sense] [dict get $arc when]
    }
} -result {{QN CLK rising_edge non_unate {}}}

test when-DHLx1 {D to Q without the enable level, CLK to Q on the opening edge} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    lsort [lmap arc [dict get $result arcs] {
        list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc timing_type] \
            [dict get $arc timing_sense] [dict get $arc when]
    }]
} -result {{Q CLK rising_edge non_unate {}} {Q D combinational positive_unate {}}}

test discovery-deck-undefined-state {a discovery deck whose loop is left open by its seeds is refused} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    epsid::discovery::sequence_job $context [list {CLK 0 D 0} {CLK 0 D 1}] {} up "open loop"
} -returnCodes error -match glob -result {*has no defined level*}

# REPLAY OF EVERY STIMULUS
# Each stored stimulus is run again with other edge times and must move the
# output the way it was recorded.
proc replay {cell} {
    lassign [sim::discovered $cell] context result
    dict set context scale 1.7
    set jobs {}
    set wanted {}
    foreach arc [dict get $result arcs] {
        foreach stimulus [dict get $arc stimuli] {
            set input [dict get $stimulus input]
            set first [dict replace [dict get $stimulus side] $input [dict get $stimulus start]]
            set toggled [dict replace [dict get $stimulus side] $input [expr {![dict get $stimulus start]}]]
            lappend jobs [epsid::discovery::sequence_job $context [list $first $toggled] \
                [dict get $stimulus seeds] down "replay [dict get $arc related_pin]->[dict get $arc pin]"]
            lappend wanted [list [dict get $arc pin] [dict get $stimulus output_edge]]
        }
    }
    set failures {}
    foreach job $jobs values [epsid::runner::values replay [epsid::runner::run replay $jobs]] expected $wanted {
        lassign [epsid::discovery::levels_of $context $job $values] before after
        lassign $expected pin edge
        set moved [expr {[dict get $before $pin] != [dict get $after $pin]}]
        set rose [expr {[dict get $after $pin] == 1}]
        if {!$moved || ($edge eq "rise") != $rose} {
            lappend failures "[dict get $job label]: $pin [dict get $before $pin] -> [dict get $after $pin], recorded $edge"
        }
    }
    list [llength $jobs] $failures
}

foreach {cell count} {INVx1_ASAP7_75t_R 2 BUFx2_ASAP7_75t_R 2 NAND2xp33_ASAP7_75t_R 4 DFFHQNx2_ASAP7_75t_R 2 DHLx1_ASAP7_75t_R 4
                      DFFLQNx1_ASAP7_75t_R 2 ICGx1_ASAP7_75t_R 11 SDFHx1_ASAP7_75t_R 8 DFFASRHQNx1_ASAP7_75t_R 18} {
    test replay-$cell "every stimulus of $cell toggles again" -body {
        replay $cell
    } -result [list $count {}]
}

# Each constraint stimulus is its stored sequence, whose two compared rows must
# differ again with other edge times
proc replay_constraints {cell} {
    lassign [sim::discovered $cell] context result
    dict set context scale 1.7
    set jobs {}
    set compares {}
    foreach arc [dict get $result constraints] {
        foreach stimulus [dict get $arc stimuli] {
            lappend jobs [epsid::discovery::sequence_job $context [dict get $stimulus steps] \
                [dict get $stimulus seeds] down "replay [dict get $arc timing_type] [dict get $arc related_pin]->[dict get $arc pin]"]
            lappend compares [dict get $stimulus compare]
        }
    }
    set failures {}
    foreach job $jobs values [epsid::runner::values replay [epsid::runner::run replay $jobs]] compare $compares {
        set rows [epsid::discovery::levels_of $context $job $values]
        lassign $compare first second
        if {[lindex $rows $first] eq [lindex $rows $second]} {
            lappend failures "[dict get $job label]: rows $first and $second are both [lindex $rows $first]"
        }
    }
    list [llength $jobs] $failures
}

foreach {cell count} {DFFHQNx2_ASAP7_75t_R 4 DHLx1_ASAP7_75t_R 4 DFFLQNx1_ASAP7_75t_R 4 ICGx1_ASAP7_75t_R 11
                      SDFHx1_ASAP7_75t_R 20 DFFASRHQNx1_ASAP7_75t_R 32} {
    test replay-constraints-$cell "every constraint stimulus of $cell shows its pin again" -body {
        replay_constraints $cell
    } -result [list $count {}]
}

# JSON
test discovery-json-constraints {constraint arcs and their sequences come back from the file} -body {
    lassign [sim::discovered ICGx1_ASAP7_75t_R] context result
    set back [epsid::discovery::from_json [epsid::discovery::to_json $result]]
    list [expr {[dict get $back constraints] eq [dict get $result constraints]}] [dict get $back state]
} -result {1 {enable !CLK data_in {ENA | SE} clock_pin CLK out_pin GCLK gating latch_posedge_precontrol test_pin SE enable_pin ENA}}

test discovery-json-no-compare {a constraint stimulus without its compared steps fails} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set text [epsid::discovery::to_json $result]
    regsub {"compare"\s*:} $text {"kompare":} text
    epsid::discovery::from_json $text
} -returnCodes error -match glob -result {*constraint stimulus of DFFHQNx2_ASAP7_75t_R has no 'compare'*}

test discovery-json-three-compared {a constraint stimulus comparing three steps fails} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set text [epsid::discovery::to_json $result]
    regsub {("compare"\s*:\s*\[)} $text {\10,} text
    epsid::discovery::from_json $text
} -returnCodes error -match glob -result {*compares 3 steps, not two*}

test discovery-json-no-constraints {a file without the constraint list fails} -body {
    lassign [sim::discovered DFFHQNx2_ASAP7_75t_R] context result
    set text [epsid::discovery::to_json $result]
    regsub {"constraints"\s*:} $text {"constrains":} text
    epsid::discovery::from_json $text
} -returnCodes error -match glob -result {*discovery file has no 'constraints'*}

cleanupTests
