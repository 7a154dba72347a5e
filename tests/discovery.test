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

foreach {cell count} {INVx1_ASAP7_75t_R 2 BUFx2_ASAP7_75t_R 2 NAND2xp33_ASAP7_75t_R 4 DFFHQNx2_ASAP7_75t_R 2 DHLx1_ASAP7_75t_R 4} {
    test replay-$cell "every stimulus of $cell toggles again" -body {
        replay $cell
    } -result [list $count {}]
}

cleanupTests
