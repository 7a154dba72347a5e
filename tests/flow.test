source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::flow
package require epsid::logic

set base [file join $::epsid_root build test flow-[pid]]
file delete -force $base

proc settings {name cells} {
    dict create kit asap7 corner tt vdd 0.70 cells $cells jobs [exec nproc] out [file join $::base $name] \
        constrain $cells pending [file join $::epsid_root signoff pending]
}

proc fallback_labels {} {
    lsort [lmap item [dict get [epsid::runner::counts] fallbacks] {lindex $item 1}]
}

# DECKS THAT NEED THE FALLBACK
# The NAND3xp33 deck with the probe down stops with "Timestep too small" under
# the main setting. Its twin with the probe up needed the fallback too until
# abstol=1e-10 joined the main setting.
test flow-fallback-NAND3xp33 {NAND3xp33 discovery converges with the fallback, which its result records} -body {
    set settings [settings fallback NAND3xp33_ASAP7_75t_R]
    epsid::flow::configure $settings
    set records [epsid::flow::discover $settings [epsid::flow::read_netlists $settings {{cell NAND3xp33_ASAP7_75t_R miss ""}}]]
    set record [lindex $records 0]
    set function [dict get $record discovery functions Y]
    set solvers {}
    foreach item [dict get [epsid::runner::counts] fallbacks] {
        set key [file rootname [file rootname [file tail [lindex $item 2]]]]
        lappend solvers [dict get [epsid::util::read_json [epsid::cache::path $key]] solver]
    }
    list [dict get $record miss] [epsid::logic::equal $function {!(A & B & C)} {A B C}] [fallback_labels] $solvers
} -result {{} 1 {{NAND3xp33_ASAP7_75t_R discovery: all vectors in two orders, probe down}} fallback}

# The AO21x1 point stopped with "Timestep too small" under the setting before
# abstol=1e-10 joined the main one, while it started from .ic levels with uic.
# From the operating point it converges with that earlier setting too, so the
# fallback is not needed.
test flow-fallback-AO21x1 {the AO21x1 B to Y fall point at 15 ps and 8.64 fF converges from the operating point with the setting that once needed the fallback} -body {
    set saved $epsid::deck::solvers
    dict set epsid::deck::solvers main "klu method=gear reltol=1e-3 chgtol=1e-18 noinit"
    try {
        set settings [settings fallback AO21x1_ASAP7_75t_R]
        epsid::flow::configure $settings
        set record [lindex [epsid::flow::discover $settings [epsid::flow::read_netlists $settings {{cell AO21x1_ASAP7_75t_R miss ""}}]] 0]
        set context [epsid::flow::context $settings $record]
        foreach arc [dict get $record discovery arcs] {
            if {[dict get $arc related_pin] ne "B"} { continue }
            foreach stimulus [dict get $arc stimuli] {
                if {[dict get $stimulus output_edge] eq "fall" && [dict get $stimulus side] eq {A1 0 A2 1}} {
                    set job [epsid::nldm::point_job $context Y $stimulus 15.0 8.64]
                }
            }
        }
        set result [lindex [epsid::runner::run nldm [list $job]] 0]
    } finally {
        set epsid::deck::solvers $saved
    }
    lassign [epsid::nldm::point_value $job [dict get $result values]] delay transition
    list [dict get $result solver] [expr {$delay > 5 && $delay < 100}] [expr {$transition > 5 && $transition < 100}]
} -result {main 1 1}

# A DECK THAT FAILS BOTH WAYS
# The test sets the fallback equal to the main setting, so that the NAND3xp33
# decks fail both times. The cell is left out and listed with its deck.
test flow-fails-both-ways {a cell whose deck fails with both settings is left out and listed} -body {
    set saved $epsid::deck::solvers
    dict set epsid::deck::solvers fallback [epsid::deck::solver_options main]
    set settings [settings both NAND3xp33_ASAP7_75t_R]
    epsid::flow::configure $settings
    set failed [catch {
        set records [epsid::flow::discover $settings [epsid::flow::read_netlists $settings {{cell NAND3xp33_ASAP7_75t_R miss ""}}]]
    } message]
    set epsid::deck::solvers $saved
    if {$failed} { error $message }
    set miss [lindex [dict get [lindex $records 0] miss] 0]
    set written [catch {epsid::flow::write_liberty $settings $records} message]
    list [string match {discovery: stage discover: 1 ngspice run(s) failed*decks/*.sp (NAND3xp33_ASAP7_75t_R discovery: all vectors*main solver:*Timestep too small*fallback solver:*Timestep too small*} $miss] \
        $written [string match "*no library was written*\nNAND3xp33_ASAP7_75t_R/tt_0p70v discovery:*" $message] \
        [file exists [epsid::flow::misses_path $settings]] \
        [file exists [epsid::flow::library_path $settings]] [llength [dict get [epsid::runner::counts] fallbacks]]
} -result {1 1 1 0 0 0}

# A TABLE THAT CANNOT BE SET UP
# Stored stimuli without seeds leave the DHLx1 loop open while CLK is low, so
# the decks of the two CLK to Q tables are refused. Those tables fail with the
# reason and the cell is left out. The D to Q arc is dropped to save its runs.
test flow-table-refused {a table whose decks are refused fails and leaves its cell out} -body {
    lassign [sim::discovered DHLx1_ASAP7_75t_R] context result
    set settings [settings refused DHLx1_ASAP7_75t_R]
    epsid::flow::configure $settings
    set arcs [lmap arc [dict get $result arcs] {
        if {[dict get $arc related_pin] ne "CLK"} { continue }
        dict set arc stimuli [lmap stimulus [dict get $arc stimuli] {dict replace $stimulus seeds {}}]
    }]
    set record [dict create cell DHLx1_ASAP7_75t_R miss "" netlist [dict get $context netlist] \
        structure [dict get $context structure] discovery [dict replace $result arcs $arcs]]
    set record [lindex [epsid::flow::characterise_tables $settings [list $record]] 0]
    set misses [dict get $record miss]
    list [llength $misses] [llength [lsearch -all -glob $misses {CLK->Q *has no defined level*}]] \
        [dict exists [dict get [epsid::runner::counts] stages] nldm]
} -result {2 2 0}

# STAGE FILES
# Each file is written, read and written again, and the two texts are equal.
foreach cell {INVx1_ASAP7_75t_R DHLx1_ASAP7_75t_R} {
    test flow-round-trip-$cell "netlist, structure and discovery files of $cell survive a round trip" -body {
        lassign [sim::discovered $cell] context result
        set netlist [dict get $context netlist]
        set structure [dict get $context structure]
        set texts {}
        foreach {name data} [list netlist $netlist structure $structure discovery $result] {
            set prefix [expr {$name eq "structure" ? [list $cell] : {}}]
            set text [epsid::${name}::to_json {*}$prefix $data]
            set back [epsid::${name}::from_json $text]
            lappend texts [expr {[epsid::${name}::to_json {*}$prefix $back] eq $text}] [expr {$back eq $data}]
        }
        return $texts
    } -result {1 1 1 1 1 1}
}

test flow-round-trip-tables {a table file survives a round trip, failed tables and misses included} -body {
    set key {A Y combinational negative_unate {}}
    set done [dict create kind nldm key $key edge fall state done xs {5 10.5} ys {0.18 0.72} \
        delays {{1.25 2.5} {3 4.125}} transitions {{1 2} {3 4}} worst_ratio 0.31 points 8 fallbacks 1 reruns 2 failure ""]
    set failed [dict create kind nldm key $key edge rise state failed xs {5 10.5} ys {0.18 0.72} \
        points 3 fallbacks 0 reruns 0 failure "deck x.sp (label): no output"]
    set tables [dict create $key [dict create fall $done rise $failed]]
    set capacitances {A {rise 0.5123 fall 0.498}}
    set misses {{A->Y combinational negative_unate rise: deck x.sp (label): no output}}
    set text [epsid::nldm::to_json ONE_test tt_0p70v 0.70 $tables $capacitances $misses]
    set back [epsid::nldm::from_json $text]
    list [expr {[epsid::nldm::to_json ONE_test tt_0p70v 0.70 [dict get $back tables] [dict get $back capacitances] [dict get $back miss]] eq $text}] \
        [expr {[dict get $back tables] eq $tables}] [dict get $back capacitances] [dict get $back miss] [dict get $back made]
} -result [list 1 1 {A {rise 0.5123 fall 0.498}} {{A->Y combinational negative_unate rise: deck x.sp (label): no output}} \
    {cell ONE_test corner tt_0p70v vdd 0.70}]

test flow-incomplete-files {discovery and table files without a field fail and name it} -body {
    set discovery {{"cell": "ONE_test", "corner": "tt", "vdd": 0.70, "inputs": ["A"], "outputs": ["Y"], "power": "VDD", "ground": "VSS",
        "kind": "combinational", "functions": {"Y": "!A"}, "clock_pins": []}}
    set table {{"kind": "nldm", "cell": "ONE_test", "corner": "tt_0p70v", "vdd": 0.70, "capacitances": {}, "misses": []}}
    list [catch {epsid::discovery::from_json $discovery} first] $first \
        [catch {epsid::nldm::from_json $table} second] $second
} -result {1 {discovery file has no 'arcs'} 1 {nldm file has no 'tables'}}

test flow-garbled-file {a garbled or incomplete stage file leaves its cell out with the file named} -body {
    set settings [settings garbled INVx1_ASAP7_75t_R]
    set path [epsid::flow::stage_file $settings INVx1_ASAP7_75t_R netlist]
    epsid::util::write_file $path "\{\"cell\": \"INVx1_ASAP7_75t_R\", \"ports\": \["
    set first [dict get [epsid::flow::load $settings INVx1_ASAP7_75t_R netlist] miss]
    epsid::util::write_file $path "\{\"cell\": \"INVx1_ASAP7_75t_R\"\}"
    set second [dict get [epsid::flow::load $settings INVx1_ASAP7_75t_R netlist] miss]
    list [llength $first] [string match "cannot read the netlist file of INVx1_ASAP7_75t_R ($path)*" [lindex $first 0]] \
        [llength $second] [string match {*netlist file has no 'ports'*} [lindex $second 0]]
} -result {1 1 1 1}

# An arc given twice in a stored discovery file leaves its cell out before any
# deck is written for it
test flow-two-arcs {a discovery file with one arc twice leaves its cell out and runs no deck} -body {
    lassign [sim::discovered INVx1_ASAP7_75t_R] context result
    set settings [settings two-arcs INVx1_ASAP7_75t_R]
    epsid::flow::configure $settings
    set cell INVx1_ASAP7_75t_R
    epsid::util::write_json [epsid::flow::stage_file $settings $cell netlist] [epsid::netlist::to_json [dict get $context netlist]]
    epsid::util::write_json [epsid::flow::stage_file $settings $cell structure] \
        [epsid::structure::to_json $cell [dict get $context structure]]
    dict set result arcs [concat [dict get $result arcs] [lrange [dict get $result arcs] 0 0]]
    epsid::util::write_json [epsid::flow::stage_file $settings $cell discovery] [epsid::discovery::to_json $result]
    set records [epsid::flow::run_stages $settings nldm]
    list [string match {cannot read the discovery file of * arcs: two arcs A->Y combinational negative_unate*} \
        [lindex [dict get [lindex $records 0] miss] 0]] [dict get [epsid::runner::counts] runs]
} -result {1 0}

# CONSTRAINT TABLES BEFORE THEIR FILE
set pulseKey {CLK CLK min_pulse_width {} {}}
set setupKey {CLK D setup_rising {} {}}
set goodPulse {state done xs {5 40} ys 0 values {{20} {18}}}
set badPulse {state done xs {5 40} ys 0 values {{20} {0}}}
set goodSetup {state done xs {5 40} ys {5 40} values {{-1.5 2} {3 -4}}}

test flow-checked-constraints {a table that fails its check takes its whole arc out, in either edge, and lists the arc once} -body {
    set found {}
    set setup [dict create $setupKey [dict create rise [dict replace $goodSetup key $setupKey edge rise]]]
    foreach {rise fall} [list $badPulse $goodPulse $goodPulse $badPulse $badPulse $badPulse] {
        set edges [dict create rise [dict replace $rise key $pulseKey edge rise] fall [dict replace $fall key $pulseKey edge fall]]
        set checked [epsid::flow::checked_constraints [dict merge [dict create $pulseKey $edges] $setup] {earlier} [list $pulseKey]]
        lappend found [dict keys [dict get $checked constraints]] [llength [dict get $checked constraint_misses]] \
            [dict get $checked constraint_listed]
    }
    set checked [epsid::flow::checked_constraints $setup {} {}]
    lappend found [dict keys [dict get $checked constraints]] [dict get $checked constraint_misses] [dict get $checked constraint_listed]
} -result [list [list $setupKey] 2 [list $pulseKey] [list $setupKey] 2 [list $pulseKey] [list $setupKey] 3 [list $pulseKey] \
    [list $setupKey] {} {}]

test flow-checked-constraints-miss {the miss line names the table and its problem} -body {
    set checked [epsid::flow::checked_constraints [dict create $pulseKey [dict create fall [dict replace $badPulse key $pulseKey edge fall]]] {} {}]
    dict get $checked constraint_misses
} -result {{CLK->CLK min_pulse_width fall_constraint: values row 2 holds 0, not a positive number}}

# FILE KINDS
proc probe_read {text} {
    dict create probe [string trim $text] made [dict create cell INVx1_ASAP7_75t_R]
}

proc probe_write {fields made} {
    dict get $fields probe
}

proc probe_check {fields record settings} {
    incr ::checks
    if {[dict get $fields probe] ne "good"} {
        return [list "probe: '[dict get $fields probe]' is not good"]
    }
    return {}
}

set probeKind {file probe.json conditions cell fields probe read probe_read write probe_write check probe_check}

test flow-kind-check-once {a made-up file kind is read by its declaration, and its check runs once a load} -body {
    epsid::filekind::declare probe $probeKind
    set settings [settings kind-once INVx1_ASAP7_75t_R]
    set path [epsid::flow::stage_file $settings INVx1_ASAP7_75t_R probe]
    set found {}
    foreach text {good bad} {
        set ::checks 0
        epsid::util::write_file $path $text
        set record [epsid::flow::load $settings INVx1_ASAP7_75t_R probe]
        lappend found $::checks [dict get $record miss] [expr {[dict exists $record probe] ? [dict get $record probe] : ""}]
    }
    list [file tail $path] {*}$found
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -result [list probe.json 1 {} good 1 [list "cannot read the probe file of INVx1_ASAP7_75t_R ([file join $base kind-once cells INVx1_ASAP7_75t_R probe.json]): probe: 'bad' is not good"] {}]

test flow-kind-write {a stage writes a kind's file only when its check passes} -body {
    epsid::filekind::declare probe $probeKind
    set settings [settings kind-write INVx1_ASAP7_75t_R]
    set record [epsid::flow::new_record INVx1_ASAP7_75t_R]
    set ::checks 0
    set path [epsid::flow::stage_file $settings INVx1_ASAP7_75t_R probe]
    set first [epsid::flow::write_stage $settings $record probe {probe bad}]
    set written [file exists $path]
    set second [epsid::flow::write_stage $settings $record probe {probe good}]
    list $first $written $second [string trim [epsid::util::read_file $path]] $::checks
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -result {{{probe: 'bad' is not good}} 0 {} good 2}

test flow-kind-declare {a declaration without a field, with a field or condition unknown, or with a taken file is refused} -body {
    lmap definition [list [dict remove $probeKind check] [dict replace $probeKind colour red] \
        [dict replace $probeKind conditions weekly] [dict replace $probeKind file netlist.json] \
        [dict replace $probeKind file "probe json"] {file}] {
        catch {epsid::filekind::declare probe $definition} message
        set message
    }
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -result {{file kind probe has no 'check'} {file kind probe has the unknown field 'colour'} {file kind probe: conditions must be one of cell, nominal, run} {file kind probe: netlist.json is already the file of netlist} {file kind probe: 'probe json' is not a plain file name} {file kind probe: the definition is not a dictionary}}

test flow-kind-reader-fields {a reader that gives fields other than its declaration's fails the load} -body {
    epsid::filekind::declare probe [dict replace $probeKind fields {probe extra}]
    set settings [settings kind-fields INVx1_ASAP7_75t_R]
    epsid::util::write_file [epsid::flow::stage_file $settings INVx1_ASAP7_75t_R probe] good
    dict get [epsid::flow::load $settings INVx1_ASAP7_75t_R probe] miss
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -match glob -result {{cannot read the probe file of * the reader of probe files gave probe, made, not probe, extra, made}}

# A kind whose check needs a field of an earlier kind: a record without it
# is refused before the check runs, at a load and at a write, and a stage
# table entry that would give it none is refused
test flow-kind-needs {a check's needed field missing from the record fails the read and the write without running the check} -body {
    epsid::filekind::declare probe [dict replace $probeKind needs netlist]
    set settings [settings kind-needs INVx1_ASAP7_75t_R]
    epsid::util::write_file [epsid::flow::stage_file $settings INVx1_ASAP7_75t_R probe] good
    set ::checks 0
    set read [dict get [epsid::flow::load $settings INVx1_ASAP7_75t_R probe] miss]
    set written [epsid::flow::write_stage $settings [epsid::flow::new_record INVx1_ASAP7_75t_R] probe {probe good}]
    set withNetlist [epsid::flow::write_stage $settings [dict replace [epsid::flow::new_record INVx1_ASAP7_75t_R] netlist {}] probe {probe good}]
    list [string match {*netlist: the probe check needs it, from a file read before the probe file} [lindex $read 0]] $written $withNetlist $::checks
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -result {1 {{netlist: the probe check needs it, from a file read before the probe file}} {} 1}

test flow-kind-needs-stage {a stage that reads or writes a kind before any kind that fills its needed field is refused} -body {
    epsid::filekind::declare probe [dict replace $probeKind needs netlist]
    lmap entry {
        {early {probe netlist} {}}
        {unfed {} {probe}}
        {fed {netlist probe} {}}
        {self {} {netlist probe}}
    } {
        lassign $entry name reads writes
        set failed [catch {epsid::flow::stage $name $reads $writes count_ports "probe"} message]
        dict unset epsid::flow::stages $name
        expr {$failed ? $message : "ok"}
    }
} -cleanup {
    dict unset epsid::filekind::kinds probe
} -result {{stage early reads probe, whose check needs netlist, before any kind that fills it} {stage unfed writes probe, whose check needs netlist, and reads or writes no kind before it that fills it} ok ok}

# Batch items go back to the records they came from, in their order, and a
# record with none gets an empty list
test flow-by-owner {items of one batch are grouped by their record's position} -body {
    list [epsid::runner::by_owner 3 {2 0 2 0} {a b c d}] [epsid::runner::by_owner 2 {} {}] \
        [catch {epsid::runner::by_owner 2 {2} {a}}]
} -result {{{b d} {} {a c}} {{} {}} 1}

file delete -force $base
cleanupTests
