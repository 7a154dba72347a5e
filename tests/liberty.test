source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::libread
package require epsid::liberty
package require epsid::reference
package require epsid::nldm

proc coverage {name} {
    epsid::liberty::load_coverage [epsid::libread::parse_file [file join $::epsid_root tests cases liberty $name.lib]]
}

# LOAD COVERAGE
# The committed sample stands for the built library here, because signoff's
# rebuilt check holds the two equal in every CI run.
test coverage-sample-library {every table of the committed library starts at or below the smallest pin} -body {
    set path [file join $::epsid_root liberty epsid_tt_0p70v.lib]
    epsid::liberty::load_coverage [epsid::libread::parse_file $path]
} -result {}

# R4 at the second supply: the load index stays in fF below the nominal supply
test coverage-sample-0p40v {every table of the committed 0.40 V library starts at or below the smallest pin} -body {
    set path [file join $::epsid_root liberty epsid_tt_0p40v.lib]
    epsid::liberty::load_coverage [epsid::libread::parse_file $path]
} -result {}

# The slew index at 0.40 V is the nominal one times the reference ratio, to
# the five significant digits written: every index_1 of the committed library
# holds the seven scaled values, and a refined value between them
proc index_lines {path} {
    lmap {all values} [regexp -all -inline {index_1 \("([^"]*)"\)} [epsid::util::read_file $path]] {
        lmap value [split $values ,] {string trim $value}
    }
}

test slew-index-0p40v {each slew index of the 0.40 V library holds the nominal index times the ratio, as written} -body {
    set ratio [epsid::reference::scale asap7 tt 0.40]
    set scaled [lmap slew $epsid::nldm::slews {epsid::util::format_number [expr {$slew * $ratio}] 5}]
    set lines [index_lines [file join $::epsid_root liberty epsid_tt_0p40v.lib]]
    set missing 0
    foreach values $lines {
        foreach value $scaled {
            if {$value ni $values} { incr missing }
        }
    }
    list [expr {[llength $lines] > 10}] $missing [lindex $scaled 0] [lindex $scaled end]
} -result {1 0 20.728 1326.6}

test slew-index-0p40v-first {the 0.40 V index starts at the 0.70 V one times a ratio from 2 to 10, not at 5 ps} -body {
    set first [lindex [index_lines [file join $::epsid_root liberty epsid_tt_0p40v.lib]] 0 0]
    set nominal [lindex [index_lines [file join $::epsid_root liberty epsid_tt_0p70v.lib]] 0 0]
    list $nominal [expr {$first / $nominal > 2 && $first / $nominal < 10}]
} -result {5 1}

test coverage-just-above {a first load of 0.33 fF above a 0.32 fF pin is reported} -body {
    llength [coverage coverage_above]
} -result 1

test coverage-at-limit {a first load equal to the smallest pin passes} -body {
    coverage coverage_equal
} -result {}

test coverage-no-index {a table without index_2 fails} -body {
    coverage coverage_no_index
} -returnCodes error -match glob -result {*has no index_2*}

proc two_pins {first second} {
    epsid::libread::parse [string map [list @FIRST@ $first @SECOND@ $second] {library (two) {
  cell (ONE) {
    pin (A) {
      direction : input;
      capacitance : @FIRST@;
    }
    pin (B) {
      direction : input;
      capacitance : @SECOND@;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("5, 10");
          index_2 ("0.4, 1.0");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}}]
}

test coverage-smallest-both-orders {the smaller of two pins sets the limit, in either order} -body {
    list [llength [epsid::liberty::load_coverage [two_pins 0.32 0.5]]] \
        [llength [epsid::liberty::load_coverage [two_pins 0.5 0.32]]]
} -result {1 1}

proc limit_cell {firstLast secondLast} {
    set stimulus [dict create input A start 0 side {B 1} seeds {} input_edge rise output_edge fall]
    set arcs {}
    foreach related {A B} {
        lappend arcs [dict create pin Y related_pin $related timing_type combinational \
            timing_sense negative_unate when "" stimuli [list $stimulus]]
    }
    set tables {}
    foreach arc $arcs last [list $firstLast $secondLast] {
        dict set tables [epsid::discovery::arc_key $arc] fall [dict create xs {5 10} ys [list 0.18 $last] \
            delays {{1 2} {3 4}} transitions {{1 2} {3 4}}]
    }
    set discovery [dict create cell TWO power VDD ground VSS kind combinational inputs {A B} outputs Y \
        functions {Y {!A | !B}} clock_pins {} arcs $arcs]
    set text [epsid::liberty::cell $discovery $tables {A {rise 0.3 fall 0.3} B {rise 0.3 fall 0.3}}]
    regexp {max_capacitance : ([0-9.]+);} $text -> limit
    return $limit
}

test writer-max-capacitance {the smaller last load of two tables limits the output, in either order} -body {
    list [limit_cell 46.08 92.16] [limit_cell 92.16 46.08]
} -result {46.08 46.08}

# Tables are found by their arc, whatever the order of the arc list
proc timing_groups {arcs tables} {
    set discovery [dict create cell TWO power VDD ground VSS kind combinational inputs {A B} outputs Y \
        functions {Y {!A | !B}} clock_pins {} arcs $arcs]
    set text [epsid::liberty::cell $discovery $tables {A {rise 0.3 fall 0.3} B {rise 0.3 fall 0.3}}]
    set groups {}
    foreach part [lrange [split [string map [list "      timing () \{" \u0001] $text] \u0001] 1 end] {
        regexp {related_pin : "(\w)";} $part -> related
        dict set groups $related [string range $part 0 [string first "\n      \}" $part]]
    }
    return $groups
}

test writer-arc-order {arcs in either order get the same tables} -body {
    set stimulus [dict create input A start 0 side {B 1} seeds {} input_edge rise output_edge fall]
    set arcs {}
    set tables {}
    foreach related {A B} first {1 10} {
        set arc [dict create pin Y related_pin $related timing_type combinational \
            timing_sense negative_unate when "" stimuli [list $stimulus]]
        lappend arcs $arc
        dict set tables [epsid::discovery::arc_key $arc] fall [dict create xs {5 10} ys {0.18 0.72} \
            delays [list [list $first 2] {3 4}] transitions {{1 2} {3 4}}]
    }
    set forward [timing_groups $arcs $tables]
    set backward [timing_groups [lreverse $arcs] $tables]
    list [dict size $forward] [expr {[dict get $forward A] eq [dict get $backward A]}] \
        [expr {[dict get $forward B] eq [dict get $backward B]}] [expr {[dict get $forward A] ne [dict get $forward B]}]
} -result {2 1 1 1}

# WRITER
test writer-needs-stimulus {an arc without a stimulus is never written} -body {
    set discovery [dict create cell ONE power VDD ground VSS kind combinational inputs A outputs Y \
        functions {Y !A} clock_pins {} \
        arcs [list [dict create pin Y related_pin A timing_type combinational timing_sense negative_unate when "" stimuli {}]]]
    epsid::liberty::cell $discovery {} {A {rise 0.5 fall 0.5}}
} -returnCodes error -match glob -result {*no stimulus*}

test writer-trip-points {the header's thresholds follow epsid::trip} -setup {
    set saved $epsid::trip::shares
    set epsid::trip::shares {middle 0.4 lower 0.2 upper 0.8 band 0.1}
} -body {
    set discovery [dict create cell ONE power VDD ground VSS kind combinational inputs A outputs Y \
        functions {Y !A} clock_pins {} arcs {}]
    set text [epsid::liberty::library demo {vdd 0.70 temp 25 operating tt power VDD ground VSS} epsid \
        [list [dict create discovery $discovery tables {} capacitances {A {rise 0.5 fall 0.5}}]]]
    regexp -all -inline -line {^  \w+_threshold_pct_\w+ : \d+;$} $text
} -cleanup {
    set epsid::trip::shares $saved
} -result {{  input_threshold_pct_fall : 40;} {  input_threshold_pct_rise : 40;} {  output_threshold_pct_fall : 40;} {  output_threshold_pct_rise : 40;} {  slew_lower_threshold_pct_fall : 20;} {  slew_lower_threshold_pct_rise : 20;} {  slew_upper_threshold_pct_fall : 80;} {  slew_upper_threshold_pct_rise : 80;}}

# CONSTRAINT GROUPS
# A flop with a setup arc (two edges), a hold arc and a pulse width arc
proc constraint_cell {holdFall pulse} {
    set stimulus [dict create steps {{D 0 CLK 0}} seeds {} compare {1 3}]
    set arcs {}
    foreach {pin type} {D setup_rising D hold_rising CLK min_pulse_width} {
        lappend arcs [dict create pin $pin related_pin CLK timing_type $type timing_sense "" \
            when [expr {$type eq "setup_rising" ? "!SE" : ""}] stimuli [list $stimulus]]
    }
    set done [dict create state done xs {5 40} ys {5 40} values {{1 2} {3 4}}]
    set constraints {}
    foreach arc $arcs {
        set key [epsid::discovery::arc_key $arc]
        switch -- [dict get $arc timing_type] {
            setup_rising {
                dict set constraints $key rise [dict replace $done key $key edge rise]
                dict set constraints $key fall [dict replace $done key $key edge fall values {{5 6} {7 8}}]
            }
            hold_rising {
                dict set constraints $key rise [dict replace $done key $key edge rise]
                dict set constraints $key fall [dict replace $done key $key edge fall state $holdFall]
            }
            min_pulse_width {
                dict set constraints $key rise [dict replace $pulse key $key edge rise]
            }
        }
    }
    set discovery [dict create cell FLOP power VDD ground VSS kind ff inputs {CLK D} outputs {QN} \
        functions {QN IQN} clock_pins {CLK} state {clocked_on CLK next_state D} arcs {} constraints $arcs]
    list $discovery $constraints
}

test writer-constraints-1 {setup with both edges, hold and a one-index pulse width are written in their pins} -body {
    lassign [constraint_cell done [dict create state done xs {5 22.5 40} ys {0} values {{30} {31} {33}}]] discovery constraints
    set text [epsid::liberty::cell $discovery {} {CLK {rise 0.4 fall 0.4} D {rise 0.5 fall 0.5}} $constraints]
    set templates [epsid::liberty::template_groups [list [dict create discovery $discovery tables {} constraints $constraints]]]
    list [regexp -all {timing_type : (setup_rising|hold_rising|min_pulse_width);} $text] \
        [regexp {when : "!SE";\s+rise_constraint \(constraint_template_2x2\) \{\s+index_1 \("5, 40"\);\s+index_2 \("5, 40"\);\s+values \( \\\s+"1, 2", \\\s+"3, 4" \\} $text] \
        [regexp {rise_constraint \(mpw_constraint_template_3\) \{\s+index_1 \("5, 22.5, 40"\);\s+values \( \\\s+"30, 31, 33" \\} $text] \
        [regexp {lu_table_template \(mpw_constraint_template_3\) \{\s+variable_1 : constrained_pin_transition;\s+index_1} $templates] \
        [regexp {lu_table_template \(constraint_template_2x2\) \{\s+variable_1 : constrained_pin_transition;\s+variable_2 : related_pin_transition;} $templates]
} -result {3 1 1 1 1}

test writer-constraints-2 {an arc with a table that did not finish is left out whole} -body {
    lassign [constraint_cell failed [dict create state done xs {5 40} ys {0} values {{30} {33}}]] discovery constraints
    set text [epsid::liberty::cell $discovery {} {CLK {rise 0.4 fall 0.4} D {rise 0.5 fall 0.5}} $constraints]
    list [regexp -all {timing_type : hold_rising;} $text] [regexp -all {timing_type : setup_rising;} $text] \
        [regexp -all {timing_type : min_pulse_width;} $text]
} -result {0 1 1}

test writer-constraints-3 {a cell without constraints writes no constraint group} -body {
    lassign [constraint_cell done [dict create state done xs {5 40} ys {0} values {{30} {33}}]] discovery
    regexp {_constraint} [epsid::liberty::cell $discovery {} {CLK {rise 0.4 fall 0.4} D {rise 0.5 fall 0.5}}]
} -result 0

test writer-constraints-4 {a constraint arc without a stimulus is never written} -body {
    lassign [constraint_cell done [dict create state done xs {5 40} ys {0} values {{30} {33}}]] discovery constraints
    dict set discovery constraints [lmap arc [dict get $discovery constraints] {dict replace $arc stimuli {}}]
    epsid::liberty::cell $discovery {} {CLK {rise 0.4 fall 0.4} D {rise 0.5 fall 0.5}} $constraints
} -returnCodes error -match glob -result {*has no stimulus*}

# STARTING STATES
# Every delay deck of a sequential cell holds each node of each loop net at
# its history's end level for the operating point (.ic without uic). Every
# charge deck sets them with .ic and starts from them with uic.
proc defined_states {cell} {
    lassign [sim::discovered $cell] context result
    set netlist [dict get $context netlist]
    set model [epsid::history::model $result]
    set decks {}
    foreach arc [dict get $result arcs] {
        foreach edge {rise fall} {
            if {$edge ni [lmap stimulus [dict get $arc stimuli] {dict get $stimulus output_edge}]} { continue }
            set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context $arc $edge $model]]] 0]
            foreach stimulus [dict get $table stimuli] {
                lappend decks [list delay [dict get [epsid::nldm::point_job $context [dict get $arc pin] $stimulus 20 1.44] deck]]
            }
        }
    }
    foreach pin [dict get $context inputs] {
        set side {}
        foreach other [dict get $context inputs] {
            if {$other ne $pin} { dict set side $other 0 }
        }
        foreach state [epsid::discovery::variants $context [dict replace $side $pin 0]] {
            lappend decks [list charge [dict get [epsid::nldm::charge_job $context $pin $side 0 [dict get $state seeds]] deck]]
        }
    }
    set missing {}
    foreach item $decks {
        lassign $item kind deck
        set uic [regexp -line {^tran .* uic$} $deck]
        if {$kind eq "delay" && $uic} {
            lappend missing "uic in a delay deck"
        } elseif {$kind eq "charge" && !$uic} {
            lappend missing "no uic in a charge deck"
        }
        foreach loop [dict get $context structure loops] {
            foreach net [dict get $loop nodes] {
                foreach node [dict get $netlist net_nodes $net] {
                    if {![regexp -nocase -- "\\.ic v\\(x1\\.[string map {. \\.} $node]\\)=" $deck]} {
                        lappend missing $node
                    }
                }
            }
        }
    }
    list [llength $decks] [lsort -unique $missing]
}

test defined-states-DFFHQNx2 {flop decks set every loop node} -body {
    lindex [defined_states DFFHQNx2_ASAP7_75t_R] 1
} -result {}

test defined-states-DHLx1 {latch decks set every loop node} -body {
    lindex [defined_states DHLx1_ASAP7_75t_R] 1
} -result {}

test undefined-state {a deck whose loop is left open by its seeds is refused} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    epsid::nldm::charge_job $context CLK {D 0} 0 {}
} -returnCodes error -match glob -result {*has no defined level*}

# STATE GROUPS
test state-lines-async {clear and preset follow the named attributes, the vars unquoted} -body {
    epsid::liberty::state_lines {clear_preset_var2 L preset !SETN next_state D clear !RESETN clocked_on CLK clear_preset_var1 H} \
        {clocked_on next_state}
} -result {{      clocked_on : "CLK";} {      next_state : "D";} {      clear : "!RESETN";} {      preset : "!SETN";} {      clear_preset_var1 : H;} {      clear_preset_var2 : L;}}

proc gate {enable data} {
    dict create inputs {ENA SE CLK} state [dict create enable $enable data_in $data clock_pin CLK]
}

# Backslashes shown as | so that the expected text holds no line continuation
test statetable-precontrol {every data vector while CLK is low, hold while it is high} -body {
    string map {\\ |} [join [epsid::liberty::statetable [gate !CLK {ENA | SE}]] \n]
} -result {    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, |
               L L H : - : H, |
               L H L : - : H, |
               L H H : - : H, |
               H - - : - : N";
    }}

test statetable-high-enable {a latch open while CLK is high swaps the levels} -body {
    string map {\\ |} [join [lrange [epsid::liberty::statetable [gate CLK {ENA & !SE}]] 1 end-1] \n]
} -result {      table : "H L L : - : L, |
               H L H : - : L, |
               H H L : - : H, |
               H H H : - : L, |
               L - - : - : N";}

test statetable-bad-enable {an enable that is not a level of the clock fails} -body {
    epsid::liberty::statetable [gate {!CLK & ENA} {ENA | SE}]
} -returnCodes error -match glob -result {*is not a level of CLK*}

cleanupTests
