source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::util
package require epsid::command
package require epsid::nldm
package require epsid::constraint

set base [file join $::epsid_root build test inputs-[pid]]
file delete -force $base
file mkdir $base

set inverter INVx1_ASAP7_75t_R
set nand NAND2xp33_ASAP7_75t_R
set latch DHLx1_ASAP7_75t_R

# STORED RUN
# One run of three cells that the other tests copy. Its cache is the one of make
# lib, which CI runs first, so that the run needs no deck of its own there. It
# runs in the first test, and a test that copies it without it stops there.
set shared [file join $::epsid_root build cache]
file mkdir $shared
set stored [file join $base stored]
file mkdir $stored
file link -symbolic [file join $stored cache] $shared
set storedRun {}

# Copy of the stored stage files in a folder of its own
proc copy_of {name} {
    if {[lindex $::storedRun 0] ne "0"} {
        error "no stored run to copy, see inputs-stored-run"
    }
    set out [file join $::base $name]
    file mkdir $out
    file copy [file join $::stored cells] [file join $out cells]
    return $out
}

proc nldm_path {out cell {tag tt_0p70v}} {
    file join $out cells $cell nldm_$tag.json
}

proc constraints_path {out cell} {
    file join $out cells $cell constraints_tt_0p70v.json
}

proc library_of {out} {
    file join $out lib tt_0p70v epsid_tt_0p70v.lib
}

proc misses_of {out} {
    file join $out lib tt_0p70v misses.txt
}

# Rewrites a stored table file after SCRIPT has changed its variables tables,
# capacitances, misses, cell, tag and vdd
proc edit_nldm {path script} {
    set stored [epsid::nldm::from_json [epsid::util::read_file $path]]
    foreach name {tables capacitances} {
        set $name [dict get $stored $name]
    }
    set misses [dict get $stored miss]
    set cell [dict get $stored made cell]
    set tag [dict get $stored made corner]
    set vdd [dict get $stored made vdd]
    eval $script
    epsid::util::write_json $path [epsid::nldm::to_json $cell $tag $vdd $tables $capacitances $misses]
}

proc edit_constraints {path script} {
    set stored [epsid::constraint::from_json [epsid::util::read_file $path]]
    set tables [dict get $stored constraints]
    set misses [dict get $stored constraint_misses]
    set listed [dict get $stored constraint_listed]
    set cell [dict get $stored made cell]
    set tag [dict get $stored made corner]
    set vdd [dict get $stored made vdd]
    eval $script
    epsid::util::write_json $path [epsid::constraint::to_json $cell $tag $vdd $tables $misses $listed]
}

# Key of the first table of a stored file, and of a table of a timing type
proc first_key {tables} {
    lindex [dict keys $tables] 0
}

proc key_of_type {tables type} {
    foreach key [dict keys $tables] {
        if {[lindex $key 2] eq $type} {
            return $key
        }
    }
    error "no $type table"
}

test inputs-stored-run {the stored run of INVx1, NAND2xp33 and DHLx1 writes all three} -body {
    set ::storedRun [epsid characterise --cells "$inverter $nand $latch" --constrain $latch --out $stored]
    list [lindex $storedRun 0] [regexp -all {\n  cell \(} [epsid::util::read_file [library_of $stored]]]
} -result {0 3}

# PATHS
# Each name is handed to bin/epsid as the user typed it, from a working folder
# of the test's own.
set work [file join $base work]
file mkdir $work

proc in_work {script} {
    set here [pwd]
    cd $::work
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

test inputs-path-pipe {an output folder named like a pipeline is a plain folder and runs nothing} -body {
    in_work {
        set name {|sh -c "echo x > INJECTED" x}
        set status [lindex [epsid netlist --cells $inverter --out $name] 0]
        list $status [file exists [file join $work $name cells $inverter netlist.json]] \
            [exec find $base -name INJECTED]
    }
} -result {0 1 {}}

test inputs-path-redirect {an output folder named like a redirection leaves the folder it names alone} -body {
    in_work {
        file mkdir victim
        epsid::util::write_file [file join victim lock] "kept\n"
        set status [lindex [epsid netlist --cells $inverter --out >victim] 0]
        list $status [epsid::util::read_file [file join victim lock]] \
            [file exists [file join $work >victim cells $inverter netlist.json]]
    }
} -result [list 0 "kept\n" 1]

foreach name {<x -x ~x} {
    test inputs-path-name-$name "an output folder named $name is a plain folder" -body {
        in_work {
            set status [lindex [epsid netlist --cells $inverter --out $name] 0]
            list $status [file exists [file join $work ./$name cells $inverter netlist.json]]
        }
    } -result {0 1}
}

test inputs-path-pending {a pending list named like a pipeline is read as a file} -body {
    set out [copy_of pending-pipe]
    in_work {
        set name {|touch INJECTED_PENDING}
        epsid::util::write_file [file join $work ./$name] "plan:stage:vth   not built\n"
        set status [lindex [epsid liberty --cells $inverter --pending $name --out $out] 0]
        list $status [exec find $base -name INJECTED_PENDING]
    }
} -result {0 {}}

test inputs-path-kit {PDK_ROOT and FLOW_HOME named like pipelines are plain folders} -body {
    set saved {}
    foreach name {PDK_ROOT FLOW_HOME} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    in_work {
        file link -symbolic [file join $work ./|pdk] [epsid::kit::pdk_root]
        file link -symbolic [file join $work ./|flow] [epsid::kit::flow_home]
        set ::env(PDK_ROOT) |pdk
        set ::env(FLOW_HOME) |flow
        try {
            lassign [epsid netlist --cells $inverter --out kit-names] status output
        } finally {
            foreach name {PDK_ROOT FLOW_HOME} {
                unset ::env($name)
                if {[dict exists $saved $name]} {
                    set ::env($name) [dict get $saved $name]
                }
            }
        }
        list $status [file exists [file join $work kit-names cells $inverter netlist.json]]
    }
} -result {0 1}

# SUPPLY
set number 0
foreach value {0x1 0b1 0o1 NaN Inf { 0.7} {0.7 } 7e-1 +0.7 0.7041 {}} {
    incr number
    test inputs-vdd-refused-$number "--vdd '$value' is refused" -body {
        set out [file join $base vdd-$number]
        lassign [epsid netlist --cells $inverter --vdd $value --out $out] status output
        list $status [string match "*--vdd must be a supply in volts*" $output] [file exists $out]
    } -result {2 1 0}
}

proc parsed_supply {value} {
    set settings [epsid::command::parse {
        kit    {value KIT check kit default asap7 help ""}
        corner {value CORNER check corner default tt help ""}
        vdd    {value VOLTS check supply default "" help ""}
    } [list --vdd $value]]
    list [dict get $settings vdd] [epsid::flow::corner_tag $settings] [epsid::flow::operating_name $settings]
}

test inputs-vdd-one-form {0.7, 0.70 and 0.700 give one supply, tag and operating condition} -body {
    lsort -unique [lmap value {0.7 0.70 0.700 .7 00.70} {parsed_supply $value}]
} -result {{0.70 tt_0p70v PVT_0P70V_25C}}

test inputs-vdd-exact {a supply the tag would round is kept exact in it} -body {
    list [parsed_supply 0.704] [parsed_supply 0.7040]
} -result {{0.704 tt_0p704v PVT_0P704V_25C} {0.704 tt_0p704v PVT_0P704V_25C}}

test inputs-vdd-default {the kit's nominal voltage comes in the same form} -body {
    dict get [epsid::command::parse {
        kit    {value KIT check kit default asap7 help ""}
        corner {value CORNER check corner default tt help ""}
        vdd    {value VOLTS check supply default "" help ""}
    } {}] vdd
} -result 0.70

# STAGE FILES
# A file of another cell, corner or supply, or with a value out of range, fails
# its cell with the file and the field named, and no library is written from it.
test inputs-index-problems {an index must hold positive numbers that rise} -body {
    lmap values {{5 10 20} {0.001 5} {0 5} {5 -1} {5 5} {10 5} {} {5 NaN} {5 0x10} "\{"} {
        epsid::util::index_problem $values
    }
} -result {{} {} {holds '0', not a positive number} {holds '-1', not a positive number} {does not rise at 5} {does not rise at 5} {is empty or not a list} {holds 'NaN', not a positive number} {holds '0x10', not a positive number} {is empty or not a list}}

test inputs-rows-problems {values must fill their index, positive where asked} -body {
    list [epsid::util::rows_problem {{1 2} {3 4}} 2 2] [epsid::util::rows_problem {{1 0.001} {3 4}} 2 2] \
        [epsid::util::rows_problem {{1 0} {3 4}} 2 2] [epsid::util::rows_problem {{1 -2} {3 4}} 2 2 0] \
        [epsid::util::rows_problem {{1 2}} 2 2] [epsid::util::rows_problem {{1 2} {3}} 2 2] \
        [epsid::util::rows_problem {{1 2} {3 Inf}} 2 2 0] [epsid::util::rows_problem "\{" 2 2]
} -result {{} {} {row 1 holds 0, not a positive number} {} {has 1 rows for an index of 2} {row 2 holds 1 values for an index of 2} {row 2 holds 'Inf', not a number} {is not a list}}

# Each branch of the table, constraint and discovery checks on a small cell
set cellOne {inputs {A} outputs {Y} arcs {{pin Y related_pin A timing_type combinational timing_sense negative_unate when ""
    stimuli {{input A start 0 side {} seeds {} input_edge rise output_edge fall}}}} constraints {}}
set keyOne {A Y combinational negative_unate {}}
set tableOne {state done xs {5 10} ys {0.5 1} delays {{1 2} {3 4}} transitions {{1 2} {3 4}}}

test inputs-nldm-problems {a table check finds a missing, foreign, unfinished or bad table and a bad capacitance} -body {
    set good [dict create $keyOne [dict create fall $tableOne]]
    set capacitances {A {rise 0.6 fall 0.5}}
    list [epsid::nldm::problems $cellOne $good $capacitances] \
        [epsid::nldm::problems $cellOne {} $capacitances] \
        [epsid::nldm::problems $cellOne [dict set good $keyOne rise $tableOne] $capacitances] \
        [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall [dict replace $tableOne ys {1 0.5}]]] $capacitances] \
        [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall $tableOne]] {A {rise 0.6} B {rise 1 fall 1}}]
} -result {{} {{tables: A->Y combinational negative_unate fall is missing}} {{tables: A->Y combinational negative_unate rise is not an arc and edge of the discovery file}} {{tables: A->Y combinational negative_unate fall ys does not rise at 0.5}} {{capacitances: A has no fall value} {capacitances: B is not an input of the discovery file}}}

test inputs-constraint-problems {negative setup and hold pass; a pulse width at zero or with a second index fails} -body {
    set setup {key {CLK D setup_rising {} {}} xs {5 40} ys {5 40} values {{-1.5 2} {3 -4}}}
    set pulse {key {CLK CLK min_pulse_width {} {}} xs {5 40} ys 0 values {{20} {0.001}}}
    list [epsid::constraint::problems $setup] [epsid::constraint::problems $pulse] \
        [epsid::constraint::problems [dict replace $pulse values {{20} {0}}]] \
        [epsid::constraint::problems [dict replace $pulse ys {5 40} values {{20 1} {3 4}}]] \
        [epsid::constraint::problems [dict replace $setup ys {40 5}]] \
        [epsid::constraint::problems [dict replace $setup values {{-1.5 x} {3 -4}}]]
} -result {{} {} {{values row 2 holds 0, not a positive number}} {{ys holds '5 40', not the 0 of a pulse width table}} {{ys does not rise at 5}} {{values row 1 holds 'x', not a number}}}

set discoveryOne [epsid::discovery::from_json [epsid::util::read_file \
    [file join $::epsid_root tests cases discovery $inverter discovery.json]]]
set netlistOne [epsid::netlist::from_json [epsid::util::read_file \
    [file join $::epsid_root tests cases discovery $inverter netlist.json]]]

test inputs-discovery-problems {a discovery check finds a foreign pin, a bad edge, a bad level and a bad timing type} -body {
    set arc [lindex [dict get $discoveryOne arcs] 0]
    set stimulus [lindex [dict get $arc stimuli] 0]
    lmap changed [list \
        $arc [dict replace $arc related_pin B] \
        [dict replace $arc stimuli [list [dict replace $stimulus output_edge up]]] \
        [dict replace $arc stimuli [list [dict replace $stimulus start 0.5]]] \
        [dict replace $arc timing_type nokit_arc] [dict replace $arc timing_type setup_rising]] {
        epsid::discovery::problems [dict replace $discoveryOne arcs [list $changed]] $netlistOne
    }
} -result {{} {{arcs: B->Y combinational negative_unate has the related_pin 'B', which is no pin of the cell}} {{arcs: A->Y combinational negative_unate has a stimulus whose output_edge is 'up'}} {{arcs: A->Y combinational negative_unate has a stimulus that sets start to '0.5', not 0 or 1}} {{arcs: A->Y nokit_arc negative_unate has the timing type 'nokit_arc', which is no delay type}} {{arcs: A->Y setup_rising negative_unate has the timing type 'setup_rising', which is no delay type}}}

test inputs-shell-words {words read back through a shell as they were} -body {
    set words [list plain "two words" "it's" "a*/b" "" {$HOME} "a;b" --cells "~x" "|x"]
    set line [join [lmap word $words {epsid::util::shell_word $word}]]
    expr {[split [exec sh -c "for word in $line; do printf '%s\n' \"\$word\"; done"] \n] eq $words}
} -result 1

test inputs-nominal-voltage {the kit's nominal voltage must be a plain decimal in its header} -body {
    set saved [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set found {}
    foreach header {{nom_voltage : 0.7;} {nom_voltage : 7e-1;} {nom_voltage : 0.7041;} {voltage : 0.7;}} {
        set home [file join $base nominal]
        epsid::util::write_file [file join $home platforms asap7 lib NLDM asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib] \
            "library (x) \{\n  $header\n"
        set ::env(FLOW_HOME) $home
        lappend found [catch {epsid::kit::nominal_voltage asap7} value] $value
    }
    if {$saved eq ""} { unset ::env(FLOW_HOME) } else { set ::env(FLOW_HOME) $saved }
    return $found
} -match glob -result {0 0.70 1 {nom_voltage '7e-1' in the header of * is not a supply in volts} 1 {nom_voltage '0.7041' in the header of * is not a supply in volts} 1 {no nom_voltage in the header of *}}

# Discovery is the first stage that reads the netlist file
test inputs-stage-other-cell {a netlist file of INVx1 in the folder of NAND2xp33 leaves NAND2xp33 out} -body {
    set out [copy_of other-cell]
    set path [file join $out cells $nand netlist.json]
    file copy -force [file join $out cells $inverter netlist.json] $path
    lassign [epsid discover --cells "$inverter $nand" --out $out] status output
    list $status [string match "*left out: $nand cannot read the netlist file of $nand ($path): cell: the file is of '$inverter'*" $output] \
        [string match "*discovery $inverter: combinational*" $output]
} -result {3 1 1}

foreach {name script field} {
    negative-delay {
        set key [first_key $tables]
        dict set tables $key rise delays [lreplace [dict get $tables $key rise delays] 0 0 \
            [lreplace [lindex [dict get $tables $key rise delays] 0] 0 0 -3.5]]
    } {tables: A->Y combinational negative_unate rise delays row 1 holds -3.5, not a positive number}
    negative-transition {
        set key [first_key $tables]
        dict set tables $key fall transitions [lreplace [dict get $tables $key fall transitions] 1 1 \
            [lreplace [lindex [dict get $tables $key fall transitions] 1] 2 2 -1]]
    } {tables: A->Y combinational negative_unate fall transitions row 2 holds -1, not a positive number}
    negative-capacitance {
        dict set capacitances A fall -0.6
    } {capacitances: A fall is '-0.6', not a positive number}
    short-row {
        set key [first_key $tables]
        dict set tables $key rise delays [lreplace [dict get $tables $key rise delays] end end \
            [lrange [lindex [dict get $tables $key rise delays] end] 0 end-1]]
    } {tables: A->Y combinational negative_unate rise delays row * holds * values for an index of *}
    missing-table {
        set key [first_key $tables]
        dict unset tables $key fall
    } {tables: A->Y combinational negative_unate fall is missing}
    not-done {
        set key [first_key $tables]
        dict set tables $key rise state fill
    } {tables: A->Y combinational negative_unate rise is in state fill, not done}
    other-supply {
        set tag tt_0p40v
        set vdd 0.40
    } {corner: the file is of 'tt_0p40v', not of the run's tt_0p70v}
    exact-supply {
        set vdd 0.704
    } {vdd: the file is of '0.704' V, not of the run's 0.70 V}
    other-corner {
        set tag ss_0p70v
    } {corner: the file is of 'ss_0p70v', not of the run's tt_0p70v}
} {
    test inputs-stage-nldm-$name "an INVx1 table file with $name fails the cell with the file and the field named" -body {
        set out [copy_of nldm-$name]
        set path [nldm_path $out $inverter]
        edit_nldm $path $script
        lassign [epsid liberty --cells $inverter --constrain none --out $out] status output
        list $status [string match "*$inverter/tt_0p70v cannot read the nldm file of $inverter ($path): $field*" $output] \
            [file exists [library_of $out]] [file exists [misses_of $out]]
    } -result {1 1 0 0}
}

foreach {name script field} {
    negative-pulse {
        set key [key_of_type $tables min_pulse_width]
        dict set tables $key rise values [lreplace [dict get $tables $key rise values] 0 0 -2.0]
    } {tables: CLK->CLK min_pulse_width rise_constraint values row 1 holds -2.0, not a positive number}
    short-row {
        set key [key_of_type $tables setup_falling]
        dict set tables $key fall values [lrange [dict get $tables $key fall values] 0 end-1]
    } {tables: CLK->D setup_falling fall_constraint values has * rows for an index of *}
    other-cell {
        set cell $::nand
    } {cell: the file is of 'NAND2xp33_ASAP7_75t_R', not of DHLx1_ASAP7_75t_R}
    unknown-arc {
        set key [key_of_type $tables setup_falling]
        dict set tables [lreplace $key 0 0 D] [dict get $tables $key]
    } {tables: D->D setup_falling is not a constraint arc of the discovery file}
} {
    test inputs-stage-constraints-$name "a DHLx1 constraint file with $name fails the cell with the file and the field named" -body {
        set out [copy_of constraints-$name]
        set path [constraints_path $out $latch]
        edit_constraints $path $script
        lassign [epsid liberty --cells $latch --out $out] status output
        list $status [string match "*$latch/tt_0p70v cannot read the constraints file of $latch ($path): $field*" $output] \
            [file exists [library_of $out]]
    } -result {1 1 0}
}

test inputs-stage-discovery-twice {a discovery file with one arc twice fails its cell} -body {
    set out [copy_of discovery-twice]
    set path [file join $out cells $inverter discovery.json]
    set discovery [epsid::discovery::from_json [epsid::util::read_file $path]]
    dict set discovery arcs [concat [dict get $discovery arcs] [lrange [dict get $discovery arcs] 0 0]]
    epsid::util::write_json $path [epsid::discovery::to_json $discovery]
    lassign [epsid liberty --cells $inverter --out $out] status output
    list $status [string match "*cannot read the discovery file of $inverter ($path): arcs: two arcs A->Y*" $output]
} -result {1 1}

test inputs-stage-discovery-levels {a discovery file whose stimulus sets a level other than 0 or 1 fails its cell} -body {
    set out [copy_of discovery-levels]
    set path [file join $out cells $latch discovery.json]
    set discovery [epsid::discovery::from_json [epsid::util::read_file $path]]
    set arc [lindex [dict get $discovery arcs] 0]
    set stimulus [lindex [dict get $arc stimuli] 0]
    set node [lindex [dict keys [dict get $stimulus seeds]] 0]
    dict set stimulus seeds $node 2
    dict set arc stimuli [lreplace [dict get $arc stimuli] 0 0 $stimulus]
    dict set discovery arcs [lreplace [dict get $discovery arcs] 0 0 $arc]
    epsid::util::write_json $path [epsid::discovery::to_json $discovery]
    lassign [epsid liberty --cells $latch --out $out] status output
    list $status [string match "*cannot read the discovery file of $latch ($path): arcs: CLK->Q rising_edge non_unate has a stimulus that sets $node to '2', not 0 or 1*" $output]
} -result {1 1}

# NUMBERS OUT OF RANGE
# Tcl reads 1e999 as infinity, so each edit is made in the file's text
proc replace_number {path anchor field value} {
    set text [epsid::util::read_file $path]
    set start [string first $anchor $text]
    if {$start < 0} {
        error "no '$anchor' in $path"
    }
    if {![regexp -indices -start $start "\"$field\"\\s*:\\s*\\\[*(\[^,\\\]\\s\]+)" $text -> number]} {
        error "no $field after '$anchor' in $path"
    }
    epsid::util::write_file $path [string replace $text {*}$number $value]
}

foreach {name anchor field value} {
    delay       {"tables"} delays 1e999
    index       {"tables"} xs 1e999
    capacitance {"capacitances"} rise 1e999
} {
    test inputs-overflow-nldm-$name "a $name of $value leaves INVx1 out and writes NAND2xp33" -body {
        set out [copy_of overflow-nldm-$name]
        set path [nldm_path $out $inverter]
        replace_number $path $anchor $field $value
        lassign [epsid liberty --cells "$inverter $nand" --constrain none --out $out] status output
        set text [epsid::util::read_file [library_of $out]]
        list $status [string match "*$inverter/tt_0p70v cannot read the nldm file of $inverter ($path): *$field*$value*" $output] \
            [regexp -all {\n  cell \(} $text] [regexp -nocase {\minf\M} $text]
    } -result {3 1 1 0}
}

foreach {name type field value} {
    setup       setup_falling   values -1e999
    pulse-width min_pulse_width values 1e999
} {
    test inputs-overflow-constraints-$name "a $type value of $value leaves DHLx1 out and writes INVx1" -body {
        set out [copy_of overflow-constraints-$name]
        set path [constraints_path $out $latch]
        replace_number $path "\"timing_type\"  : \"$type\"" $field $value
        lassign [epsid liberty --cells "$inverter $latch" --constrain $latch --out $out] status output
        set text [epsid::util::read_file [library_of $out]]
        list $status [string match "*$latch/tt_0p70v cannot read the constraints file of $latch ($path): *$value*" $output] \
            [regexp -all {\n  cell \(} $text] [regexp -nocase {\minf\M} $text]
    } -result {3 1 1 0}
}

# DISCOVERY FILE
# Each edit leaves INVx1 out with its file named, and NAND2xp33 is written
proc edit_discovery {path script} {
    set discovery [epsid::discovery::from_json [epsid::util::read_file $path]]
    eval $script
    epsid::util::write_json $path [epsid::discovery::to_json $discovery]
}

foreach {name script} {
    function-open        {dict set discovery functions Y "!(A"}
    function-foreign-pin {dict set discovery functions Y B}
    function-sense       {dict set discovery functions Y A}
    function-injection   {dict set discovery functions Y {!A" ; bogus : "1}}
    power-name           {dict set discovery power "VDD) \{ x"}
    outputs              {dict set discovery outputs {Y Z}}
    corner               {dict set discovery corner nokit}
    supply               {dict set discovery vdd 0.20}
    supply-just-past     {dict set discovery vdd 0.701}
} {
    test inputs-discovery-file-$name "an INVx1 discovery file with a bad $name leaves INVx1 out and writes NAND2xp33" -body {
        set out [copy_of discovery-$name]
        set path [file join $out cells $inverter discovery.json]
        edit_discovery $path $script
        lassign [epsid liberty --cells "$inverter $nand" --constrain none --out $out] status output
        set text [epsid::util::read_file [library_of $out]]
        list $status [string match "*$inverter/tt_0p70v cannot read the discovery file of $inverter ($path): *" $output] \
            [regexp -all {\n  cell \(} $text] [regexp {bogus|VDD\) \{ x} $text]
    } -result {3 1 1 0}
}

test inputs-discovery-file-supply-text {a discovery file whose supply is text leaves its cell out} -body {
    set out [copy_of discovery-supply-text]
    set path [file join $out cells $inverter discovery.json]
    set text [epsid::util::read_file $path]
    epsid::util::write_file $path [regsub {"vdd"\s*:\s*[0-9.]+} $text {"vdd" : "banana"}]
    lassign [epsid liberty --cells "$inverter $nand" --constrain none --out $out] status output
    list $status [string match "*cannot read the discovery file of $inverter ($path): vdd: the file is of 'banana' V, not of the nominal 0.70 V*" $output]
} -result {3 1}

# NETLIST FILE
proc edit_netlist {path script} {
    set netlist [epsid::netlist::from_json [epsid::util::read_file $path]]
    eval $script
    epsid::util::write_json $path [epsid::netlist::to_json $netlist]
}

foreach {name script} {
    negative-resistor {
        dict set netlist resistors [lreplace [dict get $netlist resistors] 0 0 [lreplace [lindex [dict get $netlist resistors] 0] 3 3 -1.0]]
    }
    nfin-text {
        dict set netlist devices [lreplace [dict get $netlist devices] 0 0 [dict replace [lindex [dict get $netlist devices] 0] nfin "2 x"]]
    }
    length-text {
        dict set netlist devices [lreplace [dict get $netlist devices] 0 0 [dict replace [lindex [dict get $netlist devices] 0] l "20n x"]]
    }
    model {
        dict set netlist devices [lreplace [dict get $netlist devices] 0 0 [dict replace [lindex [dict get $netlist devices] 0] model nokit_nmos]]
    }
} {
    test inputs-netlist-file-$name "an INVx1 netlist file with $name leaves INVx1 out and writes NAND2xp33" -body {
        set out [copy_of netlist-$name]
        set path [file join $out cells $inverter netlist.json]
        edit_netlist $path $script
        lassign [epsid liberty --cells "$inverter $nand" --constrain none --out $out] status output
        list $status [string match "*$inverter/tt_0p70v cannot read the netlist file of $inverter ($path): *" $output] \
            [regexp -all {\n  cell \(} [epsid::util::read_file [library_of $out]]]
    } -result {3 1 1}
}

# DISCOVERY AT THE NOMINAL SUPPLY
# Discovery runs with the typical model at the kit's nominal voltage whatever
# the run's corner and supply. The stored run made every deck it needs, so a
# discovery that used another model or supply would run decks.
foreach {name options} {
    supply {--vdd 0.20}
    corner {--corner ss}
} {
    test inputs-discovery-nominal-$name "discover $options runs at TT 0.70 V and keeps the nominal file" -body {
        set out [copy_of discovery-nominal-$name]
        file link -symbolic [file join $out cache] $::shared
        set path [file join $out cells $inverter discovery.json]
        set before [epsid::util::read_file $path]
        lassign [epsid discover --cells $inverter {*}$options --out $out] status output
        lassign [epsid liberty --cells $inverter {*}$options --constrain none --out $out] second listing
        list $status [regexp {ngspice runs 0,} $output] [expr {[epsid::util::read_file $path] eq $before}] \
            $second [string match "*$inverter has no nldm file*" $listing]
    } -result {0 1 1 1 1}
}

# AO333x1 has nine inputs, and discovery takes six at most, so its discovery
# fails before any deck
test inputs-discovery-failed-keeps {a discovery that fails keeps the file it had} -body {
    set cell AO333x1_ASAP7_75t_R
    set out [file join $base discovery-failed]
    set first [lindex [epsid netlist --cells $cell --out $out] 0]
    set path [file join $out cells $cell discovery.json]
    epsid::util::write_file $path "kept\n"
    lassign [epsid discover --cells $cell --out $out] status output
    list $first $status [string match "*left out: $cell discovery: *9 inputs, more than the six*" $output] \
        [epsid::util::read_file $path]
} -result [list 0 3 1 "kept\n"]

# CONSTRAINT OPTION
test inputs-constrain-none {bin/epsid liberty --constrain none writes no constraint arc and says so} -body {
    set out [copy_of constrain-none]
    lassign [epsid liberty --cells $latch --constrain none --out $out] status output
    set text [epsid::util::read_file [library_of $out]]
    list $status [regexp -all {timing_type : (setup|hold)_falling|min_pulse_width} $text] \
        [string match "*--constrain none \*/*" [lindex [split $text \n] 0]]
} -result {0 0 1}

test inputs-constrain-missing {a listed cell without its constraint file has its constraint arcs listed as left out} -body {
    set out [copy_of constrain-missing]
    file delete [constraints_path $out $latch]
    lassign [epsid liberty --cells $latch --out $out] status output
    set listed [epsid::util::read_file [misses_of $out]]
    list $status [regexp -all {timing_type : (setup|hold)_falling|min_pulse_width} [epsid::util::read_file [library_of $out]]] \
        [string match "*$latch has no constraints file*run 'bin/epsid constraints' on it first*" $listed] \
        [llength [regexp -all -inline -line {^DHLx1_ASAP7_75t_R/tt_0p70v constraint arc left out, CLK->.*: no table$} $listed]]
} -result {3 0 1 3}

test inputs-constrain-empty {--constrain with no cell is refused} -body {
    set out [file join $base constrain-empty]
    lassign [epsid netlist --cells $inverter --constrain "" --out $out] status output
    list $status [string match {*--constrain must be all, none or cells of --cells*} $output] [file exists $out]
} -result {2 1 0}

test inputs-constrain-keeps-file {constraints --constrain none keeps the constraint file it has} -body {
    set out [copy_of constrain-keeps]
    set before [epsid::util::read_file [constraints_path $out $latch]]
    set status [lindex [epsid constraints --cells $latch --constrain none --out $out] 0]
    list $status [expr {[file exists [constraints_path $out $latch]] && [epsid::util::read_file [constraints_path $out $latch]] eq $before}]
} -result {0 1}

# ARCS LEFT OUT
test inputs-left-out-pending {an arc dropped through a given pending list gives status 3 and a line naming that list} -body {
    set out [copy_of left-out-pending]
    set list [file join $out my-pending]
    epsid::util::write_file $list "$latch/tt_0p70v/hold/CLK-D   the test drops it\n"
    lassign [epsid liberty --cells $latch --pending $list --out $out] status output
    list $status [regexp -all {timing_type : hold_falling} [epsid::util::read_file [library_of $out]]] \
        [epsid::util::read_file [misses_of $out]]
} -result [list 3 0 "$latch/tt_0p70v constraint arc left out, $latch/tt_0p70v/hold/CLK-D as [file join $base left-out-pending my-pending] lists it: the test drops it\n"]

# A cell listed as signoff asks for one left out of a corner is left out of
# that corner's library alone
test inputs-left-out-cell {a cell whose present row names the run's corner is left out and listed with the reason} -body {
    set out [copy_of left-out-cell]
    set list [file join $out my-pending]
    epsid::util::write_file $list "epsid-0p40v:liberty:$inverter/tt_0p70v/present   the test drops it\nepsid:liberty:$latch/tt_0p40v/present   another corner\n"
    lassign [epsid liberty --cells "$inverter $latch" --constrain none --pending $list --out $out] status output
    set text [epsid::util::read_file [library_of $out]]
    list $status [regexp -all "cell \\($inverter\\)" $text] [regexp -all "cell \\($latch\\)" $text] \
        [epsid::util::read_file [misses_of $out]] [string match "*left out: $inverter/tt_0p70v left out as*" $output]
} -result [list 3 0 1 "$inverter/tt_0p70v left out as [file join $base left-out-cell my-pending] lists it: the test drops it\n" 1]

test inputs-left-out-not-done {a constraint table not finished gives status 3 and a line} -body {
    set out [copy_of left-out-not-done]
    edit_constraints [constraints_path $out $latch] {
        set key [key_of_type $tables setup_falling]
        dict set tables $key fall state grid
    }
    lassign [epsid liberty --cells $latch --out $out] status output
    list $status [regexp -all {timing_type : setup_falling} [epsid::util::read_file [library_of $out]]] \
        [epsid::util::read_file [misses_of $out]]
} -result [list 3 0 "$latch/tt_0p70v constraint arc left out, CLK->D setup_falling: CLK->D setup_falling fall_constraint is in state grid, not done\n"]

# OUTPUT FOLDER LOCK
test inputs-lock-dangling {a lock that is a dangling link is reported as such, not as another run} -body {
    set out [file join $base lock-dangling]
    file mkdir $out
    exec ln -s /nonexistent-epsid-folder/lock [file join $out lock]
    lassign [epsid netlist --cells $inverter --out $out] status output
    list $status [string match "*cannot lock the output folder $out with $out/lock: *No such file or directory*" $output] \
        [string match {*in use by another run*} $output]
} -result {1 1 0}

# As root, the run is made as nobody, because root writes into any folder.
test inputs-lock-read-only {a read-only output folder is reported as such, not as another run} -body {
    set out [file join $base lock-read-only]
    file mkdir $out
    file attributes $out -permissions 0555
    set command [list [info nameofexecutable] [file join $::epsid_root bin epsid] netlist --cells $inverter --out $out]
    if {[exec id -u] == 0} {
        set command [list setpriv --reuid=65534 --regid=65534 --clear-groups {*}$command]
    }
    set status [catch {exec {*}$command 2>@1} output]
    file attributes $out -permissions 0755
    list $status [string match "*cannot lock the output folder $out with $out/lock: *Permission denied*" $output] \
        [string match {*in use by another run*} $output]
} -result {1 1 0}

# PENDING LIST
foreach {name row message} {
    garbled  {DHLx1_ASAP7_75t_R/tt_0p70v/hold why}        {*line 2: 'DHLx1_ASAP7_75t_R/tt_0p70v/hold' is neither*}
    reason   {DHLx1_ASAP7_75t_R/tt_0p70v/hold/CLK-D}      {*line 2 is not KEY REASON*}
    kind     {DHLx1_ASAP7_75t_R/tt_0p70v/holds/CLK-D why} {*line 2: *names the constraint kind 'holds'*}
} {
    test inputs-pending-$name "a pending list with a $name row is refused with its line number" -body {
        set out [file join $base pending-$name]
        set list [file join $base pending-$name.txt]
        epsid::util::write_file $list "# a comment\n$row\nplan:stage:vth  not built\n"
        lassign [epsid netlist --cells $inverter --pending $list --out $out] status output
        list $status [string match "*--pending: $list$message" $output] [file exists $out]
    } -result {2 1 0}
}

# LIBRARY AND MISSES
test inputs-pair-kept {a run that fails keeps the library and misses.txt it had, as a pair} -body {
    set out [copy_of pair]
    epsid liberty --cells "$inverter $latch" --out $out
    set library [epsid::util::read_file [library_of $out]]
    set misses [epsid::util::read_file [misses_of $out]]
    edit_nldm [nldm_path $out $inverter] {
        dict set capacitances A rise 0
    }
    lassign [epsid liberty --cells $inverter --out $out] status output
    list $status [string match "*every cell was left out*capacitances: A rise is '0'*" $output] \
        [expr {[epsid::util::read_file [library_of $out]] eq $library}] \
        [expr {[epsid::util::read_file [misses_of $out]] eq $misses}]
} -result {1 1 1 1}

test inputs-pair-write {files written together are all left as they were when one cannot be written} -body {
    set dir [file join $base pair-write]
    file mkdir [file join $dir blocked]
    epsid::util::write_file [file join $dir plain] old
    epsid::util::write_files [list [file join $dir first] written [file join $dir second] written]
    set found [list [epsid::util::read_file [file join $dir first]] [epsid::util::read_file [file join $dir second]]]
    foreach second [list [file join $dir blocked] [file join $dir plain below]] {
        set failed [catch {epsid::util::write_files [list [file join $dir first] new $second new]} message]
        lappend found $failed [epsid::util::read_file [file join $dir first]] [glob -nocomplain -directory $dir *.tmp]
    }
    return $found
} -result {written written 1 written {} 1 written {}}

# HEADER
test inputs-header-shell {the header's command line reads back in a shell as the words of the run, --pending among them} -body {
    set out [copy_of header]
    set folder [file join $out "odd x*"]
    file mkdir $folder
    set list [file join $folder "pending list"]
    file copy [file join $::epsid_root signoff pending] $list
    lassign [epsid liberty --cells "$inverter $latch" --constrain $latch --pending $list --out $out] status
    set first [lindex [split [epsid::util::read_file [library_of $out]] \n] 0]
    regexp {^/\* Generated by: (.*) \*/$} $first -> line
    set words [split [exec sh -c "for word in $line; do printf '%s\\n' \"\$word\"; done"] \n]
    list $status [expr {$words eq [list bin/epsid characterise --kit asap7 --corner tt --vdd 0.70 \
        --cells "$inverter $latch" --constrain $latch --pending $list]}]
} -result {0 1}

file delete -force $base
cleanupTests
