package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::deck
package require epsid::libread
package require epsid::arcset
package provide epsid::charlib 0.1

namespace eval epsid::charlib {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases charlib]
    variable library charlib_tt_0p70v
}

# RUN FOLDER
# A CharLib run of one cell works in its own folder:
#
#   charlib.yml    library settings, from tests/cases/charlib/library.yml
#   CELL.yml       the cell's configuration, copied from tests/cases/charlib
#   CELL.sp        the subcircuit as EPSID simulates it
#   .spiceinit     loads the OSDI model into the shared ngspice
#   charlib.log    CharLib's output
#   result.txt     status ok, or status failed with the command and message
#   out/           the Liberty CharLib writes

proc epsid::charlib::configured_cells {} {
    variable cases
    lsort [lmap path [glob -nocomplain -directory $cases *_ASAP7_75t_R.yml] {
        file rootname [file tail $path]
    }]
}

proc epsid::charlib::liberty_path {dir} {
    variable library
    file join $dir out $library.lib
}

# Writes the run folder of a cell for the kit's TT corner at 0.70 V
proc epsid::charlib::prepare {cell dir} {
    variable cases
    set cellConfig [file join $cases $cell.yml]
    if {![file readable $cellConfig]} {
        error "no CharLib configuration for $cell in $cases"
    }
    file delete -force $dir
    file mkdir $dir

    # The flops find no DC operating point with ngspice's default solver
    # settings, so the netlist file carries EPSID's own option line, and CharLib
    # simulates with the setting that every EPSID deck and signoff use.
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    epsid::util::write_file [file join $dir $cell.sp] \
        ".option [epsid::deck::solver_options main]\n[epsid::deck::cell_netlist $netlist]\n"

    set settings [epsid::deck::render [epsid::util::read_file [file join $cases library.yml]] [dict create \
        MODEL [epsid::kit::model_card asap7 tt] NETLIST $cell.sp CELL $cell]]
    epsid::util::write_file [file join $dir charlib.yml] $settings
    file copy $cellConfig [file join $dir $cell.yml]
    epsid::util::write_file [file join $dir .spiceinit] \
        "set num_threads=1\nosdi [epsid::kit::osdi asap7]\n"
    return $dir
}

# ENVIRONMENT
# CharLib runs one ngspice thread and no display. HOME and matplotlib's cache
# stay inside the output folder, so that an empty HOME works.
proc epsid::charlib::environment {out} {
    global env
    set library [expr {[info exists env(NGSPICE_LIBRARY_PATH)] && $env(NGSPICE_LIBRARY_PATH) ne ""
        ? $env(NGSPICE_LIBRARY_PATH) : "/usr/local/lib/libngspice.so"}]
    if {![file readable $library]} {
        error "ngspice shared library not found: $library"
    }
    set env(NGSPICE_LIBRARY_PATH) $library
    set env(OMP_NUM_THREADS) 1
    set env(MPLBACKEND) Agg
    set env(MPLCONFIGDIR) [file join $out matplotlib]
    set env(HOME) [file join $out home]
    set env(PYTHONHASHSEED) 0
    set env(PYTHONUNBUFFERED) 1
    file mkdir $env(MPLCONFIGDIR) $env(HOME)
}

# Command that runs CharLib in the current folder. timeout puts it in a process
# group of its own, so setpriv's death signal ends it with its parent.
proc epsid::charlib::command {venv seconds} {
    variable root
    set python [file join [file normalize $venv] bin python]
    if {![file executable $python]} {
        error "no CharLib environment at $venv: run 'make charlib-env' first"
    }
    list setpriv --pdeathsig TERM -- timeout $seconds $python \
        [file join $root tests charlib charlib_shared.py] run .
}

# RESULTS
proc epsid::charlib::write_result {dir result} {
    epsid::util::write_file [file join $dir result.txt] "$result\n"
}

# Dict of status (ok or failed) and, for a failed run, command and message
proc epsid::charlib::result {dir cell} {
    set path [file join $dir result.txt]
    if {![file exists $path]} {
        error "$cell has no CharLib result ($path): run 'make charlib' first"
    }
    set result [string trim [epsid::util::read_file $path]]
    if {[catch {dict size $result}] || ![dict exists $result status]
            || [dict get $result status] ni {ok failed}
            || ([dict get $result status] eq "failed" && ![dict exists $result message])} {
        error "CharLib result of $cell is garbled: $path"
    }
    return $result
}

# Arc set of a cell in CharLib's Liberty. CharLib writes cell names in capitals,
# so the cell is found without regard to case. A file that is missing or does
# not parse, a cell that is absent and a cell without a timing group all fail.
proc epsid::charlib::arcs {path cell kinds} {
    if {![file exists $path]} {
        error "CharLib wrote no Liberty for $cell: $path is missing"
    }
    if {[catch {epsid::libread::parse_file $path} tree]} {
        error "CharLib Liberty of $cell does not parse: $tree"
    }
    set names [lsearch -all -inline -exact -nocase [epsid::libread::cells $tree] $cell]
    if {[llength $names] != 1} {
        error "CharLib Liberty $path holds [llength $names] cells named $cell without regard to case"
    }
    set name [lindex $names 0]
    set timed 0
    set node [epsid::libread::cell $tree $name]
    foreach pin [epsid::libread::pins $node] {
        incr timed [llength [epsid::libread::timing [epsid::libread::pin $node $pin]]]
    }
    if {$timed == 0} {
        error "CharLib Liberty $path has no timing group for $cell"
    }
    set arcSet [epsid::arcset::from_liberty $tree $name $kinds]
    dict set arcSet cell $cell
    return $arcSet
}

proc epsid::charlib::Lines {differences prefix other} {
    if {[llength $differences] == 0} {
        return {}
    }
    lmap line [split [epsid::arcset::format_differences $differences charlib $other] \n] {
        string cat $prefix $line
    }
}

# What was seen for a cell, one line each. The kit's set is compared in delay
# arcs, and in constraint arcs too where CharLib writes any. EPSID's set holds
# delay arcs alone and is "" when EPSID has no discovery of the cell.
proc epsid::charlib::seen {dir cell kitPaths epsid} {
    set result [result $dir $cell]
    if {[dict get $result status] eq "failed"} {
        return [list "[dict get $result command] fails: [dict get $result message]"]
    }

    set path [liberty_path $dir]
    set constraints [dict size [dict get [arcs $path $cell constraint] tuples]]
    set kinds [expr {$constraints > 0 ? "all" : "delay"}]
    set kit [epsid::arcset::from_files $kitPaths $cell $kinds]
    set lines [Lines [epsid::arcset::compare [arcs $path $cell $kinds] $kit] "against the kit, " kit]
    if {$epsid ne ""} {
        lappend lines {*}[Lines [epsid::arcset::compare [arcs $path $cell delay] $epsid] "against EPSID, " epsid]
    }
    return $lines
}

# PENDING ROWS
# Reasons of the rows charlib:CELL, in file order
proc epsid::charlib::listed {pendingPath cell} {
    set rows {}
    foreach line [split [epsid::util::read_file $pendingPath] \n] {
        if {[regexp {^charlib:(\S+)\s+(\S.*?)\s*$} $line -> name reason] && $name eq $cell} {
            lappend rows $reason
        }
    }
    return $rows
}

# Lines seen but not listed, and rows listed but no longer seen
proc epsid::charlib::unmatched {seen listed} {
    set unlisted [lmap line $seen {expr {$line in $listed ? [continue] : $line}}]
    set stale [lmap row $listed {expr {$row in $seen ? [continue] : $row}}]
    list $unlisted $stale
}
