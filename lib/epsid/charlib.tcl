package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::deck
package require epsid::libread
package require epsid::arcset
package require epsid::cache
package require sha256
package provide epsid::charlib 0.1

namespace eval epsid::charlib {
    variable cases [epsid::util::project tests cases charlib]
    variable fixtures [epsid::util::project tests fixtures charlib]
    variable library charlib_tt_0p70v
    # A guard against a hang, not an outcome: CharLib is left to finish
    variable guard 3600
    variable input_names {configuration settings subcircuit options model osdi adapter guard}
    variable field_names {generator date charlib pyspice outcome status seconds command message}
}

# RUN FOLDER
# A CharLib run of one cell works in its own folder:
#
#   charlib.yml    library settings, from tests/cases/charlib/library.yml
#   CELL.yml       the cell's configuration, copied from tests/cases/charlib
#   CELL.sp        the subcircuit as EPSID simulates it
#   .spiceinit     loads the OSDI model into the shared ngspice
#   charlib.log    CharLib's output
#   out/           the Liberty CharLib writes
#
# What it produced is kept as a fixture in tests/fixtures/charlib: CELL.lib
# when CharLib wrote a Liberty, CELL.failed when it did not.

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

# INPUTS
# Text of what a CharLib run of a cell is given, by input name. The library
# settings are taken as the template, since the rendered file holds the kit's
# path; the model card and the OSDI file are hashed as files.
proc epsid::charlib::inputs {cell guard} {
    variable cases
    set cellConfig [file join $cases $cell.yml]
    if {![file readable $cellConfig]} {
        error "no CharLib configuration for $cell in $cases"
    }
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    dict create \
        configuration [epsid::util::read_file $cellConfig] \
        settings [epsid::util::read_file [file join $cases library.yml]] \
        subcircuit [epsid::deck::cell_netlist $netlist] \
        options ".option [epsid::deck::solver_options main]" \
        adapter [epsid::util::read_file [epsid::util::project tests charlib charlib_shared.py]] \
        guard $guard
}

# SHA-256 of every input, in the order of the header
proc epsid::charlib::hashes {inputs} {
    variable input_names
    set files [dict create model [epsid::kit::model_card asap7 tt] osdi [epsid::kit::osdi asap7]]
    set hashes {}
    foreach name $input_names {
        if {[dict exists $files $name]} {
            dict set hashes $name [epsid::cache::file_sha256 [dict get $files $name]]
        } else {
            dict set hashes $name [sha2::sha256 -hex -- [encoding convertto utf-8 [dict get $inputs $name]]]
        }
    }
    return $hashes
}

# Writes the run folder of a cell for the kit's TT corner at 0.70 V from its inputs
proc epsid::charlib::prepare {cell dir inputs} {
    variable cases
    file delete -force $dir
    file mkdir $dir

    # The flops find no DC operating point with ngspice's default solver
    # settings, so the netlist file carries EPSID's own option line, and CharLib
    # simulates with the setting that every EPSID deck and signoff use.
    epsid::util::write_file [file join $dir $cell.sp] \
        "[dict get $inputs options]\n[dict get $inputs subcircuit]\n"

    set settings [epsid::deck::render [dict get $inputs settings] [dict create \
        MODEL [epsid::kit::model_card asap7 tt] NETLIST $cell.sp CELL $cell]]
    epsid::util::write_file [file join $dir charlib.yml] $settings
    epsid::util::write_file [file join $dir $cell.yml] [dict get $inputs configuration]
    epsid::util::write_file [file join $dir .spiceinit] \
        "set num_threads=1\nosdi '[epsid::kit::osdi asap7]'\n"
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

proc epsid::charlib::python {venv} {
    set python [file join [file normalize $venv] bin python]
    if {![file executable $python]} {
        error "no CharLib environment at $venv: run 'make charlib-env' first"
    }
    return $python
}

# Installed versions of CharLib and PySpice, as a dict
proc epsid::charlib::versions {venv} {
    set script {import importlib.metadata as m; print(m.version('charlib'), m.version('PySpice'))}
    lassign [exec [python $venv] -c $script] charlib pyspice
    dict create charlib $charlib pyspice $pyspice
}

# Command that runs CharLib in the current folder. timeout puts it in a process
# group of its own, so setpriv's death signal ends it with its parent.
proc epsid::charlib::command {venv seconds} {
    list setpriv --pdeathsig TERM -- timeout $seconds [python $venv] \
        [epsid::util::project tests charlib charlib_shared.py] run .
}

# FIXTURES
proc epsid::charlib::fixture_paths {dir cell} {
    list [file join $dir $cell.lib] [file join $dir $cell.failed]
}

# Fixture text of a run: the header, then CharLib's Liberty when it wrote one.
# FIELDS holds generator, date, charlib, pyspice, outcome, status and seconds,
# and command and message for a failed run.
proc epsid::charlib::fixture_text {cell fields hashes {liberty ""}} {
    variable field_names
    set lines [list "/* CharLib fixture of $cell"]
    foreach name $field_names {
        if {[dict exists $fields $name]} {
            set value [dict get $fields $name]
            if {[regexp {[\n\r]|\*/} $value]} {
                error "fixture field $name of $cell cannot stand in a header: $value"
            }
            lappend lines " * $name $value"
        }
    }
    dict for {name hash} $hashes {
        lappend lines " * input $name $hash"
    }
    lappend lines " */"
    set text "[join $lines \n]\n"
    if {$liberty ne ""} {
        append text $liberty
    }
    return $text
}

# Reads the fixture of a cell: a dict of path, fields and inputs (name to
# SHA-256). A missing, doubled or garbled fixture fails with its path.
proc epsid::charlib::fixture {dir cell} {
    variable input_names
    variable field_names
    lassign [fixture_paths $dir $cell] liberty failed
    set present [lmap path [list $liberty $failed] {expr {[file exists $path] ? $path : [continue]}}]
    if {[llength $present] == 0} {
        error "CharLib fixture of $cell is missing: neither $liberty nor $failed exists; run 'make charlib'"
    }
    if {[llength $present] == 2} {
        error "CharLib fixture of $cell is doubled: both $liberty and $failed exist"
    }
    set path [lindex $present 0]
    set lines [split [string trimright [epsid::util::read_file $path] \n] \n]
    set garbled "CharLib fixture header of $cell is garbled ($path)"
    if {[lindex $lines 0] ne "/* CharLib fixture of $cell"} {
        error "$garbled: line 1 is not '/* CharLib fixture of $cell'"
    }
    set fields {}
    set inputs {}
    set closed 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq " */"} {
            set closed 1
            break
        }
        if {[regexp {^ \* input (\S+) (\S+)$} $line -> name hash]} {
            if {$name ni $input_names || [dict exists $inputs $name] || ![regexp {^[0-9a-f]{64}$} $hash]} {
                error "$garbled: line $number: $line"
            }
            dict set inputs $name $hash
        } elseif {[regexp {^ \* (\S+) (\S.*)$} $line -> name value] && $name in $field_names
                && ![dict exists $fields $name]} {
            dict set fields $name $value
        } else {
            error "$garbled: line $number: $line"
        }
    }
    if {!$closed} {
        error "$garbled: no line ' */' ends the header"
    }
    set status [expr {$path eq $liberty ? "ok" : "failed"}]
    set wanted {generator date charlib pyspice outcome status seconds}
    if {$status eq "failed"} {
        lappend wanted command message
    }
    foreach name $wanted {
        if {![dict exists $fields $name]} {
            error "$garbled: no $name"
        }
    }
    foreach name $input_names {
        if {![dict exists $inputs $name]} {
            error "$garbled: no input $name"
        }
    }
    if {[dict get $fields status] ne $status} {
        error "$garbled: status [dict get $fields status] in a [file extension $path] file"
    }
    if {[dict get $fields outcome] ni {finished guard}
            || ([dict get $fields outcome] eq "guard" && $status ne "failed")} {
        error "$garbled: outcome [dict get $fields outcome]"
    }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} [dict get $fields date]]} {
        error "$garbled: date [dict get $fields date]"
    }
    if {!([string is double -strict [dict get $fields seconds]] && [dict get $fields seconds] >= 0)} {
        error "$garbled: seconds [dict get $fields seconds]"
    }
    dict create path $path fields $fields inputs $inputs
}

# Inputs whose hash in the fixture differs from today's, one line each
proc epsid::charlib::stale {fixture today} {
    set lines {}
    dict for {name hash} $today {
        set recorded [dict get $fixture inputs $name]
        if {$recorded ne $hash} {
            lappend lines "input $name hashes [string range $recorded 0 11] in the fixture and [string range $hash 0 11] today"
        }
    }
    return $lines
}

# The fixture of a cell, checked against the inputs CharLib would be given today
proc epsid::charlib::current_fixture {dir cell today} {
    set fixture [fixture $dir $cell]
    set changed [stale $fixture $today]
    if {[llength $changed] > 0} {
        error "CharLib fixture of $cell is stale ([dict get $fixture path]): [join $changed {; }]; run 'make charlib'"
    }
    return $fixture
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
# delay arcs alone and is "" when EPSID has no discovery of the cell. A run that
# failed, or that the guard stopped, is seen as its command and message.
proc epsid::charlib::seen {fixture cell kitPaths epsid} {
    set fields [dict get $fixture fields]
    if {[dict get $fields status] eq "failed"} {
        return [list "[dict get $fields command] fails: [dict get $fields message]"]
    }

    set path [dict get $fixture path]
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
