package require epsid::util
package require epsid::trip
package require epsid::timing
package require epsid::discovery
package require epsid::logic
package provide epsid::liberty 0.1

namespace eval epsid::liberty {
    variable digits 5   ;# significant digits of every number written
}

# TABLES
proc epsid::liberty::quoted_list {values} {
    variable digits
    return "\"[join [lmap value $values {epsid::util::format_number $value $digits}] {, }]\""
}

# One index when ys is empty
proc epsid::liberty::table {name template xs ys rows indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 ([quoted_list $xs]);"
    if {[llength $ys] > 0} {
        lappend lines "$pad  index_2 ([quoted_list $ys]);"
        set rowText [lmap row $rows {quoted_list $row}]
    } else {
        set rowText [list [quoted_list [lmap row $rows {lindex $row 0}]]]
    }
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

# Delay tables in written order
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

# TEMPLATES
# Yosys's ABC wants every index as long as its template's, so each table size
# gets its own template, with the index of its first table.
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
    set constraintTemplates {}
    foreach cell $cells {
        foreach table [written_constraints [dict get $cell discovery] [constraints_of $cell]] {
            lassign [constraint_template $table] name xs ys
            if {![dict exists $constraintTemplates $name]} {
                dict set constraintTemplates $name [list $xs $ys]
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
    foreach name [lsort -dictionary [dict keys $constraintTemplates]] {
        lassign [dict get $constraintTemplates $name] xs ys
        lappend lines "  lu_table_template ($name) \{" "    variable_1 : constrained_pin_transition;"
        if {[llength $ys] > 0} {
            lappend lines "    variable_2 : related_pin_transition;"
        }
        lappend lines "    index_1 ([quoted_list $xs]);"
        if {[llength $ys] > 0} {
            lappend lines "    index_2 ([quoted_list $ys]);"
        }
        lappend lines "  \}"
    }
    join $lines \n
}

# CONSTRAINTS
proc epsid::liberty::constraints_of {cell} {
    expr {[dict exists $cell constraints] ? [dict get $cell constraints] : {}}
}

# A pulse width table is indexed by the pin's own slew only. The others take
# the constrained pin's slew as index_1 and the related pin's as index_2.
proc epsid::liberty::constraint_axes {table} {
    if {[epsid::timing::check [lindex [dict get $table key] 2]] eq "pulse_width"} {
        return [list [dict get $table xs] {}]
    }
    list [dict get $table xs] [dict get $table ys]
}

proc epsid::liberty::constraint_template {table} {
    lassign [constraint_axes $table] xs ys
    if {[llength $ys] == 0} {
        return [list mpw_constraint_template_[llength $xs] $xs {}]
    }
    list constraint_template_[llength $xs]x[llength $ys] $xs $ys
}

# Constraint tables to write. An arc is left out whole when any of its
# searches did not finish.
proc epsid::liberty::written_constraints {discovery constraints} {
    set result {}
    if {[dict size $constraints] == 0} {
        return {}
    }
    foreach arc [dict get $discovery constraints] {
        set key [epsid::discovery::arc_key $arc]
        if {![dict exists $constraints $key]} { continue }
        set tables {}
        set complete 1
        foreach edge {rise fall} {
            if {![dict exists $constraints $key $edge]} { continue }
            set table [dict get $constraints $key $edge]
            if {[dict get $table state] ne "done"} { set complete 0 }
            lappend tables $table
        }
        if {$complete && [llength $tables] > 0} {
            lappend result {*}$tables
        }
    }
    return $result
}

proc epsid::liberty::constraint_groups {discovery constraints pin} {
    set written [written_constraints $discovery $constraints]
    set lines {}
    if {[llength $written] == 0} {
        return {}
    }
    foreach arc [dict get $discovery constraints] {
        if {[dict get $arc pin] ne $pin} { continue }
        set key [epsid::discovery::arc_key $arc]
        set tables [lmap table $written {expr {[dict get $table key] eq $key ? $table : [continue]}}]
        if {[llength $tables] == 0} { continue }
        if {[llength [dict get $arc stimuli]] == 0} {
            error "constraint arc [dict get $arc related_pin]->$pin of [dict get $discovery cell] has no stimulus"
        }
        lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related_pin]\";" \
            "        timing_type : [dict get $arc timing_type];"
        if {[dict get $arc when] ne ""} {
            lappend lines "        when : \"[dict get $arc when]\";"
        }
        foreach table $tables {
            lassign [constraint_template $table] template xs ys
            lappend lines [table [dict get $table edge]_constraint $template $xs $ys [dict get $table values] 8]
        }
        lappend lines "      \}"
    }
    return $lines
}

# LIBRARY
# Each cell is a dict of discovery, tables and constraints (both keyed by arc
# and edge) and capacitances.
proc epsid::liberty::library {name conditions command cells} {
    if {[llength $cells] == 0} {
        error "library $name has no cell"
    }
    set template [epsid::util::read_file [epsid::util::project templates library.lib.tpl]]
    set text [string trimright [string map [list @NAME@ $name @VDD@ [dict get $conditions vdd] \
        @TEMP@ [dict get $conditions temp] @OPERATING@ [dict get $conditions operating] \
        @POWER@ [dict get $conditions power] @GROUND@ [dict get $conditions ground] @COMMAND@ $command \
        @MIDDLE@ [epsid::trip::percent middle] @LOWER@ [epsid::trip::percent lower] \
        @UPPER@ [epsid::trip::percent upper] @TEMPLATES@ [template_groups $cells]] $template]]
    foreach cell $cells {
        append text \n [cell [dict get $cell discovery] [dict get $cell tables] [dict get $cell capacitances] \
            [constraints_of $cell]]
    }
    append text \n "\}" \n
}

# CELLS
proc epsid::liberty::cell {discovery tables capacitances {constraints {}}} {
    set power [dict get $discovery power]
    set ground [dict get $discovery ground]
    set lines [list "  cell ([dict get $discovery cell]) \{"]
    lappend lines "    pg_pin ($power) \{" "      pg_type : primary_power;" "      voltage_name : \"$power\";" "    \}"
    lappend lines "    pg_pin ($ground) \{" "      pg_type : primary_ground;" "      voltage_name : \"$ground\";" "    \}"
    lassign [state_group $discovery] stateLines roles
    set limits [table_limits $discovery $tables]
    lappend lines {*}$stateLines \
        {*}[input_pins $discovery $capacitances $constraints $limits $roles] \
        {*}[output_pins $discovery $tables $limits $roles]
    lappend lines "  \}"
    join $lines \n
}

# Smallest last index of the tables of each pin
proc epsid::liberty::table_limits {discovery tables} {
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
    return $limits
}

# Input pins with their constraint groups
proc epsid::liberty::input_pins {discovery capacitances constraints limits roles} {
    variable digits
    set power [dict get $discovery power]
    set ground [dict get $discovery ground]
    set lines {}
    foreach pin [dict get $discovery inputs] {
        set rise [dict get $capacitances $pin rise]
        set fall [dict get $capacitances $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : input;"
        if {$pin in [dict get $discovery clock_pins]} {
            lappend lines "      clock : true;"
        }
        if {[dict exists $roles $pin]} {
            lappend lines "      [dict get $roles $pin] : true;"
        }
        lappend lines "      related_power_pin : $power;" "      related_ground_pin : $ground;" \
            "      capacitance : [epsid::util::format_number [expr {max($rise, $fall)}] $digits];" \
            "      rise_capacitance : [epsid::util::format_number $rise $digits];" \
            "      fall_capacitance : [epsid::util::format_number $fall $digits];"
        if {[dict exists $limits transition $pin]} {
            lappend lines "      max_transition : [epsid::util::format_number [dict get $limits transition $pin] $digits];"
        }
        lappend lines {*}[constraint_groups $discovery $constraints $pin]
        lappend lines "    \}"
    }
    return $lines
}

# Output pins with their delay groups
proc epsid::liberty::output_pins {discovery tables limits roles} {
    variable digits
    set cell [dict get $discovery cell]
    set lines {}
    foreach pin [dict get $discovery outputs] {
        lappend lines "    pin ($pin) \{" "      direction : output;"
        if {[dict exists $roles $pin]} {
            lappend lines "      [dict get $roles $pin] : true;" \
                "      state_function : \"[dict get $discovery functions $pin]\";"
        } else {
            lappend lines "      function : \"[dict get $discovery functions $pin]\";"
        }
        lappend lines "      related_power_pin : [dict get $discovery power];" \
            "      related_ground_pin : [dict get $discovery ground];"
        if {[dict exists $limits load $pin]} {
            lappend lines "      max_capacitance : [epsid::util::format_number [dict get $limits load $pin] $digits];"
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
    return $lines
}

# STATE GROUPS
# Group lines and gating roles
proc epsid::liberty::state_group {discovery} {
    set state {}
    if {[dict exists $discovery state]} {
        set state [dict get $discovery state]
    }
    set lines {}
    set roles {}
    switch -- [dict get $discovery kind] {
        ff {
            lappend lines "    ff (IQ,IQN) \{" {*}[state_lines $state {clocked_on next_state}] "    \}"
        }
        latch {
            lappend lines "    latch (IQ,IQN) \{" {*}[state_lines $state {enable data_in}] "    \}"
        }
        clock_gating {
            lappend lines "    clock_gating_integrated_cell : [dict get $state gating];"
            lappend lines {*}[statetable $discovery]
            lappend lines "    pin (IQ) \{" "      direction : internal;" "      internal_node : \"IQ\";" "    \}"
            foreach role {clock enable test out} {
                if {[dict exists $state ${role}_pin]} {
                    dict set roles [dict get $state ${role}_pin] clock_gate_${role}_pin
                }
            }
        }
    }
    list $lines $roles
}

# Named attributes, then clear and preset where found
proc epsid::liberty::state_lines {state names} {
    set lines {}
    foreach name [concat $names {clear preset clear_preset_var1 clear_preset_var2}] {
        if {![dict exists $state $name]} { continue }
        set value [dict get $state $name]
        if {$name in {clear_preset_var1 clear_preset_var2}} {
            lappend lines "      $name : $value;"
        } else {
            lappend lines "      $name : \"$value\";"
        }
    }
    return $lines
}

# Gating latch as a statetable. Every data vector is listed for the
# transparent clock level, and the other level holds (N).
proc epsid::liberty::statetable {discovery} {
    set state [dict get $discovery state]
    set clock [dict get $state clock_pin]
    set data [lmap pin [dict get $discovery inputs] {expr {$pin eq $clock ? [continue] : $pin}}]
    if {[dict get $state enable] eq "!$clock"} {
        lassign {L H} open closed
    } elseif {[dict get $state enable] eq $clock} {
        lassign {H L} open closed
    } else {
        error "gating latch enable '[dict get $state enable]' is not a level of $clock"
    }
    set values [epsid::logic::truth [dict get $state data_in] $data]
    set rows {}
    for {set index 0} {$index < (1 << [llength $data])} {incr index} {
        set levels {}
        for {set bit [llength $data]} {$bit > 0} {incr bit -1} {
            lappend levels [expr {($index >> ($bit - 1)) & 1 ? "H" : "L"}]
        }
        lappend rows "$open [join $levels] : - : [expr {[lindex $values $index] ? "H" : "L"}]"
    }
    lappend rows "$closed [lrepeat [llength $data] -] : - : N"
    set lines [list "    statetable (\"[join [concat $clock $data]]\", \"IQ\") \{"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set head [expr {$index == 0 ? "      table : \"" : "               "}]
        set tail [expr {$index < $last ? ", \\" : "\";"}]
        lappend lines "$head$row$tail"
        incr index
    }
    lappend lines "    \}"
    return $lines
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
                    if {[epsid::libread::node_type $table] ni {cell_rise cell_fall rise_transition fall_transition}} {
                        continue
                    }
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
