package require epsid::util
package require epsid::filekind
package require epsid::kit
package require epsid::netlist
package require epsid::structure
package require epsid::cache
package require epsid::runner
package require epsid::reference
package require epsid::tables
package require epsid::discovery
package require epsid::vth
package require epsid::nldm
package require epsid::constraint
package require epsid::pending
package require epsid::liberty
package provide epsid::flow 0.1

namespace eval epsid::flow {
    variable locks {}                   ;# output folder -> flock channel
    variable conflict 75                ;# flock's conflict status
    variable stages {}
    variable discovery_corner tt        ;# with the kit's nominal voltage
}

# STAGE TABLE
proc epsid::flow::stage {name reads writes procedure help} {
    variable stages
    set filled {}
    foreach kind $reads {
        if {![epsid::filekind::known $kind]} {
            error "stage $name reads '$kind', which is no kind of stage file"
        }
        foreach field [epsid::filekind::field $kind needs] {
            if {$field ni $filled} {
                error "stage $name reads $kind, whose check needs $field, before any kind that fills it"
            }
        }
        lappend filled {*}[epsid::filekind::field $kind fields]
    }
    # A stage writes its kinds in the order given, so one it writes first
    # fills fields for the next (netlist, then structure)
    foreach kind $writes {
        if {![epsid::filekind::known $kind]} { continue }
        foreach field [epsid::filekind::field $kind needs] {
            if {$field ni $filled} {
                error "stage $name writes $kind, whose check needs $field, and reads or writes no kind before it that fills it"
            }
        }
        lappend filled {*}[epsid::filekind::field $kind fields]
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

# Stage that writes KIND
proc epsid::flow::writer {kind} {
    variable stages
    dict for {name stage} $stages {
        if {$kind in [dict get $stage writes]} {
            return $name
        }
    }
    error "no stage writes the $kind file"
}

proc epsid::flow::new_record {cell} {
    dict create cell $cell miss "" constraints {} constraint_misses {} constraint_listed {}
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
proc epsid::flow::stage_file {settings cell kind} {
    set name [epsid::filekind::field $kind file]
    file join [dict get $settings out] cells $cell [string map [list TAG [corner_tag $settings]] $name]
}

# Settings of discovery, which runs at one corner and supply for all
proc epsid::flow::nominal {settings} {
    variable discovery_corner
    dict replace $settings corner $discovery_corner vdd [epsid::kit::nominal_voltage [dict get $settings kit]]
}

# Cell, corner and supply that a file of KIND records
proc epsid::flow::made {settings kind cell} {
    switch -- [epsid::filekind::field $kind conditions] {
        cell {
            dict create cell $cell
        }
        nominal {
            set nominal [nominal $settings]
            dict create cell $cell corner [dict get $nominal corner] vdd [volts $nominal]
        }
        run {
            dict create cell $cell corner [corner_tag $settings] vdd [volts $settings]
        }
    }
}

# STORED FILES
# A kind's check runs once as its file is read, and once before a stage
# writes one.
proc epsid::flow::load {settings cell reads} {
    set record [new_record $cell]
    foreach kind $reads {
        set wanted [epsid::filekind::field $kind wanted]
        if {$wanted ne "" && ![{*}$wanted $settings $cell]} {
            continue
        }
        set path [stage_file $settings $cell $kind]
        if {![file exists $path]} {
            set text "$cell has no $kind file ($path): run 'bin/epsid [writer $kind]' on it first"
            set absent [epsid::filekind::field $kind absent]
            if {$absent ne ""} {
                set record [{*}$absent $record $text]
                continue
            }
            dict set record miss [list $text]
            return $record
        }
        if {[catch {read_stage $settings $record $kind $path} found]} {
            dict set record miss [list "cannot read the $kind file of $cell ($path): $found"]
            return $record
        }
        set record $found
        if {[dict get $record miss] ne ""} {
            return $record
        }
    }
    return $record
}

proc epsid::flow::read_stage {settings record kind path} {
    set fields [{*}[epsid::filekind::field $kind read] [epsid::util::read_file $path]]
    set expected [concat [epsid::filekind::field $kind fields] made]
    if {[lsort [dict keys $fields]] ne [lsort $expected]} {
        error "the reader of $kind files gave [join [dict keys $fields] {, }], not [join $expected {, }]"
    }
    same_run $settings $kind [dict get $record cell] [dict get $fields made]
    set fields [dict remove $fields made]
    set problems [check_kind $settings $record $kind $fields]
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    dict merge $record $fields
}

# Problems of a kind's fields: the record fields its check needs, then the
# check itself
proc epsid::flow::check_kind {settings record kind fields} {
    foreach field [epsid::filekind::field $kind needs] {
        if {![dict exists $record $field]} {
            return [list "$field: the $kind check needs it, from a file read before the $kind file"]
        }
    }
    {*}[epsid::filekind::field $kind check] $fields $record $settings
}

# Problems that keep a stage from writing its file, or ""
proc epsid::flow::write_stage {settings record kind fields} {
    set problems [check_kind $settings $record $kind $fields]
    if {[llength $problems] > 0} {
        return $problems
    }
    set cell [dict get $record cell]
    epsid::util::write_json [stage_file $settings $cell $kind] \
        [{*}[epsid::filekind::field $kind write] $fields [made $settings $kind $cell]]
    return {}
}

proc epsid::flow::same_cell {cell found} {
    if {$found ne $cell} {
        error "cell: the file is of '$found', not of $cell"
    }
}

proc epsid::flow::same_run {settings kind cell made} {
    if {[catch {dict get $made cell} found]} {
        error "cell: the file names no cell"
    }
    same_cell $cell $found
    set expected [made $settings $kind $cell]
    if {![dict exists $expected corner]} {
        return
    }
    set whose [expr {[epsid::filekind::field $kind conditions] eq "run" ? "the run's" : "the nominal"}]
    set corner [dict get $expected corner]
    if {![dict exists $made corner] || [dict get $made corner] ne $corner} {
        set found [expr {[dict exists $made corner] ? "'[dict get $made corner]'" : "no corner"}]
        error "corner: the file is of $found, not of $whose $corner"
    }
    set vdd [dict get $expected vdd]
    if {![dict exists $made vdd] || [catch {epsid::util::decimal [dict get $made vdd]} found] || $found ne $vdd} {
        set found [expr {[dict exists $made vdd] ? "'[dict get $made vdd]' V" : "no supply"}]
        error "vdd: the file is of $found, not of $whose $vdd V"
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
            set problems [list "netlist: $message"]
        } else {
            set problems [write_stage $settings $record netlist [dict create netlist $netlist]]
            if {[llength $problems] == 0} {
                dict set record netlist $netlist
                set problems [write_stage $settings $record structure [dict create structure $structure]]
            }
        }
        if {[llength $problems] > 0} {
            dict set record miss $problems
            file delete [stage_file $settings $cell netlist] [stage_file $settings $cell structure]
        } else {
            dict set record structure $structure
        }
        set record
    }
}

# Every cell is discovered at once, so that each round of decks holds the
# next decks of every cell. Discovery runs with the typical model at the
# nominal voltage whatever the run's corner and supply, and every corner's
# tables read its file. A discovery that fails keeps the file it had.
proc epsid::flow::discover {settings records} {
    set nominal [nominal $settings]
    set kit [dict get $settings kit]
    set scripts {}
    set owners {}
    set position 0
    foreach record $records {
        if {[dict get $record miss] eq ""} {
            if {[catch {context $nominal $record} context]} {
                lset records $position [dict set record miss [list "discovery: $context"]]
            } else {
                lappend scripts [list epsid::discovery::discover $context]
                lappend owners $position
            }
        }
        incr position
    }
    set outcomes [at_nominal $settings [list epsid::runner::together $scripts]]
    foreach position $owners outcome $outcomes {
        lset records $position [discover_store $settings [lindex $records $position] $outcome]
    }
    return $records
}

# Runs COMMAND with the runner on the model card of the nominal corner, and
# gives the run's own card back after it
proc epsid::flow::at_nominal {settings command} {
    set kit [dict get $settings kit]
    epsid::runner::configure -model [epsid::kit::model_card $kit [dict get [nominal $settings] corner]]
    try {
        uplevel 1 $command
    } finally {
        epsid::runner::configure -model [epsid::kit::model_card $kit [dict get $settings corner]]
    }
}

proc epsid::flow::discover_store {settings record outcome} {
    set cell [dict get $record cell]
    lassign $outcome status result
    if {$status ne "done"} {
        dict set record miss [list "discovery: $result"]
        return $record
    }
    set problems [write_stage $settings $record discovery [dict create discovery $result]]
    if {[llength $problems] > 0} {
        dict set record miss [lmap problem $problems {string cat "discovery: " $problem}]
        return $record
    }
    dict set record discovery $result
    puts "discovery $cell: [dict get $result kind], [llength [dict get $result arcs]] delay arcs, [llength [dict get $result constraints]] constraint arcs"
    return $record
}

# THRESHOLDS
# The devices of every cell are swept once, with the typical model and the
# nominal supply as |V_DS| whatever the run's corner and supply. Each cell's
# file holds its own devices and the supply list that they give.
proc epsid::flow::thresholds {settings records} {
    set nominal [nominal $settings]
    set kit [dict get $settings kit]
    set vdd [volts $nominal]
    set devices {}
    foreach record $records {
        if {[dict get $record miss] ne ""} { continue }
        lappend devices {*}[epsid::vth::devices [dict get $record netlist]]
    }
    set devices [lsort -unique $devices]
    set measured {}
    foreach item [at_nominal $settings [list epsid::vth::measure $kit [dict get $nominal corner] $devices $vdd]] {
        lassign $item device entry failure
        dict set measured $device [list $entry $failure]
    }
    set records [lmap record $records {threshold_store $settings $record $measured $vdd}]
    set all {}
    foreach record $records {
        if {[dict get $record miss] ne ""} { continue }
        foreach entry [dict get $record thresholds] {
            if {$entry ni $all} { lappend all $entry }
        }
    }
    if {[llength $all] > 0} {
        puts [join [epsid::vth::describe $all $vdd] \n]
    }
    return $records
}

proc epsid::flow::threshold_store {settings record measured vdd} {
    if {[dict get $record miss] ne ""} {
        return $record
    }
    set entries {}
    set failures {}
    foreach device [epsid::vth::devices [dict get $record netlist]] {
        lassign [dict get $measured $device] entry failure
        if {$failure ne ""} {
            lappend failures "vth: $failure"
        } else {
            lappend entries $entry
        }
    }
    if {[llength $failures] == 0 && [catch {epsid::vth::supplies $vdd [epsid::vth::largest $entries]} supplies]} {
        lappend failures "vth: $supplies"
    }
    if {[llength $failures] == 0} {
        set fields [dict create thresholds $entries supplies $supplies]
        set failures [lmap problem [write_stage $settings $record vth $fields] {string cat "vth: " $problem}]
    }
    if {[llength $failures] > 0} {
        dict set record miss $failures
        return $record
    }
    dict merge $record $fields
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

# Finished tables, misses and the keys of the tables missed
proc epsid::flow::finished {tables} {
    set finished {}
    set misses {}
    set keys {}
    foreach table $tables {
        set key [dict get $table key]
        set result [epsid::tables::finish $table]
        dict set finished $key [dict get $table edge] $result
        set miss [epsid::tables::miss $result]
        if {$miss ne ""} {
            lappend misses $miss
            if {$key ni $keys} {
                lappend keys $key
            }
        }
    }
    list $finished $misses $keys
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
        set model [epsid::history::model [dict get $record discovery]]
        set tables {}
        foreach arc [dict get $record discovery arcs] {
            foreach edge {rise fall} {
                set edges [lmap stimulus [dict get $arc stimuli] {dict get $stimulus output_edge}]
                if {$edge in $edges} {
                    lappend tables [epsid::nldm::new_table $context $arc $edge $model]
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
    dict unset record charge_jobs
    set fields [dict create tables [dict get $record tables] capacitances $capacitances miss $misses]
    set problems [write_stage $settings $record nldm $fields]
    if {[llength $problems] > 0} {
        dict set fields miss [concat $misses $problems]
        set problems [write_stage $settings $record nldm $fields]
        if {[llength $problems] > 0} {
            error "cannot write the nldm file of [dict get $record cell]: [join $problems {; }]"
        }
    }
    dict merge $record $fields
}

# Constraint tables of --constrain cells
proc epsid::flow::characterise_constraints {settings records} {
    by_cell constraint $records [list epsid::flow::constraint_tables $settings] \
        [list epsid::flow::constraint_store $settings]
}

proc epsid::flow::constraint_tables {settings record} {
    dict set record constraints {}
    dict set record constraint_misses {}
    dict set record constraint_listed {}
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
            dict lappend record constraint_listed $key
        }
    }
    list $record $tables
}

proc epsid::flow::constraint_store {settings record tables} {
    set cell [dict get $record cell]
    if {[dict get $record miss] ne "" || $cell ni [dict get $settings constrain]} {
        return $record
    }
    lassign [finished $tables] finished misses keys
    set misses [concat [dict get $record constraint_misses] $misses]
    set listed [concat [dict get $record constraint_listed] $keys]

    set fields [checked_constraints $finished $misses $listed]
    set problems [write_stage $settings $record constraints $fields]
    if {[llength $problems] > 0} {
        error "cannot write the constraint file of $cell: [join $problems {; }]"
    }
    dict merge $record $fields
}

# A finished table that fails its check is left out with its whole arc, and
# its arc is listed
proc epsid::flow::checked_constraints {finished misses listed} {
    dict for {key edges} $finished {
        set failed 0
        dict for {edge table} $edges {
            if {[dict get $table state] ne "done"} { continue }
            set problems [epsid::constraint::problems $table]
            if {[llength $problems] > 0} {
                lappend misses "[epsid::constraint::name $table]: [join $problems {; }]"
                set failed 1
            }
        }
        if {$failed} {
            dict unset finished $key
            if {$key ni $listed} {
                lappend listed $key
            }
        }
    }
    dict create constraints $finished constraint_misses $misses constraint_listed $listed
}

# Returns the record with only the arcs that are written, and a misses.txt
# line for each arc left out. The cell stays in. A table that the constraint
# stage failed is not listed again because its line is already in the misses.
proc epsid::flow::constraint_arcs {record tag leftOut pending} {
    set cell [dict get $record cell]
    set constraints [dict get $record constraints]
    set lines [lmap line [dict get $record constraint_misses] {string cat "$cell/$tag constraint arc left out, " $line}]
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
                }
            }
        }
        if {$complete} { continue }
        dict unset constraints $key
        if {$key ni [dict get $record constraint_listed]} {
            lappend lines "$cell/$tag constraint arc left out, [epsid::discovery::describe_key $key]: [join $reasons {; }]"
        }
    }
    dict set record constraints $constraints
    list $record $lines
}

# LIBERTY FILE
proc epsid::flow::write_liberty {settings records} {
    set tag [corner_tag $settings]
    set pending [dict get $settings pending]
    set leftOut [epsid::pending::left_out $pending]
    set cellsOut [epsid::pending::cells_left_out $pending $tag]
    set written {}
    set lines {}
    set records [lmap record $records {
        set cell [dict get $record cell]
        if {[dict get $record miss] ne ""} {
            dict set record listing [lmap line [dict get $record miss] {string cat "$cell/$tag " $line}]
        } elseif {[dict exists $cellsOut $cell]} {
            dict set record listing [list "$cell/$tag left out as $pending lists it: [dict get $cellsOut $cell]"]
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
# Kinds are read in the order given, so a check sees the kinds before its own
epsid::flow::stage netlist {} {netlist structure} epsid::flow::read_netlists \
    "read each cell from the kit netlist and write its netlist and structure files"
epsid::flow::stage discover {netlist structure} {discovery} epsid::flow::discover \
    "find function and arcs by simulation at TT and the nominal supply, from the stored structure files"
epsid::flow::stage vth {netlist} {vth} epsid::flow::thresholds \
    "threshold voltages of each device the cells use, by DC sweeps at TT and the nominal supply, and the supply list"
epsid::flow::stage nldm {netlist structure discovery} {nldm} epsid::flow::characterise_tables \
    "delay, slew and pin capacitance tables, from the stored discovery files"
epsid::flow::stage constraints {netlist structure discovery} {constraints} epsid::flow::characterise_constraints \
    "setup, hold, recovery, removal and pulse width tables, from the stored discovery files"
epsid::flow::stage liberty {netlist discovery nldm constraints} {library misses} epsid::flow::write_liberty \
    "write the Liberty file and misses.txt from the stored netlist, discovery, table and constraint files"
