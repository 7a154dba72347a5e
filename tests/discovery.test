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

# FILE CHECK
# The nine cells' discovery.json as bin/epsid characterise (make lib in the
# main worktree at fcf4033) wrote them, each with its netlist.json less the
# devices, resistors, capacitors and cccs, which the check does not read.
set stored_cases [file join $::epsid_root tests cases discovery]

proc stored {cell} {
    set directory [file join $::stored_cases $cell]
    list [epsid::discovery::from_json [epsid::util::read_file [file join $directory discovery.json]]] \
        [epsid::netlist::from_json [epsid::util::read_file [file join $directory netlist.json]]]
}

# Problems of a stored file with top-level fields replaced
proc problems_with {cell args} {
    lassign [stored $cell] result netlist
    epsid::discovery::problems [dict replace $result {*}$args] $netlist
}

# Problems with fields of one arc replaced. Each arc is named by its related
# pin and timing type.
proc arc_problems {cell group related type args} {
    lassign [stored $cell] result netlist
    set arcs [lmap arc [dict get $result $group] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc timing_type] eq $type} {
            set arc [dict replace $arc {*}$args]
        }
        set arc
    }]
    epsid::discovery::problems [dict replace $result $group $arcs] $netlist
}

# Problems with fields of the first stimulus of one arc replaced
proc stimulus_problems {cell group related type args} {
    lassign [stored $cell] result netlist
    set arcs [lmap arc [dict get $result $group] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc timing_type] eq $type} {
            set stimuli [dict get $arc stimuli]
            dict set arc stimuli [lreplace $stimuli 0 0 [dict replace [lindex $stimuli 0] {*}$args]]
        }
        set arc
    }]
    epsid::discovery::problems [dict replace $result $group $arcs] $netlist
}

set stored_cells {BUFx2_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R
    ICGx1_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R SDFHx1_ASAP7_75t_R}

test check-nine-cells {the discovery files of the nine cells pass} -body {
    lmap cell $stored_cells {
        lassign [stored $cell] result netlist
        list $cell [epsid::discovery::problems $result $netlist]
    }
} -result [lmap cell $stored_cells {list $cell {}}]

test check-state-variables {IQN of a flop, IQ of a latch and CLK & IQ of a gate pass} -body {
    lmap cell {DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R} {
        lassign [stored $cell] result netlist
        list [dict get $result functions] [epsid::discovery::problems $result $netlist]
    }
} -result {{{QN IQN} {}} {{Q IQ} {}} {{GCLK {CLK & IQ}} {}}}

test check-function-unbalanced {a function that does not parse fails} -body {
    problems_with INVx1_ASAP7_75t_R functions {Y {!(A}}
} -match glob -result {{functions: Y is '!(A', which does not parse: *unbalanced*}}

test check-function-foreign-pin {a function over a pin the cell does not have fails} -body {
    problems_with INVx1_ASAP7_75t_R functions {Y B}
} -result {{functions: Y is 'B', which uses B, not among the inputs (A) of a combinational cell}}

test check-function-quote {a function carrying Liberty text fails before it reaches the library} -body {
    problems_with INVx1_ASAP7_75t_R functions [list Y {!A" ; bogus : "1}]
} -match glob -result {{functions: Y is '!A" ; bogus : "1', which does not parse: *unknown character '"'*}}

test check-function-against-arc {a function A against a negative-unate arc fails} -body {
    problems_with INVx1_ASAP7_75t_R functions {Y A}
} -result {{arcs: A->Y combinational negative_unate has the timing sense 'negative_unate', but the function of Y makes it positive_unate}}

test check-function-non-unate {an XOR function makes both NAND2 arcs non_unate} -body {
    problems_with NAND2xp33_ASAP7_75t_R functions {Y {A ^ B}}
} -result {{arcs: A->Y combinational negative_unate has the timing sense 'negative_unate', but the function of Y makes it non_unate} {arcs: B->Y combinational negative_unate has the timing sense 'negative_unate', but the function of Y makes it non_unate}}

test check-function-state-of-other-kind {IQ on a combinational cell and IQN on a clock gate fail} -body {
    list [problems_with INVx1_ASAP7_75t_R functions {Y IQ}] [problems_with ICGx1_ASAP7_75t_R functions {GCLK {CLK & !IQN}}]
} -result {{{functions: Y is 'IQ', which uses IQ, not among the inputs (A) of a combinational cell}} {{functions: GCLK is 'CLK & !IQN', which uses IQN, not among the inputs (ENA, SE, CLK) and the state variables of a clock_gating cell (IQ)}}}

test check-functions-per-output {an output without a function and a function of no output fail} -body {
    list [problems_with INVx1_ASAP7_75t_R functions {}] [problems_with INVx1_ASAP7_75t_R functions {Y !A Z A}]
} -result {{{functions: the output Y has none}} {{functions: 'Z' is no output of the netlist}}}

test check-power-name {a power pin that is no name, or the other rail, fails} -body {
    list [problems_with INVx1_ASAP7_75t_R power "VDD) \{ x"] [problems_with INVx1_ASAP7_75t_R power VSS] \
        [problems_with INVx1_ASAP7_75t_R ground VDD] [problems_with INVx1_ASAP7_75t_R cell INVx2_ASAP7_75t_R]
} -result [list [list "power: 'VDD) \{ x' is not a name"] {{power: 'VSS' is not VDD, the netlist's power rail}} \
    {{ground: 'VDD' is not VSS, the netlist's ground rail}} {{cell: 'INVx2_ASAP7_75t_R' is not INVx1_ASAP7_75t_R, the netlist's cell}}]

test check-names {a name may start with a letter or an underscore, not a digit} -body {
    list [problems_with INVx1_ASAP7_75t_R corner _tt] [problems_with INVx1_ASAP7_75t_R corner 1tt]
} -result {{} {{corner: '1tt' is not a name}}}

test check-ports {an extra output, a missing input and a repeated input fail} -body {
    list [problems_with INVx1_ASAP7_75t_R outputs {Y Z}] [problems_with INVx1_ASAP7_75t_R inputs {}] \
        [problems_with INVx1_ASAP7_75t_R inputs {A A}]
} -result {{{outputs: Z is no output of the netlist}} {{inputs: the netlist's input A is missing}} {{inputs: A is listed twice}}}

test check-vdd-limits {a supply of three decimals passes, four or none above 0 fail} -body {
    list [problems_with INVx1_ASAP7_75t_R vdd 0.704] [problems_with INVx1_ASAP7_75t_R vdd 0.7041] \
        [problems_with INVx1_ASAP7_75t_R vdd 0] [problems_with INVx1_ASAP7_75t_R vdd 7e-1]
} -result {{} {{vdd: '0.7041' has more than 3 decimals}} {{vdd: '0' is not above 0}} {{vdd: '7e-1' is not a plain decimal number}}}

test check-kind {a kind discovery never writes fails} -body {
    problems_with INVx1_ASAP7_75t_R kind nokit_kind
} -result {{kind: 'nokit_kind' is not one of combinational, ff, latch, clock_gating}}

test check-clock-count {one clock pin for a flop, none for a gate of logic; one past either fails} -body {
    list [problems_with DFFHQNx2_ASAP7_75t_R clock_pins {CLK D}] [problems_with DFFHQNx2_ASAP7_75t_R clock_pins {}] \
        [problems_with INVx1_ASAP7_75t_R clock_pins A] [problems_with DFFHQNx2_ASAP7_75t_R clock_pins QN]
} -match glob -result {{{clock_pins: holds 2 pins, where a ff cell has 1} *} {{clock_pins: holds 0 pins, where a ff cell has 1} *} {{clock_pins: holds 1 pins, where a combinational cell has 0}} {{clock_pins: QN is no input of the netlist} *}}

test check-state-fields {a state group holds exactly the fields of its kind} -body {
    lassign [stored DFFASRHQNx1_ASAP7_75t_R] result
    set state [dict get $result state]
    list [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace $state enable CLK]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict remove $state next_state]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict remove $state preset]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict remove $state clear_preset_var2]] \
        [problems_with INVx1_ASAP7_75t_R state {clocked_on A next_state A}] \
        [problems_with DHLx1_ASAP7_75t_R state x]
} -result {{{state: 'enable' is not a field of a ff cell}} {{state: next_state is missing}} {{state: clear_preset_var1 without both clear and preset} {state: clear_preset_var2 without both clear and preset}} {{state: clear_preset_var1 and clear_preset_var2 come together}} {{state: a combinational cell has no state group}} {{state: 'x' is not a set of fields}}}

test check-state-values {the clear and preset value, the clock expression and the gate's pins are checked} -body {
    lassign [stored DFFASRHQNx1_ASAP7_75t_R] result
    set flop [dict get $result state]
    lassign [stored ICGx1_ASAP7_75t_R] result
    set gate [dict get $result state]
    list [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace $flop clear_preset_var1 N]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace $flop clear_preset_var1 0]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace $flop next_state {D &}]] \
        [problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace $flop clocked_on D]] \
        [problems_with ICGx1_ASAP7_75t_R state [dict remove $gate test_pin]] \
        [problems_with ICGx1_ASAP7_75t_R state [dict replace $gate out_pin CLK]]
} -match glob -result {{} {{state: clear_preset_var1 is '0', not one of L, H, N, T, X}} {{state: next_state is 'D &', which does not parse: *}} {{state: clocked_on is 'D', which is not over the clock pin CLK alone}} {{state: a latch_posedge_precontrol gate needs a test_pin}} {{state: out_pin is 'CLK', which is not an output}}}

test check-latch-data-sense {a latch's D to Q arc goes through data_in into IQ, and a wrong sense fails} -body {
    list [arc_problems DHLx1_ASAP7_75t_R arcs D combinational timing_sense negative_unate] \
        [problems_with DHLx1_ASAP7_75t_R state {enable CLK data_in !D}] \
        [problems_with DHLx1_ASAP7_75t_R functions {Q IQN}]
} -result [list {{arcs: D->Q combinational negative_unate has the timing sense 'negative_unate', but the function of Q makes it positive_unate}} \
    {{arcs: D->Q combinational positive_unate has the timing sense 'positive_unate', but the function of Q makes it negative_unate}} \
    {{arcs: D->Q combinational positive_unate has the timing sense 'positive_unate', but the function of Q makes it negative_unate}}]

test check-clear-sense {the asynchronous arcs go through clear, preset and both asserted} -body {
    list [arc_problems DFFASRHQNx1_ASAP7_75t_R arcs SETN clear timing_sense negative_unate] \
        [arc_problems DFFASRHQNx1_ASAP7_75t_R arcs RESETN preset timing_sense positive_unate] \
        [arc_problems DFFASRHQNx1_ASAP7_75t_R arcs SETN preset timing_sense negative_unate]
} -result {{{arcs: SETN->QN clear negative_unate has the timing sense 'negative_unate', but the function of QN makes it positive_unate}} {{arcs: RESETN->QN preset positive_unate when SETN has the timing sense 'positive_unate', but the function of QN makes it negative_unate}} {{arcs: SETN->QN preset negative_unate when !RESETN has the timing sense 'negative_unate', but the function of QN makes it positive_unate}}}

# With both asserted IQ is 1 (H). Under L, SETN rising with RESETN low leaves
# IQ at 0 and QN never rises.
test check-both-asserted {the preset arc under reset depends on clear_preset_var1} -body {
    lassign [stored DFFASRHQNx1_ASAP7_75t_R] result
    problems_with DFFASRHQNx1_ASAP7_75t_R state [dict replace [dict get $result state] clear_preset_var1 L clear_preset_var2 H]
} -result {{arcs: SETN->QN preset positive_unate when !RESETN: the function of QN never rises with SETN where its when holds}}

test check-edge-sense {an edge arc must be non_unate in either direction, and come from the clock} -body {
    list [arc_problems DFFHQNx2_ASAP7_75t_R arcs CLK rising_edge timing_sense positive_unate] \
        [arc_problems DFFHQNx2_ASAP7_75t_R arcs CLK rising_edge timing_sense negative_unate] \
        [arc_problems DHLx1_ASAP7_75t_R arcs D combinational timing_type rising_edge timing_sense non_unate]
} -result {{{arcs: CLK->QN rising_edge positive_unate has the timing sense 'positive_unate', where an edge arc is non_unate}} {{arcs: CLK->QN rising_edge negative_unate has the timing sense 'negative_unate', where an edge arc is non_unate}} {{arcs: D->Q rising_edge non_unate is an edge arc from D, which is not the clock pin}}}

test check-edge-level {an edge arc must be of the edge that the flop's clock or the latch's enable gives} -body {
    list [arc_problems DFFHQNx2_ASAP7_75t_R arcs CLK rising_edge timing_type falling_edge] \
        [arc_problems DFFLQNx1_ASAP7_75t_R arcs CLK falling_edge timing_type rising_edge] \
        [arc_problems DHLx1_ASAP7_75t_R arcs CLK rising_edge timing_type falling_edge] \
        [arc_problems DFFLQNx1_ASAP7_75t_R arcs CLK falling_edge]
} -result {{{arcs: CLK->QN falling_edge non_unate is a falling_edge arc, where the state group's clock gives rising_edge}} {{arcs: CLK->QN rising_edge non_unate is a rising_edge arc, where the state group's clock gives falling_edge}} {{arcs: CLK->Q falling_edge non_unate is a falling_edge arc, where the state group's clock gives rising_edge}} {}}

test check-when {a when that blocks the arc, never holds, does not parse or uses the related pin fails} -body {
    list [arc_problems NAND2xp33_ASAP7_75t_R arcs A combinational when B] \
        [arc_problems NAND2xp33_ASAP7_75t_R arcs A combinational when !B] \
        [arc_problems NAND2xp33_ASAP7_75t_R arcs A combinational when {B & !B}] \
        [arc_problems NAND2xp33_ASAP7_75t_R arcs A combinational when {B &}] \
        [arc_problems NAND2xp33_ASAP7_75t_R arcs A combinational when A]
} -match glob -result {{} {{arcs: A->Y combinational negative_unate when !B has a stimulus whose side B=1 is outside its when}} {{arcs: A->Y combinational negative_unate when B & !B: when is 'B & !B', which is never true}} {{arcs: A->Y combinational negative_unate when B &: when is 'B &', which does not parse: *}} {{arcs: A->Y combinational negative_unate when A: when is 'A', which uses its own A}}}

test check-when-blocks {a when under which the output never moves fails} -body {
    lassign [stored NAND2xp33_ASAP7_75t_R] result netlist
    set arcs [lmap arc [dict get $result arcs] {
        if {[dict get $arc related_pin] eq "A"} {
            set arc [dict replace $arc when !B stimuli [list [dict create input A start 0 side {B 0} seeds {} \
                input_edge rise output_edge fall]]]
        }
        set arc
    }]
    epsid::discovery::problems [dict replace $result arcs $arcs] $netlist
} -result {{arcs: A->Y combinational negative_unate when !B: the function of Y never moves with A where its when holds}}

# With the gate's latch open while CLK is low, GCLK = !CLK & IQ falls as CLK
# rises and rises as CLK falls
test check-one-edge {a combinational_fall arc counts falling outputs only, and its stimuli fall} -body {
    list [stimulus_problems ICGx1_ASAP7_75t_R arcs CLK combinational_fall output_edge rise] \
        [problems_with ICGx1_ASAP7_75t_R functions {GCLK {!CLK & IQ}}]
} -result {{{arcs: CLK->GCLK combinational_fall positive_unate has a stimulus whose output_edge is 'rise', where a combinational_fall arc has fall only}} {{arcs: CLK->GCLK combinational positive_unate has the timing sense 'positive_unate', but the function of GCLK makes it negative_unate} {arcs: CLK->GCLK combinational_fall positive_unate has the timing sense 'positive_unate', but the function of GCLK makes it negative_unate}}}

test check-delay-types {a three-state or check type on a delay arc fails} -body {
    list [arc_problems INVx1_ASAP7_75t_R arcs A combinational timing_type three_state_enable] \
        [arc_problems INVx1_ASAP7_75t_R arcs A combinational timing_type setup_rising]
} -result {{{arcs: A->Y three_state_enable negative_unate has the timing type 'three_state_enable', which discovery never writes}} {{arcs: A->Y setup_rising negative_unate has the timing type 'setup_rising', which is no delay type}}}

test check-arc-pins {a delay arc runs from an input to an output, a constraint between inputs} -body {
    list [arc_problems INVx1_ASAP7_75t_R arcs A combinational pin A] \
        [arc_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising pin QN] \
        [arc_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising timing_sense positive_unate]
} -result {{{arcs: A->A combinational negative_unate has the pin 'A', which is no output of the cell}} {{constraints: CLK->QN setup_rising has the pin 'QN', which is no input of the cell}} {{constraints: CLK->D setup_rising positive_unate has the timing sense 'positive_unate', where a constraint has none}}}

test check-delay-stimulus {a stimulus toggles its related pin from a full side state and known seeds} -body {
    list [stimulus_problems NAND2xp33_ASAP7_75t_R arcs A combinational input B] \
        [stimulus_problems NAND2xp33_ASAP7_75t_R arcs A combinational side {}] \
        [stimulus_problems NAND2xp33_ASAP7_75t_R arcs A combinational side {B 1 C 0}] \
        [stimulus_problems NAND2xp33_ASAP7_75t_R arcs A combinational side {B 2}] \
        [stimulus_problems NAND2xp33_ASAP7_75t_R arcs A combinational input_edge fall] \
        [stimulus_problems DHLx1_ASAP7_75t_R arcs CLK rising_edge seeds {nokit_node 1}] \
        [stimulus_problems DHLx1_ASAP7_75t_R arcs CLK rising_edge seeds {N_7_1 2}]
} -result {{{arcs: A->Y combinational negative_unate has a stimulus that toggles 'B', not its related_pin}} {{arcs: A->Y combinational negative_unate has a stimulus whose side leaves B unset}} {{arcs: A->Y combinational negative_unate has a stimulus whose side sets 'C', which is not another input}} {{arcs: A->Y combinational negative_unate has a stimulus that sets B to '2', not 0 or 1}} {{arcs: A->Y combinational negative_unate has a stimulus whose input_edge 'fall' does not start at 0}} {{arcs: CLK->Q rising_edge non_unate has a stimulus whose seeds sets 'nokit_node', which is not a net of the netlist}} {{arcs: CLK->Q rising_edge non_unate has a stimulus that sets N_7_1 to '2', not 0 or 1}}}

test check-compare-limits {two compared steps in order and inside the sequence; one past each limit fails} -body {
    lmap compare {{1 3} {1 4} {0 3} {3 1} {1 1} {1 3 0} {1} {-1 3}} {
        stimulus_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising compare $compare
    }
} -result {{} {{constraints: CLK->D setup_rising has a stimulus that compares step '4' of 4}} {} {{constraints: CLK->D setup_rising has a stimulus that compares step 3 with the step 1 before or at it}} {{constraints: CLK->D setup_rising has a stimulus that compares step 1 with the step 1 before or at it}} {{constraints: CLK->D setup_rising has a stimulus that compares 3 steps, not two}} {{constraints: CLK->D setup_rising has a stimulus that compares 1 steps, not two}} {{constraints: CLK->D setup_rising has a stimulus that compares step '-1' of 4}}}

test check-sequence-steps {every step of a constraint sequence sets every input to 0 or 1} -body {
    list [stimulus_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising steps {{D 0 CLK 0} {D 0 CLK 1} {D 1} {D 1 CLK 1}}] \
        [stimulus_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising steps {{D 0 CLK 0} {D 0 CLK 0.5} {D 1 CLK 0} {D 1 CLK 1}}] \
        [stimulus_problems DFFHQNx2_ASAP7_75t_R constraints CLK setup_rising steps "\{"]
} -result [list {{constraints: CLK->D setup_rising has a stimulus whose step leaves CLK unset}} \
    {{constraints: CLK->D setup_rising has a stimulus that sets CLK to '0.5', not 0 or 1}} \
    [list "constraints: CLK->D setup_rising has a stimulus whose steps '\{' are not a list"]]

test check-garbled-types {garbled fields give problems that name them, and no error} -body {
    set cell INVx1_ASAP7_75t_R
    lassign [stored $cell] result netlist
    set arc [lindex [dict get $result arcs] 0]
    set cases [list [list outputs "\{Y"] [list functions x] [list arcs word] [list arcs "\{"] \
        [list arcs [list [dict replace $arc stimuli word]]] [list arcs [list [dict remove $arc when]]] \
        [list arcs [list [dict replace $arc stimuli "\{"]]] [list arcs [list [dict replace $arc stimuli {}]]] \
        [list clock_pins "\{"] [list inputs {{A B}}]]
    set found [lmap change $cases {
        list [catch {epsid::discovery::problems [dict replace $result {*}$change] $netlist} problems] $problems
    }]
    lappend found [list [catch {epsid::discovery::problems "\{" $netlist} problems] $problems] \
        [list [catch {epsid::discovery::problems $result [dict replace $netlist rails x]} problems] $problems] \
        [list [catch {epsid::discovery::problems [dict remove $result arcs] $netlist} problems] $problems]
} -result [list [list 0 [list "outputs: '\{Y' is not a list"]] {0 {{functions: 'x' is not a set of output functions}}} \
    {0 {{arcs: item 1 is 'word', not a set of fields}}} [list 0 [list "arcs: '\{' is not a list"]] \
    {0 {{arcs: A->Y combinational negative_unate has a stimulus 'word' that is not a set of fields}}} {0 {{arcs: item 1 has no when}}} \
    [list 0 [list "arcs: A->Y combinational negative_unate has the stimuli '\{', which is not a list"]] \
    {0 {{arcs: A->Y combinational negative_unate has no stimulus}}} [list 0 [list "clock_pins: '\{' is not a list"]] \
    {0 {{inputs: 'A B' is not a name} {inputs: the netlist's input A is missing}}} \
    [list 0 [list "the discovery result '\{' is not a set of fields"]] {0 {{discovery check stopped: missing value to go with key}}} \
    {0 {{arcs: missing}}}]

test check-two-arcs {an arc given twice fails} -body {
    lassign [stored INVx1_ASAP7_75t_R] result netlist
    set arc [lindex [dict get $result arcs] 0]
    epsid::discovery::problems [dict replace $result arcs [list $arc $arc]] $netlist
} -result {{arcs: two arcs A->Y combinational negative_unate}}

# JSON READER
proc stored_text {cell} {
    epsid::util::read_file [file join $::stored_cases $cell discovery.json]
}

test discovery-json-round-trip {a stored file reads back into the text it came from} -body {
    set text [stored_text DFFASRHQNx1_ASAP7_75t_R]
    expr {"[epsid::discovery::to_json [epsid::discovery::from_json $text]]\n" eq $text}
} -result 1

test discovery-json-bare-arc {an arc that is a bare word reads and is then named by the check} -body {
    set text [stored_text INVx1_ASAP7_75t_R]
    regsub {"arcs"\s*:\s*\[} $text {"arcs": ["word", } text
    lassign [stored INVx1_ASAP7_75t_R] - netlist
    epsid::discovery::problems [epsid::discovery::from_json $text] $netlist
} -result {{arcs: item 1 is 'word', not a set of fields}}

test discovery-json-no-compare {a constraint stimulus without its compared steps fails the check} -body {
    set text [stored_text DFFHQNx2_ASAP7_75t_R]
    regsub {"compare"\s*:} $text {"kompare":} text
    lassign [stored DFFHQNx2_ASAP7_75t_R] - netlist
    epsid::discovery::problems [epsid::discovery::from_json $text] $netlist
} -result {{constraints: CLK->D setup_rising has a stimulus without compare}}

test discovery-json-three-compared {a constraint stimulus comparing three steps fails the check} -body {
    set text [stored_text DFFHQNx2_ASAP7_75t_R]
    regsub {("compare"\s*:\s*\[)} $text {\10,} text
    lassign [stored DFFHQNx2_ASAP7_75t_R] - netlist
    epsid::discovery::problems [epsid::discovery::from_json $text] $netlist
} -result {{constraints: CLK->D setup_rising has a stimulus that compares 3 steps, not two}}

test discovery-json-no-constraints {a file without the constraint list fails to read} -body {
    set text [stored_text DFFHQNx2_ASAP7_75t_R]
    regsub {"constraints"\s*:} $text {"constrains":} text
    epsid::discovery::from_json $text
} -returnCodes error -result {discovery file has no 'constraints'}

cleanupTests
