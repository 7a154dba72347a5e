package require epsid::util
package provide epsid::liberty 0.1

namespace eval epsid::liberty {
    variable templates {}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc epsid::liberty::number {value} {
    format %.5g $value
}

proc epsid::liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc epsid::liberty::table {name template xs ys rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([quoted_list $xs]);"
    lappend lines "$pad  index_2 ([quoted_list $ys]);"
    set rowText [lmap row $rows {quoted_list $row}]
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rowText] - 1}]
    set index 0
    foreach text $rowText {
        lappend lines "$pad    $text[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    join $lines \n
}

# Yosys's ABC wants every table's index as long as its template's, so each
# table size gets its own template.
proc epsid::liberty::template_name {xs ys} {
    variable templates
    set name delay_template_[llength $xs]x[llength $ys]
    if {![dict exists $templates $name]} {
        dict set templates $name [list $xs $ys]
    }
    return $name
}

proc epsid::liberty::reset {} {
    variable templates
    set templates {}
}

proc epsid::liberty::template_groups {} {
    variable templates
    set lines {}
    foreach name [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $name] xs ys
        lappend lines "  lu_table_template ($name) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([quoted_list $xs]);" \
            "    index_2 ([quoted_list $ys]);" "  \}"
    }
    join $lines \n
}

# Library header from our own conditions
proc epsid::liberty::header {name conditions command} {
    set vdd [dict get $conditions vdd]
    set temp [dict get $conditions temp]
    set operating [dict get $conditions operating]
    set power [dict get $conditions power]
    set ground [dict get $conditions ground]
    set template [epsid::util::read_file [file join $::epsid::liberty::root templates library.lib.tpl]]
    string trimright [string map [list @NAME@ $name @VDD@ $vdd @TEMP@ $temp @OPERATING@ $operating \
        @POWER@ $power @GROUND@ $ground @COMMAND@ $command \
        @TEMPLATES@ [template_groups]] $template]
}

proc epsid::liberty::cell {discovery tables capacitances} {
    set cell [dict get $discovery cell]
    set power [dict get $discovery power]
    set ground [dict get $discovery ground]
    set lines [list "  cell ($cell) \{"]
    lappend lines "    pg_pin ($power) \{" "      pg_type : primary_power;" "      voltage_name : \"$power\";" "    \}"
    lappend lines "    pg_pin ($ground) \{" "      pg_type : primary_ground;" "      voltage_name : \"$ground\";" "    \}"

    switch -- [dict get $discovery kind] {
        ff {
            lappend lines "    ff (IQ,IQN) \{" \
                "      clocked_on : \"[dict get $discovery state clocked_on]\";" \
                "      next_state : \"[dict get $discovery state next_state]\";" "    \}"
        }
        latch {
            lappend lines "    latch (IQ,IQN) \{" \
                "      enable : \"[dict get $discovery state enable]\";" \
                "      data_in : \"[dict get $discovery state data_in]\";" "    \}"
        }
    }

    # table limits: the smallest last index over the tables a pin is part of
    set limits {}
    set index 0
    foreach arc [dict get $discovery arcs] {
        foreach edge {rise fall} {
            if {![dict exists $tables $index $edge]} { continue }
            set table [dict get $tables $index $edge]
            foreach {key pin axis} [list transition [dict get $arc related_pin] xs load [dict get $arc pin] ys] {
                set last [lindex [dict get $table $axis] end]
                if {![dict exists $limits $key $pin] || $last < [dict get $limits $key $pin]} {
                    dict set limits $key $pin $last
                }
            }
        }
        incr index
    }

    foreach pin [dict get $discovery inputs] {
        set rise [dict get $capacitances $pin rise]
        set fall [dict get $capacitances $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin in [dict get $discovery clock_pins]} {
            lappend lines "      clock : true;"
        }
        lappend lines "      related_power_pin : $power;" "      related_ground_pin : $ground;" \
            "      capacitance : [number [expr {max($rise, $fall)}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];"
        if {[dict exists $limits transition $pin]} {
            lappend lines "      max_transition : [number [dict get $limits transition $pin]];"
        }
        lappend lines "    \}"
    }

    foreach pin [dict get $discovery outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;" \
            "      function : \"[dict get $discovery functions $pin]\";" \
            "      related_power_pin : $power;" "      related_ground_pin : $ground;"
        if {[dict exists $limits load $pin]} {
            lappend lines "      max_capacitance : [number [dict get $limits load $pin]];"
        }
        set index 0
        foreach arc [dict get $discovery arcs] {
            if {[dict get $arc pin] eq $pin} {
                if {[llength [dict get $arc stimuli]] == 0} {
                    error "arc [dict get $arc related_pin]->$pin of $cell has no stimulus"
                }
                lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related_pin]\";" \
                    "        timing_type : [dict get $arc timing_type];" \
                    "        timing_sense : [dict get $arc timing_sense];"
                if {[dict get $arc when] ne ""} {
                    lappend lines "        when : \"[dict get $arc when]\";"
                }
                foreach edge {rise fall} {
                    if {![dict exists $tables $index $edge]} { continue }
                    set table [dict get $tables $index $edge]
                    set template [template_name [dict get $table xs] [dict get $table ys]]
                    lappend lines [table cell_$edge $template [dict get $table xs] [dict get $table ys] [dict get $table delays] 8]
                    lappend lines [table ${edge}_transition $template [dict get $table xs] [dict get $table ys] [dict get $table transitions] 8]
                }
                lappend lines "      \}"
            }
            incr index
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    join $lines \n
}

# LOAD COVERAGE
# Every table must start at or below the smallest input capacitance of the
# library, so that a fanout of one is never extrapolated.
proc epsid::liberty::load_coverage {tree} {
    package require epsid::libread
    set smallest ""
    set firsts {}
    foreach cell [epsid::libread::groups $tree cell] {
        set name [epsid::libread::node_name $cell]
        foreach pin [epsid::libread::groups $cell pin] {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set value [epsid::libread::attribute $pin $key]
                if {$value ne "" && ($smallest eq "" || $value < $smallest)} {
                    set smallest $value
                }
            }
            foreach timing [epsid::libread::groups $pin timing] {
                foreach table [epsid::libread::groups $timing] {
                    set index [lindex [epsid::libread::complex $table index_2] 0]
                    if {$index eq ""} {
                        error "table [epsid::libread::node_type $table] of $name has no index_2"
                    }
                    set first [lindex [split [string trim [lindex $index 0] \"] ,] 0]
                    lappend firsts [list $name [epsid::libread::node_type $table] [string trim $first]]
                }
            }
        }
    }
    if {$smallest eq "" || [llength $firsts] == 0} {
        error "library has no input capacitance or no timing table"
    }
    set problems {}
    foreach entry $firsts {
        lassign $entry name table first
        if {$first > $smallest} {
            lappend problems "$name $table starts at $first fF, above the smallest input capacitance $smallest fF"
        }
    }
    return $problems
}
