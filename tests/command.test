source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::command

set base [file join $::epsid_root build test command-[pid]]
file delete -force $base
file mkdir $base

proc cell_text {path cell} {
    set text [epsid::util::read_file $path]
    set first [string first "  cell ($cell) \{" $text]
    if {$first < 0} {
        error "$path has no cell $cell"
    }
    set last [string first "\n  \}\n" $text $first]
    string range $text $first $last
}

# Processes whose command line names a folder
proc leftovers {folder} {
    set count 0
    foreach entry [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        if {[catch {open [file join $entry cmdline] r} channel]} { continue }
        # A process that ends between open and read fails the read, and it is
        # no longer running.
        set failed [catch {read $channel} text]
        catch {close $channel}
        if {$failed} { continue }
        set line [string map {\0 " "} $text]
        if {[string first $folder $line] >= 0 && [regexp {ngspice|parallel|epsid} $line]} {
            incr count
        }
    }
    return $count
}

set inverter INVx1_ASAP7_75t_R
set sample [file join $::epsid_root liberty epsid_tt_0p70v.lib]

# BAD OPTIONS
# Each is refused with status 2 and a message naming the option, before the
# output folder is made.
set number 0
foreach {arguments message} [list \
    {--jobs abc}              {*--jobs must be a whole number*'abc'*} \
    {--jobs -1}               {*--jobs must be a whole number*'-1'*} \
    {--jobs 2x}               {*--jobs must be a whole number*'2x'*} \
    {--jobs 0}                {*--jobs must be a whole number*'0'*} \
    {--jobs 1025}             {*--jobs must be a whole number from 1 to 1024*} \
    {--vdd abc}               {*--vdd must be a supply*'abc'*} \
    {--vdd 0}                 {*--vdd must be a supply*'0'*} \
    {--vdd -0.7}              {*--vdd must be a supply*'-0.7'*} \
    {--vdd 7}                 {*--vdd must be a supply*'7'*} \
    {--vdd 1.001}             {*--vdd must be a supply in volts from 0.1 to 1.0*} \
    {--kit nokit}             {*unknown kit 'nokit'*} \
    {--corner xx}             {*--corner must be one of tt, ff, ss*} \
    {--colour red}            {*unknown option --colour*} \
    {--jobs 2 --jobs 3}       {*--jobs is given twice*} \
    [list --cells "$inverter NOPE_cell"]       {*--cells: NOPE_cell not found*} \
    [list --cells "$inverter $inverter"]       {*--cells names INVx1_ASAP7_75t_R twice*} \
    [list --cells "$inverter x;y"]             {*--cells: 'x;y' is not a cell name*} \
    {--cells invx1_asap7_75t_r}                {*--cells: invx1_asap7_75t_r is spelled INVx1_ASAP7_75t_R in the kit netlist*} \
    [list --cells "$inverter Nand2XP33_asap7_75T_R"] {*--cells: Nand2XP33_asap7_75T_R is spelled NAND2xp33_ASAP7_75t_R in the kit netlist*} \
    {--cells {}}              {*--cells needs at least one cell name*} \
    [list $inverter]          {*unexpected argument*} \
    {--constrain DHLx1_ASAP7_75t_R} {*--constrain names DHLx1_ASAP7_75t_R, which is not in --cells*} \
    {--constrain "\{"}        {*--constrain must be all, none or cells of --cells*} \
    {--pending no_such_list}  {*--pending: cannot read no_such_list*} \
] {
    incr number
    test command-refused-$number "characterise $arguments is refused before any folder is made" -body {
        set out [file join $base refused-$number]
        set all [concat [list --out $out] $arguments]
        if {"--cells" ni $arguments && $inverter ni $arguments} {
            lappend all --cells $inverter
        }
        lassign [epsid characterise {*}$all] status output
        list $status [string match $message $output] [file exists $out]
    } -result {2 1 0}
}

# A kit root that ngspice cannot read is refused before any folder is made. The
# same names with a space or a ';' run.
proc linked_kit {name} {
    set root [file join $::base kits $name]
    file mkdir [file join $root asap7]
    foreach entry [glob -directory [file join [epsid::kit::pdk_root] asap7] *] {
        file link -symbolic [file join $root asap7 [file tail $entry]] $entry
    }
    return $root
}

proc with_pdk_root {root script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $root
    try {
        uplevel 1 $script
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
    }
}

set number 0
foreach {name character} [list "it's" ' {dq"x} \" {a$b} \$ {a`b} ` "a\{b" "\{"] {
    incr number
    test command-kit-refused-$number "a PDK_ROOT holding $character is refused with status 2" -body {
        set root [linked_kit $name]
        set out [file join $base kit-refused-$number]
        with_pdk_root $root {
            lassign [epsid netlist --cells $inverter --out $out] status output
        }
        list $status [string first "epsid: PDK_ROOT holds the character $character ($root)," $output] [file exists $out]
    } -result {2 0 0}
}

test command-kit-taken {a PDK_ROOT with a space or a ';' reads the kit netlist} -body {
    lmap name {"kit with space" "kit;x"} {
        set root [linked_kit $name]
        set out [file join $base "kit-taken [string length $name]"]
        with_pdk_root $root {
            lassign [epsid netlist --cells $inverter --out $out] status output
        }
        list $status [dict get [epsid::util::read_json [file join $out cells $inverter netlist.json]] source]
    }
} -result [list [list 0 "$base/kits/kit with space/asap7/netlist/asap7sc7p5t_28_R.sp"] \
    [list 0 "$base/kits/kit;x/asap7/netlist/asap7sc7p5t_28_R.sp"]]

test command-refused-no-value {an option without its value does not take the next option} -body {
    set out [file join $base refused-no-value]
    lassign [epsid characterise --cells $inverter --vdd --out $out] status output
    list $status [string match {*option --vdd needs a value*} $output] [file exists $out]
} -result {2 1 0}

test command-refused-command {an unknown command prints the usage} -body {
    lassign [epsid characterize --cells $inverter] status output
    list $status [string match {*unknown command 'characterize'*usage: epsid*} $output]
} -result {2 1}

test command-refused-file {an output folder that is a file is refused} -body {
    set out [file join $base plain-file]
    epsid::util::write_file $out text
    lassign [epsid characterise --cells $inverter --out $out] status output
    list $status [string match {*is a file, not a folder*} $output]
} -result {2 1}

test command-limits-inside {values at each limit are taken} -body {
    set settings [epsid::command::parse {
        kit    {value KIT check kit default asap7 help ""}
        corner {value CORNER check corner default tt help ""}
        vdd    {value VOLTS check supply default "" help ""}
        jobs   {value N check jobs default "" help ""}
        out    {value FOLDER check folder default build help ""}
    } {--vdd 0.1 --jobs 1024}]
    list [dict get $settings vdd] [dict get $settings jobs] \
        [catch {epsid::command::check_supply {} vdd 0.099}] [catch {epsid::command::check_supply {} vdd 1.0}]
} -result {0.10 1024 1 0}

test command-constrain-words {--constrain all takes --cells, none takes no cell, a list is kept} -body {
    set settings {cells {A B C}}
    list [epsid::command::check_constrain $settings constrain all] \
        [epsid::command::check_constrain $settings constrain none] \
        [epsid::command::check_constrain $settings constrain {C A}]
} -result {{A B C} {} {C A}}

# QUOTING
# A folder name with a space and a semicolon runs no command of its own.
test command-folder-name {a run into a folder named with a space and ';' works and runs nothing else} -body {
    set out [file join $base "name with space;touch cli-injected;"]
    set first [lindex [epsid netlist --cells $inverter --out $out] 0]
    set second [lindex [epsid discover --cells $inverter --jobs 2 --out $out] 0]
    set injected [exec find $base $::epsid_root -maxdepth 1 -name cli-injected]
    append injected [exec find $base -name cli-injected]
    list $first $second [file exists [file join $out cells $inverter discovery.json]] $injected
} -result {0 0 1 {}}

# INTERRUPTION
# Each signal goes to the bin/epsid process alone while its first batch runs. An
# ngspice on PATH that waits before the real one keeps that batch running until
# the signal, whatever the machine's speed; it answers -v at once, because the
# cache key holds the version line. A second run into the same folder is
# refused while the first lives.
set shim [file join $base shim]
set hold [file join $base never-released]
epsid::util::write_file [file join $shim ngspice] [string map [list @REAL@ [auto_execok ngspice] @HOLD@ $hold] {#!/bin/sh
case "$1" in -v) exec @REAL@ "$@" ;; esac
while [ ! -e "@HOLD@" ]; do sleep 0.1; done
exec @REAL@ "$@"
}]
file attributes [file join $shim ngspice] -permissions 0755

# Polls a condition every 100 ms, at most LIMIT times. The limits only guard
# against a hang and lie far above what any machine needs.
proc wait_for {condition limit} {
    for {set try 0} {$try < $limit} {incr try} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 100
    }
    return 0
}

# ngspice processes of a run folder, the waiting ones included
proc simulations {folder} {
    set count 0
    foreach entry [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        if {[catch {open [file join $entry cmdline] r} channel]} { continue }
        set failed [catch {read $channel} text]
        catch {close $channel}
        if {$failed} { continue }
        set line [string map {\0 " "} $text]
        if {[string first $folder $line] >= 0 && [string match {*ngspice -b *} $line]} {
            incr count
        }
    }
    return $count
}

proc interrupted {signal} {
    set out [file join $::base signal-$signal]
    set log [file join $::base signal-$signal.log]
    set script [file join $::epsid_root bin epsid]
    set path $::env(PATH)
    set ::env(PATH) $::shim:$path
    set pid [exec [info nameofexecutable] $script characterise --cells $::inverter --jobs 2 --out $out >$log 2>@1 &]
    set ::env(PATH) $path
    set running [wait_for {[simulations $out] > 0} 6000]
    set second [epsid characterise --cells $::inverter --out $out]
    set before [simulations $out]
    exec kill -$signal $pid
    set ended [wait_for {[leftovers $out] == 0} 1200]
    set seen {}
    for {set check 0} {$check < 10} {incr check} {
        after 100
        lappend seen [leftovers $out]
    }
    list $running [expr {$before > 0}] [lindex $second 0] [string match {*is in use by another run*} [lindex $second 1]] \
        $ended [expr {[lsearch -not $seen 0] < 0}]
}

foreach signal {TERM INT HUP} {
    test command-signal-$signal "SIG$signal to bin/epsid ends its GNU parallel and ngspice runs" -body {
        interrupted $signal
    } -result {1 1 1 1 1 1}
}

test command-rerun {a rerun after an interruption writes the tables of an uninterrupted run} -body {
    set out [file join $base signal-TERM]
    lassign [epsid characterise --cells $inverter --out $out] status output
    set built [file join $out lib tt_0p70v epsid_tt_0p70v.lib]
    list $status [expr {[cell_text $built $inverter] eq [cell_text $sample $inverter]}]
} -result {0 1}

# STAGES FROM STORED FILES
test command-stored-stages {table and Liberty stages from the stored files write the same Liberty} -body {
    set out [file join $base signal-TERM]
    set built [file join $out lib tt_0p70v epsid_tt_0p70v.lib]
    set first [epsid::util::read_file $built]
    set nldm [lindex [epsid nldm --cells $inverter --out $out] 0]
    file delete $built
    set liberty [lindex [epsid liberty --cells $inverter --out $out] 0]
    list $nldm $liberty [expr {[epsid::util::read_file $built] eq $first}]
} -result {0 0 1}

test command-stored-missing {a stage without the files of the one before names the command to run} -body {
    epsid liberty --cells BUFx2_ASAP7_75t_R --out [file join $base signal-TERM]
} -match glob -result {1 {*BUFx2_ASAP7_75t_R has no netlist file*run 'bin/epsid netlist' on it first*}}

# LEFT OUT CELLS
# AO333x1 has nine inputs, more than discovery takes, so it is left out.
test command-left-out-some {a cell left out gives status 3 and a library of the others} -body {
    set out [file join $base signal-TERM]
    lassign [epsid characterise --cells "$inverter AO333x1_ASAP7_75t_R" --out $out] status output
    set built [file join $out lib tt_0p70v epsid_tt_0p70v.lib]
    list $status [regexp -all {\n  cell \(} [epsid::util::read_file $built]] \
        [string match {AO333x1_ASAP7_75t_R/tt_0p70v discovery:*inputs*} [epsid::util::read_file [file join $out lib tt_0p70v misses.txt]]]
} -result {3 1 1}

test command-left-out-all {a run whose only cell is left out fails and keeps the library it had} -body {
    set out [file join $base signal-TERM]
    set built [file join $out lib tt_0p70v epsid_tt_0p70v.lib]
    set before [epsid::util::read_file $built]
    lassign [epsid characterise --cells AO333x1_ASAP7_75t_R --out $out] status output
    list $status [string match {*every cell was left out, so no library was written*} $output] \
        [expr {[epsid::util::read_file $built] eq $before}]
} -result {1 1 1}

# STAGE TABLE
# A stage registered here is listed, dispatched and put in the run order like
# the real ones. It reads the netlist files and writes each cell's port count.
proc count_ports {settings records} {
    set lines [lmap record $records {
        if {[dict get $record miss] ne ""} { continue }
        string cat [dict get $record cell] " " [llength [dict get $record netlist ports]]
    }]
    epsid::util::write_file [file join [dict get $settings out] ports.txt] [join $lines \n]
    return $records
}

test command-stage-registered {a registered stage runs through the usage, dispatch and run order} -body {
    epsid::flow::stage ports {netlist} {} count_ports "count the ports of the stored netlist files"
    try {
        set out [file join $base stage-registered]
        set usage [epsid::command::usage $epsid::command::options]
        set before [epsid::command::main [list ports --cells $inverter --out $out]]
        set netlist [epsid::command::main [list netlist --cells $inverter --out $out]]
        set after [epsid::command::main [list ports --cells $inverter --out $out]]
        list [regexp -line {^  ports +count the ports of the stored netlist files$} $usage] $before $netlist $after \
            [epsid::util::read_file [file join $out ports.txt]] \
            [lindex [dict get [epsid::command::commands] characterise] 1]
    } finally {
        dict unset epsid::flow::stages ports
    }
} -match glob -output {*left out: INVx1_ASAP7_75t_R INVx1_ASAP7_75t_R has no netlist file*run 'bin/epsid netlist' on it first*} \
    -result {1 3 0 0 {INVx1_ASAP7_75t_R 4} {netlist discover vth nldm constraints liberty ports}}

test command-stage-unknown-file {a stage that reads no kind of stage file is refused} -body {
    epsid::flow::stage nofile {nokit} {} count_ports "reads a file that no stage writes"
} -returnCodes error -result {stage nofile reads 'nokit', which is no kind of stage file}

file delete -force $base
cleanupTests
