package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::structure
package require epsid::cache
package require epsid::runner
package require epsid::reference
package require epsid::tables
package require epsid::discovery
package require epsid::nldm
package require epsid::constraint
package require epsid::pending
package require epsid::liberty
package provide epsid::flow 0.1

namespace eval epsid::flow {
    variable locks {}                   ;# output folder -> flock channel
    variable conflict 75                ;# flock's conflict status
    variable stages {}

    # Cell files in load order
    variable files {
        netlist     netlist.json
        structure   structure.json
        discovery   discovery.json
        nldm        nldm_TAG.json
        constraints constraints_TAG.json
    }
}

# STAGE TABLE
proc epsid::flow::stage {name reads writes procedure help} {
    variable stages
    variable files
    foreach file $reads {
        if {![dict exists $files $file]} {
            error "stage $name reads '$file', which is no file of a cell"
        }
    }
    dict set stages $name [dict create reads $reads writes $writes procedure $procedure help $help]
}

proc epsid::flow::stages {} {
    variable stages
    dict keys $stages
}

proc epsid::flow::stage_field {name field} {
    variable stages
    if {![dict exists $stages $name]} {
        error "unknown stage '$name'"
    }
    dict get $stages $name $field
}

# Stage that writes FILE
proc epsid::flow::writer {file} {
    variable stages
    dict for {name stage} $stages {
        if {$file in [dict get $stage writes]} {
            return $name
        }
    }
    error "no stage writes the $file file"
}

proc epsid::flow::new_record {cell} {
    dict create cell $cell miss "" constraints {} constraint_misses {}
}

# Load, then run each stage
proc epsid::flow::run_stages {settings names} {
    set first [lindex $names 0]
    set records [lmap cell [dict get $settings cells] {
        load $settings $cell [stage_field $first reads]
    }]
    foreach name $names {
        set records [{*}[stage_field $name procedure] $settings $records]
    }
    return $records
}

# RUN SETTINGS
proc epsid::flow::configure {settings} {
    set kit [dict get $settings kit]
    set corner [dict get $settings corner]
    set out [dict get $settings out]
    epsid::cache::configure [file join $out cache]
    epsid::runner::configure -jobs [dict get $settings jobs] -dir [file join $out runs] -progress stdout \
        -model [epsid::kit::model_card $kit $corner] -osdi [epsid::kit::osdi $kit]
    epsid::runner::reset
}

# Supply text (0.70, 0.704)
proc epsid::flow::volts {settings} {
    epsid::util::decimal [dict get $settings vdd]
}

proc epsid::flow::corner_tag {settings} {
    return "[dict get $settings corner]_[string map {. p} [volts $settings]]v"
}

proc epsid::flow::library_name {settings} {
    return epsid_[corner_tag $settings]
}

proc epsid::flow::operating_name {settings} {
    return "PVT_[string map {. P} [volts $settings]]V_[epsid::kit::corner_temp [dict get $settings corner]]C"
}

proc epsid::flow::library_path {settings} {
    set tag [corner_tag $settings]
    file join [dict get $settings out] lib $tag [library_name $settings].lib
}

proc epsid::flow::misses_path {settings} {
    file join [dict get $settings out] lib [corner_tag $settings] misses.txt
}

# STAGE FILES
proc epsid::flow::stage_file {settings cell file} {
    variable files
    if {![dict exists $files $file]} {
        error "unknown file '$file'"
    }
    file join [dict get $settings out] cells $cell [string map [list TAG [corner_tag $settings]] [dict get $files $file]]
}

# STORED FILES
proc epsid::flow::load {settings cell reads} {
    variable files
    set record [new_record $cell]
    foreach name [dict keys $files] {
        if {$name ni $reads} { continue }
        if {$name eq "constraints" && $cell ni [dict get $settings constrain]} {
            continue
        }
        set path [stage_file $settings $cell $name]
        if {![file exists $path]} {
            set text "$cell has no $name file ($path): run 'bin/epsid [writer $name]' on it first"
            if {$name eq "constraints"} {
                if {[llength [dict get $record discovery constraints]] > 0} {
                    dict set record constraint_misses [list $text]
                }
                continue
            }
            dict set record miss [list $text]
            return $record
        }
        if {[catch {read_stage $settings $record $name $path} found]} {
            dict set record miss [list "cannot read the $name file of $cell ($path): $found"]
            return $record
        }
        set record $found
        if {[dict get $record miss] ne ""} {
            return $record
        }
    }
    return $record
}

proc epsid::flow::read_stage {settings record name path} {
    set cell [dict get $record cell]
    set text [epsid::util::read_file $path]
    switch -- $name {
        netlist {
            set netlist [epsid::netlist::from_json $text]
            same_cell $cell [dict get $netlist cell]
            dict set record netlist $netlist
        }
        structure {
            set structure [epsid::structure::from_json $text]
            same_cell $cell [dict get [json::json2dict $text] cell]
            dict set record structure $structure
        }
        discovery {
            set discovery [epsid::discovery::from_json $text]
            same_cell $cell [dict get $discovery cell]
            set problems [epsid::discovery::problems $discovery]
            if {[llength $problems] > 0} {
                error [join $problems "; "]
            }
            dict set record discovery $discovery
        }
        nldm {
            set stored [epsid::nldm::from_json $text]
            same_run $settings $cell [dict get $stored made]
            if {[llength [dict get $stored miss]] == 0} {
                set problems [epsid::nldm::problems [dict get $record discovery] [dict get $stored tables] \
                    [dict get $stored capacitances]]
                if {[llength $problems] > 0} {
                    error [join $problems "; "]
                }
            }
            foreach field {tables capacitances miss} {
                dict set record $field [dict get $stored $field]
            }
        }
        constraints {
            set stored [epsid::constraint::from_json $text]
            same_run $settings $cell [dict get $stored made]
            set known [lmap arc [dict get $record discovery constraints] {epsid::discovery::arc_key $arc}]
            dict for {key edges} [dict get $stored constraints] {
                if {$key ni $known} {
                    error "tables: [epsid::discovery::describe_key $key] is not a constraint arc of the discovery file"
                }
                dict for {edge table} $edges {
                    if {$edge ni {rise fall}} {
                        error "tables: [epsid::discovery::describe_key $key] has the edge '$edge'"
                    }
                    if {[dict get $table state] ne "done"} { continue }
                    foreach problem [epsid::constraint::problems $table] {
                        error "tables: [epsid::constraint::name $table] $problem"
                    }
                }
            }
            foreach field {constraints constraint_misses} {
                dict set record $field [dict get $stored $field]
            }
        }
    }
    return $record
}

proc epsid::flow::same_cell {cell found} {
    if {$found ne $cell} {
        error "cell: the file is of '$found', not of $cell"
    }
}

proc epsid::flow::same_run {settings cell made} {
    same_cell $cell [dict get $made cell]
    set tag [corner_tag $settings]
    if {[dict get $made corner] ne $tag} {
        error "corner: the file is of '[dict get $made corner]', not of the run's $tag"
    }
    if {[catch {epsid::util::decimal [dict get $made vdd]} vdd] || $vdd ne [volts $settings]} {
        error "vdd: the file is of '[dict get $made vdd]' V, not of the run's [volts $settings] V"
    }
}

# Simulation context of a cell
proc epsid::flow::context {settings record} {
    set kit [dict get $settings kit]
    set corner [dict get $settings corner]
    set vdd [dict get $settings vdd]
    set netlist [dict get $record netlist]
    dict create netlist $netlist structure [dict get $record structure] corner $corner \
        model [epsid::kit::model_card $kit $corner] temp [epsid::kit::corner_temp $corner] \
        vdd $vdd scale [epsid::reference::scale $kit $corner $vdd] inputs [epsid::discovery::pins $netlist input]
}

# RUN STAGES
proc epsid::flow::read_netlists {settings records} {
    set path [epsid::kit::netlist [dict get $settings kit]]
    lmap record $records {
        set cell [dict get $record cell]
        if {[catch {
            set netlist [epsid::netlist::read $path $cell]
            set structure [epsid::structure::analyse $netlist]
        } message]} {
            dict set record miss [list "netlist: $message"]
            file delete [stage_file $settings $cell netlist] [stage_file $settings $cell structure]
        } else {
            dict set record netlist $netlist
            dict set record structure $structure
            epsid::util::write_json [stage_file $settings $cell netlist] [epsid::netlist::to_json $netlist]
            epsid::util::write_json [stage_file $settings $cell structure] [epsid::structure::to_json $cell $structure]
        }
        set record
    }
}

# Every cell is discovered at once, so that each round of decks holds the
# next decks of every cell
proc epsid::flow::discover {settings records} {
    set scripts {}
    set owners {}
    set position 0
    foreach record $records {
        if {[dict get $record miss] eq ""} {
            if {[catch {context $settings $record} context]} {
                lset records $position [dict set record miss [list "discovery: $context"]]
                file delete [stage_file $settings [dict get $record cell] discovery]
            } else {
                lappend scripts [list epsid::discovery::discover $context]
                lappend owners $position
            }
        }
        incr position
    }
    foreach position $owners outcome [epsid::runner::together $scripts] {
        lset records $position [discover_store $settings [lindex $records $position] $outcome]
    }
    return $records
}

proc epsid::flow::discover_store {settings record outcome} {
    set cell [dict get $record cell]
    lassign $outcome status result
    if {$status ne "done"} {
        dict set record miss [list "discovery: $result"]
        file delete [stage_file $settings $cell discovery]
        return $record
    }
    dict set record discovery $result
    epsid::util::write_json [stage_file $settings $cell discovery] [epsid::discovery::to_json $result]
    puts "discovery $cell: [dict get $result kind], [llength [dict get $result arcs]] delay arcs, [llength [dict get $result constraints]] constraint arcs"
    return $record
}

# TABLE STAGES
# The tables of every cell share one set of rounds. BUILD returns {record
# tables}, and STORE gets the record back with its own finished tables.
proc epsid::flow::by_cell {stage records build store} {
    set tables {}
    set owners {}
    set position 0
    set records [lmap record $records {
        lassign [{*}$build $record] record cellTables
        foreach table $cellTables {
            lappend tables $table
            lappend owners $position
        }
        incr position
        set record
    }]

    set tables [epsid::tables::fill $stage $tables]

    lmap record $records own [epsid::runner::by_owner [llength $records] $owners $tables] {
        {*}$store $record $own
    }
}

# Finished tables and misses
proc epsid::flow::finished {tables} {
    set finished {}
    set misses {}
    foreach table $tables {
        dict set finished [dict get $table key] [dict get $table edge] [epsid::tables::finish $table]
        set miss [epsid::tables::miss $table]
        if {$miss ne ""} {
            lappend misses $miss
        }
    }
    list $finished $misses
}

# NLDM tables, then pin capacitances
proc epsid::flow::characterise_tables {settings records} {
    set records [by_cell nldm $records [list epsid::flow::nldm_tables $settings] epsid::flow::nldm_store]

    # Every charge deck, one batch
    set chargeJobs {}
    set owners {}
    set position 0
    foreach record $records {
        if {[dict exists $record charge_jobs]} {
            foreach job [dict get $record charge_jobs] {
                lappend chargeJobs $job
                lappend owners $position
            }
        }
        incr position
    }
    set chargeResults [epsid::runner::run capacitance $chargeJobs]

    set count [llength $records]
    lmap record $records jobs [epsid::runner::by_owner $count $owners $chargeJobs] results [epsid::runner::by_owner $count $owners $chargeResults] {
        if {[dict exists $record charge_jobs]} {
            set record [nldm_write $settings $record $jobs $results]
        }
        set record
    }
}

proc epsid::flow::nldm_tables {settings record} {
    if {[dict get $record miss] ne ""} {
        return [list $record {}]
    }
    if {[catch {
        set context [context $settings $record]
        set problems [epsid::discovery::problems [dict get $record discovery]]
        if {[llength $problems] > 0} {
            error [join $problems "; "]
        }
        set tables {}
        foreach arc [dict get $record discovery arcs] {
            foreach edge {rise fall} {
                set edges [lmap stimulus [dict get $arc stimuli] {dict get $stimulus output_edge}]
                if {$edge in $edges} {
                    lappend tables [epsid::nldm::new_table $context $arc $edge]
                }
            }
        }
        dict set record charge_jobs [epsid::nldm::capacitance_jobs $context]
    } message]} {
        dict set record miss [list "tables: $message"]
        return [list $record {}]
    }
    list $record $tables
}

proc epsid::flow::nldm_store {record tables} {
    if {![dict exists $record charge_jobs]} {
        return $record
    }
    lassign [finished $tables] finished misses
    dict set record tables $finished
    dict set record miss $misses
}

# Capacitances and the nldm file
proc epsid::flow::nldm_write {settings record jobs results} {
    set misses [dict get $record miss]
    set capacitances {}
    if {[catch {epsid::nldm::capacitances [dict get $record discovery inputs] $jobs $results} found]} {
        lappend misses $found
    } else {
        set capacitances $found
    }
    dict set record capacitances $capacitances
    dict set record miss $misses
    dict unset record charge_jobs
    set cell [dict get $record cell]
    epsid::util::write_json [stage_file $settings $cell nldm] \
        [epsid::nldm::to_json $cell [corner_tag $settings] [dict get $settings vdd] [dict get $record tables] $capacitances $misses]
    return $record
}

# Constraint tables of --constrain cells
proc epsid::flow::characterise_constraints {settings records} {
    by_cell constraint $records [list epsid::flow::constraint_tables $settings] \
        [list epsid::flow::constraint_store $settings]
}

proc epsid::flow::constraint_tables {settings record} {
    dict set record constraints {}
    dict set record constraint_misses {}
    set cell [dict get $record cell]
    if {$cell ni [dict get $settings constrain]} {
        return [list $record {}]
    }
    if {[dict get $record miss] ne ""} {
        file delete [stage_file $settings $cell constraints]
        return [list $record {}]
    }
    set discovery [dict get $record discovery]
    if {[catch {epsid::constraint::cell_tables [context $settings $record] $discovery} tables]} {
        dict set record constraint_misses [list "constraints: $tables"]
        return [list $record {}]
    }
    set measured [lmap table $tables {dict get $table key}]
    foreach arc [dict get $discovery constraints] {
        set key [epsid::discovery::arc_key $arc]
        if {$key ni $measured} {
            dict lappend record constraint_misses "[epsid::discovery::describe_key $key]: no trial of it moves or holds an output"
        }
    }
    list $record $tables
}

proc epsid::flow::constraint_store {settings record tables} {
    set cell [dict get $record cell]
    if {[dict get $record miss] ne "" || $cell ni [dict get $settings constrain]} {
        return $record
    }
    lassign [finished $tables] finished misses
    dict set record constraints $finished
    dict set record constraint_misses [concat [dict get $record constraint_misses] $misses]
    epsid::util::write_json [stage_file $settings $cell constraints] \
        [epsid::constraint::to_json $cell [corner_tag $settings] [dict get $settings vdd] $finished \
            [dict get $record constraint_misses]]
    return $record
}

# Returns the record with only the arcs that are written, and a misses.txt
# line for each arc left out. The cell stays in. A table that the constraint
# stage failed is not listed again because its line is already in the misses.
proc epsid::flow::constraint_arcs {record tag leftOut pending} {
    set cell [dict get $record cell]
    set constraints [dict get $record constraints]
    set misses [dict get $record constraint_misses]
    set lines [lmap line $misses {string cat "$cell/$tag constraint arc left out, " $line}]
    foreach arc [dict get $record discovery constraints] {
        set key [epsid::discovery::arc_key $arc]
        set item [epsid::pending::constraint_key $cell $tag $arc]
        if {[dict exists $leftOut $item]} {
            dict unset constraints $key
            lappend lines "$cell/$tag constraint arc left out, $item as $pending lists it: [dict get $leftOut $item]"
            continue
        }
        set reasons {}
        set complete 1
        if {![dict exists $constraints $key]} {
            set complete 0
            lappend reasons "no table"
        } else {
            dict for {edge table} [dict get $constraints $key] {
                set name [epsid::constraint::name $table]
                if {[dict get $table state] ne "done"} {
                    set complete 0
                    lappend reasons "$name is in state [dict get $table state], not done"
                    continue
                }
                foreach problem [epsid::constraint::problems $table] {
                    set complete 0
                    lappend reasons "$name $problem"
                }
            }
        }
        if {$complete} { continue }
        dict unset constraints $key
        if {![listed $key $misses]} {
            lappend lines "$cell/$tag constraint arc left out, [epsid::discovery::describe_key $key]: [join $reasons {; }]"
        }
    }
    dict set record constraints $constraints
    list $record $lines
}

# Arc already among the misses
proc epsid::flow::listed {key misses} {
    set name [epsid::discovery::describe_key $key]
    foreach line $misses {
        foreach prefix [list "$name: " "$name rise_constraint: " "$name fall_constraint: "] {
            if {[string first $prefix $line] == 0} {
                return 1
            }
        }
    }
    return 0
}

# LIBERTY FILE
proc epsid::flow::write_liberty {settings records} {
    set tag [corner_tag $settings]
    set pending [dict get $settings pending]
    set leftOut [epsid::pending::left_out $pending]
    set written {}
    set lines {}
    set records [lmap record $records {
        set cell [dict get $record cell]
        if {[dict get $record miss] eq ""} {
            set problems [epsid::nldm::problems [dict get $record discovery] [dict get $record tables] \
                [dict get $record capacitances]]
            if {[llength $problems] > 0} {
                dict set record miss $problems
            }
        }
        if {[dict get $record miss] ne ""} {
            dict set record listing [lmap line [dict get $record miss] {string cat "$cell/$tag " $line}]
        } else {
            set dropped {}
            if {$cell in [dict get $settings constrain]} {
                lassign [constraint_arcs $record $tag $leftOut $pending] record dropped
            } else {
                dict set record constraints {}
            }
            dict set record listing $dropped
            lappend written [dict create discovery [dict get $record discovery] \
                tables [dict get $record tables] capacitances [dict get $record capacitances] \
                constraints [dict get $record constraints]]
        }
        lappend lines {*}[dict get $record listing]
        set record
    }]
    if {[llength $written] == 0} {
        error "every cell was left out, so no library was written and misses.txt was kept as it was:\n[join $lines \n]"
    }
    set discovery [dict get [lindex $written 0] discovery]
    set conditions [dict create vdd [volts $settings] \
        temp [epsid::kit::corner_temp [dict get $settings corner]] operating [operating_name $settings] \
        power [dict get $discovery power] ground [dict get $discovery ground]]
    set path [library_path $settings]
    set text [epsid::liberty::library [library_name $settings] $conditions [command_line $settings] $written]
    set listing [expr {[llength $lines] > 0 ? "[join $lines \n]\n" : ""}]
    epsid::util::write_files [list $path $text [misses_path $settings] $listing]
    puts "wrote $path ([llength $written] of [llength $records] cells)"
    return $records
}

# Cells and arcs left out
proc epsid::flow::left_out {records} {
    set lines {}
    foreach record $records {
        if {[dict exists $record listing]} {
            lappend lines {*}[dict get $record listing]
            continue
        }
        set cell [dict get $record cell]
        foreach line [dict get $record miss] {
            lappend lines "$cell $line"
        }
        foreach line [dict get $record constraint_misses] {
            lappend lines "$cell constraint arc left out, $line"
        }
    }
    return $lines
}

# Command line for the header
proc epsid::flow::command_line {settings} {
    set constrain [dict get $settings constrain]
    if {$constrain eq [dict get $settings cells]} {
        set constrain all
    } elseif {[llength $constrain] == 0} {
        set constrain none
    }
    set words [list bin/epsid characterise --kit [dict get $settings kit] --corner [dict get $settings corner] \
        --vdd [volts $settings] --cells [join [dict get $settings cells]] --constrain [join $constrain]]
    if {[dict exists $settings given] && "pending" in [dict get $settings given]} {
        lappend words --pending [dict get $settings pending]
    }
    join [lmap word $words {epsid::util::shell_word $word}]
}

# RUN SUMMARY
proc epsid::flow::summary {started} {
    set counts [epsid::runner::counts]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "ngspice runs %d, cache hits %d, wall time %.1f s, %.1f s of it in GNU parallel batches" \
        [dict get $counts runs] [dict get $counts hits] $seconds [dict get $counts seconds]]
    dict for {stage figures} [dict get $counts stages] {
        puts [format "  %-12s %5d runs %8.1f core-seconds" $stage [dict get $figures runs] [dict get $figures core_seconds]]
    }
    set fallbacks [dict get $counts fallbacks]
    puts "decks that needed the fallback solver setting: [llength $fallbacks]"
    foreach item $fallbacks {
        lassign $item stage label path
        puts "  $stage: $label ($path)"
    }
    set corrupt [dict get $counts corrupt]
    if {[llength $corrupt] > 0} {
        puts "corrupt cache entries simulated again: [llength $corrupt]"
    }
}

# OUTPUT FOLDER LOCK
# The lock is held by a child flock for the life of this process, to avoid a
# stale lock after a kill. Only the conflict status means that another run
# holds it. A second call for the same folder keeps the first lock.
proc epsid::flow::lock {out} {
    variable locks
    variable conflict
    if {[dict exists $locks $out]} {
        return
    }
    if {[catch {file mkdir $out} message]} {
        error "cannot make the output folder $out: $message"
    }
    set path [file join $out lock]
    set holder [open |[list flock --nonblock --conflict-exit-code $conflict $path \
        sh -c {echo held; exec cat >/dev/null} 2>@1] r+]
    fconfigure $holder -buffering line
    set line [gets $holder]
    if {$line eq "held"} {
        dict set locks $out $holder
        return
    }
    set said [string trim "$line\n[read $holder]"]
    set status 0
    if {[catch {close $holder} message]} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode end]
        } elseif {$said eq ""} {
            set said $message
        }
    }
    if {$status == $conflict} {
        error "output folder $out is in use by another run"
    }
    if {$said eq ""} {
        set said "flock ended with status $status"
    }
    error "cannot lock the output folder $out with $path: $said"
}

# STAGES IN RUN ORDER
epsid::flow::stage netlist {} {netlist structure} epsid::flow::read_netlists \
    "read each cell from the kit netlist and write its netlist and structure files"
epsid::flow::stage discover {netlist structure} {discovery} epsid::flow::discover \
    "find function and arcs by simulation, from the stored structure files"
epsid::flow::stage nldm {netlist structure discovery} {nldm} epsid::flow::characterise_tables \
    "delay, slew and pin capacitance tables, from the stored discovery files"
epsid::flow::stage constraints {netlist structure discovery} {constraints} epsid::flow::characterise_constraints \
    "setup, hold, recovery, removal and pulse width tables, from the stored discovery files"
epsid::flow::stage liberty {discovery nldm constraints} {library misses} epsid::flow::write_liberty \
    "write the Liberty file and misses.txt from the stored discovery, table and constraint files"
