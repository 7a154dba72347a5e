package require epsid::util
package require epsid::discovery
package provide epsid::liberty 0.1

namespace eval epsid::liberty {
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

# Tables of a cell in the order they are written: outputs, their arcs, rise then fall
proc epsid::liberty::ordered_tables {discovery tables} {
    set result {}
    foreach pin [dict get $discovery outputs] {
        foreach arc [dict get $discovery arcs] {
            if {[dict get $arc pin] ne $pin} { continue }
            set key [epsid::discovery::arc_key $arc]
            foreach edge {rise fall} {
                if {[dict exists $tables $key $edge]} {
                    lappend result [dict get $tables $key $edge]
                }
            }
        }
    }
    return $result
}

# Yosys's ABC wants every table's index as long as its template's, so each
# table size gets its own template, with the index of its first table.
proc epsid::liberty::template_name {xs ys} {
    return delay_template_[llength $xs]x[llength $ys]
}

proc epsid::liberty::template_groups {cells} {
    set templates {}
    foreach cell $cells {
        foreach table [ordered_tables [dict get $cell discovery] [dict get $cell tables]] {
            set name [template_name [dict get $table xs] [dict get $table ys]]
            if {![dict exists $templates $name]} {
                dict set templates $name [list [dict get $table xs] [dict get $table ys]]
            }
        }
    }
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

# LIBRARY
# Cells are dicts of discovery, tables (arc key -> edge -> table) and
# capacitances. The header comes from our own conditions.
proc epsid::liberty::library {name conditions command cells} {
    variable root
    if {[llength $cells] == 0} {
        error "library $name has no cell"
    }
    set template [epsid::util::read_file [file join $root templates library.lib.tpl]]
    set text [string trimright [string map [list @NAME@ $name @VDD@ [dict get $conditions vdd] \
        @TEMP@ [dict get $conditions temp] @OPERATING@ [dict get $conditions operating] \
        @POWER@ [dict get $conditions power] @GROUND@ [dict get $conditions ground] @COMMAND@ $command \
        @TEMPLATES@ [template_groups $cells]] $template]]
    foreach cell $cells {
        append text \n [cell [dict get $cell discovery] [dict get $cell tables] [dict get $cell capacitances]]
    }
    append text \n "\}" \n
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
    foreach arc [dict get $discovery arcs] {
        set key [epsid::discovery::arc_key $arc]
        foreach edge {rise fall} {
            if {![dict exists $tables $key $edge]} { continue }
            set table [dict get $tables $key $edge]
            foreach {limit pin axis} [list transition [dict get $arc related_pin] xs load [dict get $arc pin] ys] {
                set last [lindex [dict get $table $axis] end]
                if {![dict exists $limits $limit $pin] || $last < [dict get $limits $limit $pin]} {
                    dict set limits $limit $pin $last
                }
            }
        }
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
        foreach arc [dict get $discovery arcs] {
            if {[dict get $arc pin] ne $pin} { continue }
            if {[llength [dict get $arc stimuli]] == 0} {
                error "arc [dict get $arc related_pin]->$pin of $cell has no stimulus"
            }
            set key [epsid::discovery::arc_key $arc]
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related_pin]\";" \
                "        timing_type : [dict get $arc timing_type];" \
                "        timing_sense : [dict get $arc timing_sense];"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            foreach edge {rise fall} {
                if {![dict exists $tables $key $edge]} { continue }
                set table [dict get $tables $key $edge]
                set template [template_name [dict get $table xs] [dict get $table ys]]
                lappend lines [table cell_$edge $template [dict get $table xs] [dict get $table ys] [dict get $table delays] 8]
                lappend lines [table ${edge}_transition $template [dict get $table xs] [dict get $table ys] [dict get $table transitions] 8]
            }
            lappend lines "      \}"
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
