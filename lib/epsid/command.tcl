package require epsid::kit
package require epsid::netlist
package require epsid::flow
package require epsid::pending
package require epsid::util
package provide epsid::command 0.1

namespace eval epsid::command {
    # Exit statuses
    variable done 0
    variable failed 1
    variable misuse 2
    variable left_out 3
    variable most_jobs 1024
    variable supply_range {0.1 1.0}

    # Checked in this order. The supply needs the kit, --constrain needs the
    # cells, and the cells follow the cheap checks because they are looked up
    # in the kit netlist.
    variable options {
        kit    {value KIT        check kit    default asap7 help "process kit"}
        corner {value CORNER     check corner default tt    help "model corner: tt, ff or ss"}
        vdd    {value VOLTS      check supply default ""    help "supply, a decimal from 0.1 to 1.0 V to the millivolt (default: the kit's nominal voltage)"}
        jobs   {value N          check jobs   default ""    help "ngspice processes at once, 1 to 1024 (default: nproc)"}
        out    {value FOLDER     check folder default build help "output folder"}
        cells  {value "CELL ..." check cells  help "cells of the kit netlist, in one argument"}
        constrain {value "all|none|CELL ..." check constrain default all help "cells whose constraint arcs are measured"}
        pending {value FILE check pending default "" help "pending list whose constraint arcs left out are not written (default: signoff/pending)"}
    }
}

# COMMAND TABLE
proc epsid::command::commands {} {
    set commands {}
    foreach name [epsid::flow::stages] {
        dict set commands $name [list [epsid::flow::stage_field $name help] [list $name]]
    }
    dict set commands characterise [list "every stage from the kit netlist to the Liberty file" [epsid::flow::stages]]
}

proc epsid::command::usage {options} {
    set lines [list "usage: epsid COMMAND --cells \"CELL ...\" ?option value ...?" "" "commands:"]
    dict for {name command} [commands] {
        lappend lines [format "  %-13s %s" $name [lindex $command 0]]
    }
    lappend lines "" "options:"
    dict for {name option} $options {
        lappend lines [format "  %-20s %s" "--$name [dict get $option value]" [dict get $option help]]
    }
    lappend lines "" "exit status: 0 every cell and arc written, $::epsid::command::left_out some cells or arcs left out," \
        "$::epsid::command::failed failure, $::epsid::command::misuse bad command or option"
    join $lines \n
}

# OPTION PARSING
proc epsid::command::parse {options arguments} {
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![string match --* $word]} {
            error "unexpected argument '$word' (cells go in --cells)"
        }
        set name [string range $word 2 end]
        if {![dict exists $options $name]} {
            error "unknown option $word"
        }
        if {[dict exists $given $name]} {
            error "option $word is given twice"
        }
        if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]]} {
            error "option $word needs a value ([dict get $options $name value])"
        }
        set arguments [lassign $arguments value]
        dict set given $name $value
    }

    # Defaults, then checks in order
    set settings [dict create given [dict keys $given]]
    dict for {name option} $options {
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {[dict exists $option default]} {
            set value [dict get $option default]
        } else {
            error "option --$name is required"
        }
        dict set settings $name $value
    }
    dict for {name option} $options {
        dict set settings $name [check_[dict get $option check] $settings $name [dict get $settings $name]]
    }
    return $settings
}

proc epsid::command::check_kit {settings name value} {
    epsid::kit::check $value
    return $value
}

proc epsid::command::check_corner {settings name value} {
    if {$value ni [epsid::kit::corner_names]} {
        error "--corner must be one of [join [epsid::kit::corner_names] {, }], not '$value'"
    }
    return $value
}

# Supply in canonical form
proc epsid::command::check_supply {settings name value} {
    variable supply_range
    if {$value eq "" && $name ni [dict get $settings given]} {
        return [epsid::kit::nominal_voltage [dict get $settings kit]]
    }
    lassign $supply_range low high
    if {[catch {epsid::util::decimal $value} canonical] || $canonical < $low || $canonical > $high} {
        error "--vdd must be a supply in volts from $low to $high, to the millivolt, written as a plain decimal (0.7), not '$value'"
    }
    return $canonical
}

proc epsid::command::check_jobs {settings name value} {
    variable most_jobs
    if {$value eq "" && $name ni [dict get $settings given]} {
        return [exec nproc]
    }
    if {![string is digit -strict $value] || [scan $value %d] < 1 || [scan $value %d] > $most_jobs} {
        error "--jobs must be a whole number from 1 to $most_jobs, not '$value'"
    }
    return [scan $value %d]
}

proc epsid::command::check_folder {settings name value} {
    if {$value eq ""} {
        error "--out needs a folder name"
    }
    set path [epsid::util::absolute $value]
    if {[file exists $path] && ![file isdirectory $path]} {
        error "--out $value is a file, not a folder"
    }
    return $path
}

# Distinct cells of the kit, spelled as in its netlist
proc epsid::command::check_cells {settings name value} {
    if {[catch {llength $value} count] || $count == 0} {
        error "--cells needs at least one cell name"
    }
    set seen {}
    foreach cell $value {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "--cells: '$cell' is not a cell name"
        }
        if {[string tolower $cell] in $seen} {
            error "--cells names $cell twice"
        }
        lappend seen [string tolower $cell]
    }
    set path [epsid::kit::netlist [dict get $settings kit]]
    set absent [epsid::netlist::absent $path $value]
    if {[llength $absent] > 0} {
        error "--cells: [join $absent {, }] not found in $path"
    }

    # Later stages match cell names exactly, so a name must be written as the
    # kit writes it, although ngspice and the search above ignore case.
    foreach cell $value {
        set spelled [epsid::netlist::spelling $path $cell]
        if {$spelled ne $cell} {
            error "--cells: $cell is spelled $spelled in the kit netlist"
        }
    }
    return $value
}

# Cells to constrain
proc epsid::command::check_constrain {settings name value} {
    switch -- $value {
        all { return [dict get $settings cells] }
        none { return {} }
    }
    if {[catch {llength $value} count] || $count == 0} {
        error "--constrain must be all, none or cells of --cells, not '$value'"
    }
    foreach cell $value {
        if {$cell ni [dict get $settings cells]} {
            error "--constrain names $cell, which is not in --cells"
        }
    }
    return $value
}

# Readable pending file
proc epsid::command::check_pending {settings name value} {
    if {$value eq "" && $name in [dict get $settings given]} {
        error "--pending needs a file name"
    }
    if {$value eq ""} {
        set value [epsid::util::project signoff pending]
    }
    set path [epsid::util::absolute $value]
    if {![file isfile $path] || ![file readable $path]} {
        error "--pending: cannot read $value"
    }
    if {[catch {epsid::pending::rows $path} message]} {
        error "--pending: $message"
    }
    return $path
}

# COMMAND DISPATCH
proc epsid::command::main {arguments {options ""}} {
    variable done
    variable failed
    variable misuse
    variable left_out
    if {$options eq ""} {
        set options $epsid::command::options
    }
    set commands [commands]
    set arguments [lassign $arguments name]
    if {$name in {"" help -h --help}} {
        puts [usage $options]
        return [expr {$name eq "" ? $misuse : $done}]
    }
    if {![dict exists $commands $name]} {
        puts stderr "epsid: unknown command '$name'\n\n[usage $options]"
        return $misuse
    }
    if {[catch {parse $options $arguments} settings]} {
        puts stderr "epsid: $settings"
        return $misuse
    }
    if {[catch {run $settings [lindex [dict get $commands $name] 1]} written]} {
        puts stderr "epsid: $written"
        return $failed
    }
    return [expr {$written ? $done : $left_out}]
}

# Whether nothing was left out
proc epsid::command::run {settings stages} {
    set started [clock milliseconds]
    epsid::flow::lock [dict get $settings out]
    epsid::flow::configure $settings
    set records [epsid::flow::run_stages $settings $stages]
    epsid::flow::summary $started
    set lines [epsid::flow::left_out $records]
    foreach line $lines {
        puts "left out: $line"
    }
    expr {[llength $lines] == 0}
}
