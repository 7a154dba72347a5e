package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::structure
package require epsid::cache
package require epsid::runner
package require epsid::discovery
package require epsid::nldm
package require epsid::constraint
package require epsid::pending
package require epsid::liberty
package provide epsid::flow 0.1

namespace eval epsid::flow {
    variable lock ""
}

# RUN SETTINGS
# A dict of kit, corner, vdd, cells, jobs and out, checked by the command line.
proc epsid::flow::configure {settings} {
    set kit [dict get $settings kit]
    set corner [dict get $settings corner]
    set out [dict get $settings out]
    epsid::cache::configure [file join $out cache]
    epsid::runner::configure -jobs [dict get $settings jobs] -dir [file join $out runs] -progress stdout \
        -model [epsid::kit::model_card $kit $corner] -osdi [epsid::kit::osdi $kit]
    epsid::runner::reset
}

proc epsid::flow::volts {settings} {
    format %.2f [dict get $settings vdd]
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
proc epsid::flow::stage_file {settings cell stage} {
    set dir [file join [dict get $settings out] cells $cell]
    switch -- $stage {
        netlist   { file join $dir netlist.json }
        structure { file join $dir structure.json }
        discovery { file join $dir discovery.json }
        nldm      { file join $dir nldm_[corner_tag $settings].json }
        constraints { file join $dir constraints_[corner_tag $settings].json }
        default   { error "unknown stage '$stage'" }
    }
}

# The file a stage left, or an error that names the command that writes it
proc epsid::flow::stored {settings cell stage} {
    set path [stage_file $settings $cell $stage]
    if {![file exists $path]} {
        set writer [dict get {netlist netlist structure netlist discovery discover nldm nldm constraints constraints} $stage]
        error "$cell has no $stage file ($path): run 'bin/epsid $writer' on it first"
    }
    epsid::util::read_file $path
}

# Record of a cell from the stored files up to and including a stage
# Constraints are read where their file exists, since only some cells have them.
proc epsid::flow::load {settings cell stage} {
    set record [dict create cell $cell miss "" constraints {} constraint_misses {}]
    set order {netlist structure discovery nldm constraints}
    foreach name [lrange $order 0 [lsearch -exact $order $stage]] {
        if {$name eq "constraints" && ![file exists [stage_file $settings $cell $name]]} { continue }
        set text [stored $settings $cell $name]
        if {[catch {
            switch -- $name {
                netlist   { dict set record netlist [epsid::netlist::from_json $text] }
                structure { dict set record structure [epsid::structure::from_json $text] }
                discovery { dict set record discovery [epsid::discovery::from_json $text] }
                nldm      { set record [dict merge $record [epsid::nldm::from_json $text]] }
                constraints { set record [dict merge $record [epsid::constraint::from_json $text]] }
            }
        } message]} {
            error "cannot read the $name file of $cell ([stage_file $settings $cell $name]): $message"
        }
    }
    return $record
}

# Simulation context of a cell at the run's corner and supply
proc epsid::flow::context {settings record} {
    set kit [dict get $settings kit]
    set corner [dict get $settings corner]
    set netlist [dict get $record netlist]
    dict create netlist $netlist structure [dict get $record structure] \
        model [epsid::kit::model_card $kit $corner] temp [epsid::kit::corner_temp $corner] \
        vdd [dict get $settings vdd] scale 1.0 inputs [epsid::discovery::pins $netlist input]
}

# STAGES
# Each stage takes and returns the records of the run. A record whose stage
# fails gets a miss and is carried to the end without further work.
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
            epsid::util::write_json [stage_file $settings $cell structure] [epsid::structure::to_json $structure]
        }
        set record
    }
}

proc epsid::flow::discover {settings records} {
    lmap record $records {
        if {[dict get $record miss] eq ""} {
            set record [discover_cell $settings $record]
        }
        set record
    }
}

proc epsid::flow::discover_cell {settings record} {
    set cell [dict get $record cell]
    if {[catch {epsid::discovery::discover [context $settings $record]} result]} {
        dict set record miss [list "discovery: $result"]
        file delete [stage_file $settings $cell discovery]
        return $record
    }
    dict set record discovery $result
    epsid::util::write_json [stage_file $settings $cell discovery] [epsid::discovery::to_json $result]
    puts "discovery $cell: [dict get $result kind], [llength [dict get $result arcs]] delay arcs, [llength [dict get $result constraints]] constraint arcs"
    return $record
}

# Delay and transition tables of every arc and edge, refined in rounds shared by
# all cells, and the pin capacitances, in one batch for all cells
proc epsid::flow::characterise_tables {settings records} {
    set tables {}
    set chargeJobs {}
    set owners {}
    set position 0
    set records [lmap record $records {
        if {[dict get $record miss] eq ""} {
            if {[catch {
                set context [context $settings $record]
                set cellTables {}
                foreach arc [dict get $record discovery arcs] {
                    foreach edge {rise fall} {
                        set stimuli [lmap stimulus [dict get $arc stimuli] {
                            expr {[dict get $stimulus output_edge] eq $edge ? 1 : [continue]}
                        }]
                        if {[llength $stimuli] > 0} {
                            lappend cellTables [dict replace [epsid::nldm::new_table $context $arc $edge] owner $position]
                        }
                    }
                }
                set cellJobs [epsid::nldm::capacitance_jobs $context]
            } message]} {
                dict set record miss [list "tables: $message"]
            } else {
                lappend tables {*}$cellTables
                foreach job $cellJobs {
                    lappend chargeJobs $job
                    lappend owners $position
                }
            }
        }
        incr position
        set record
    }]
    set tables [epsid::nldm::fill_tables $tables]
    set chargeResults [epsid::runner::run capacitance $chargeJobs]

    set position 0
    set result {}
    foreach record $records {
        if {[dict get $record miss] ne ""} {
            lappend result $record
            incr position
            continue
        }
        set cell [dict get $record cell]
        set finished {}
        set misses {}
        foreach table $tables {
            if {[dict get $table owner] != $position} { continue }
            set key [dict get $table key]
            set edge [dict get $table edge]
            if {[dict exists $finished $key $edge]} {
                error "$cell has two arcs [epsid::discovery::describe_key $key]"
            }
            dict set finished $key $edge [epsid::nldm::finish $table]
            set miss [epsid::nldm::miss $table]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }
        set jobs {}
        set results {}
        foreach job $chargeJobs owner $owners chargeResult $chargeResults {
            if {$owner == $position} {
                lappend jobs $job
                lappend results $chargeResult
            }
        }
        set capacitances {}
        if {[catch {epsid::nldm::capacitances [dict get $record discovery inputs] $jobs $results} found]} {
            lappend misses $found
        } else {
            set capacitances $found
        }
        dict set record tables $finished
        dict set record capacitances $capacitances
        dict set record miss $misses
        epsid::util::write_json [stage_file $settings $cell nldm] \
            [epsid::nldm::to_json $cell [corner_tag $settings] [dict get $settings vdd] $finished $capacitances $misses]
        lappend result $record
        incr position
    }
    return $result
}

# Constraint tables of the cells in the run's constraint list, refined in
# rounds shared by all of them. A table that fails leaves its arc out of the
# library and is listed; the cell stays in.
proc epsid::flow::characterise_constraints {settings records} {
    set chosen [dict get $settings constrain]
    set tables {}
    set position 0
    set records [lmap record $records {
        dict set record constraints {}
        dict set record constraint_misses {}
        set cell [dict get $record cell]
        if {[dict get $record miss] eq "" && $cell in $chosen} {
            if {[catch {
                set discovery [dict get $record discovery]
                set cellTables [epsid::constraint::cell_tables [context $settings $record] $discovery]
            } message]} {
                dict set record constraint_misses [list "constraints: $message"]
            } else {
                set measured [lmap table $cellTables {dict get $table key}]
                foreach arc [dict get $discovery constraints] {
                    set key [epsid::discovery::arc_key $arc]
                    if {$key ni $measured} {
                        dict lappend record constraint_misses "[epsid::discovery::describe_key $key]: no trial of it moves or holds an output"
                    }
                }
                foreach table $cellTables {
                    lappend tables [dict replace $table owner $position]
                }
            }
        } else {
            file delete [stage_file $settings $cell constraints]
        }
        incr position
        set record
    }]
    set tables [epsid::constraint::fill_tables $tables]
    set position 0
    set result {}
    foreach record $records {
        set cell [dict get $record cell]
        if {[dict get $record miss] eq "" && $cell in $chosen} {
            set finished {}
            set misses [dict get $record constraint_misses]
            foreach table $tables {
                if {[dict get $table owner] != $position} { continue }
                dict set finished [dict get $table key] [dict get $table edge] [epsid::constraint::finish $table]
                set miss [epsid::constraint::miss $table]
                if {$miss ne ""} {
                    lappend misses $miss
                }
            }
            dict set record constraints $finished
            dict set record constraint_misses $misses
            epsid::util::write_json [stage_file $settings $cell constraints] \
                [epsid::constraint::to_json $cell [corner_tag $settings] [dict get $settings vdd] $finished $misses]
        }
        lappend result $record
        incr position
    }
    return $result
}

# Constraint arcs that signoff/pending lists as left out: the record without
# them, and a line for misses.txt for each
proc epsid::flow::drop_left_out {record tag leftOut} {
    set lines {}
    if {[dict get $record miss] ne "" || [dict size [dict get $record constraints]] == 0} {
        return [list $record $lines]
    }
    set constraints [dict get $record constraints]
    foreach arc [dict get $record discovery constraints] {
        set key [epsid::discovery::arc_key $arc]
        if {![dict exists $constraints $key]} { continue }
        set item [epsid::pending::constraint_key [dict get $record cell] $tag $arc]
        if {[dict exists $leftOut $item]} {
            dict unset constraints $key
            lappend lines "[dict get $record cell]/$tag constraint arc left out, $item as signoff/pending lists it: [dict get $leftOut $item]"
        }
    }
    dict set record constraints $constraints
    list $record $lines
}

# LIBERTY
# Written from the records without a miss; a library with no cell is never
# written. Returns the number of cells written.
proc epsid::flow::write_liberty {settings records command} {
    set tag [corner_tag $settings]
    set leftOut [epsid::pending::left_out [dict get $settings pending]]
    set written {}
    set missLines {}
    foreach record $records {
        lassign [drop_left_out $record $tag $leftOut] record dropped
        lappend missLines {*}$dropped
        if {[dict get $record miss] eq ""} {
            lappend written [dict create discovery [dict get $record discovery] \
                tables [dict get $record tables] capacitances [dict get $record capacitances] \
                constraints [dict get $record constraints]]
            foreach line [dict get $record constraint_misses] {
                lappend missLines "[dict get $record cell]/$tag constraint arc left out, $line"
            }
        } else {
            foreach line [dict get $record miss] {
                lappend missLines "[dict get $record cell]/$tag $line"
            }
        }
    }
    epsid::util::write_file [misses_path $settings] [join $missLines \n]\n
    foreach line $missLines {
        puts "left out: $line"
    }
    if {[llength $written] == 0} {
        error "every cell was left out, so no library was written (misses in [misses_path $settings])"
    }
    set discovery [dict get [lindex $written 0] discovery]
    set conditions [dict create vdd [dict get $settings vdd] \
        temp [epsid::kit::corner_temp [dict get $settings corner]] operating [operating_name $settings] \
        power [dict get $discovery power] ground [dict get $discovery ground]]
    set path [library_path $settings]
    epsid::util::write_file $path [epsid::liberty::library [library_name $settings] $conditions $command $written]
    puts "wrote $path ([llength $written] of [llength $records] cells)"
    return [llength $written]
}

# The command line that the Liberty header names
proc epsid::flow::command_line {settings} {
    set constrain [dict get $settings constrain]
    if {$constrain eq [dict get $settings cells]} {
        set constrain all
    } elseif {[llength $constrain] == 0} {
        set constrain none
    }
    list bin/epsid characterise --kit [dict get $settings kit] --corner [dict get $settings corner] \
        --vdd [dict get $settings vdd] --cells [dict get $settings cells] --constrain $constrain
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
# A child flock holds the lock for as long as this process lives, so that a
# run that is killed never leaves a stale lock behind.
proc epsid::flow::lock {out} {
    variable lock
    file mkdir $out
    set path [file join $out lock]
    set holder [open |[list flock --nonblock $path sh -c {echo held; exec cat >/dev/null} 2>@1] r+]
    fconfigure $holder -buffering line
    set line [gets $holder]
    if {$line ne "held"} {
        catch {close $holder}
        error "output folder $out is in use by another run"
    }
    set lock $holder
}
