source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::charlib

set cases [file join $::epsid_root tests cases charlib]
set base [file join $::epsid_root build test charlib-[pid]]
file delete -force $base
set kit [list [file join $cases kit_inverter.lib]]
set cell INVx1_ASAP7_75t_R

# Made-up input hashes, one digit each
set today {}
set digit 0
foreach name $epsid::charlib::input_names {
    dict set today $name [string repeat [incr digit] 64]
}
set finished [dict create generator "make charlib (tests/charlib/run.tcl)" date 2026-12-20 \
    charlib 1.0.0 pyspice 1.5 outcome finished status ok seconds 10]
set failedFields [dict merge $finished [dict create status failed seconds 51 \
    command "tests/charlib/charlib_shared.py run . in build/charlib/$cell" message "IndexError: prop_in_out"]]

# A fixture folder of one case: the .lib file with a Liberty of tests/cases,
# or the .failed file when LIBERTY is ""
proc case_folder {name fields {liberty good} {hashes ""}} {
    set dir [file join $::base $name]
    set hashes [expr {$hashes eq "" ? $::today : $hashes}]
    if {$liberty eq ""} {
        set path [file join $dir $::cell.failed]
        set body ""
    } else {
        set path [file join $dir $::cell.lib]
        set body [epsid::util::read_file [file join $::cases liberty $liberty.lib]]
    }
    epsid::util::write_file $path [epsid::charlib::fixture_text $::cell $fields $hashes $body]
    return $dir
}

# The good fixture with one header line changed
proc edited_header {name from to} {
    set dir [case_folder $name $::finished]
    set path [file join $dir $::cell.lib]
    set text [epsid::util::read_file $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "no '$from' in the good fixture"
    }
    epsid::util::write_file $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    return $dir
}

proc seen_in {dir {epsid ""}} {
    set fixture [epsid::charlib::current_fixture $dir $::cell $::today]
    epsid::charlib::seen $fixture $::cell $::kit $epsid
}

# CONFIGURATIONS
test charlib-config-1 {every cell of the release set has a CharLib configuration} -body {
    epsid::charlib::configured_cells
} -result {BUFx2_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R SDFHx1_ASAP7_75t_R}

test charlib-inputs-1 {every input is hashed, and the guard is one of them} -body {
    set inputs [epsid::charlib::inputs $cell 3600]
    set hashes [epsid::charlib::hashes $inputs]
    list [dict keys $hashes] [dict get $inputs guard] \
        [expr {[dict get $hashes guard] eq [lindex [exec sha256sum << 3600] 0]}] \
        [string match {.option klu *} [dict get $inputs options]] \
        [string match "*.subckt $cell *" [dict get $inputs subcircuit]]
} -result {{configuration settings subcircuit options model osdi adapter guard} 3600 1 1 1}

test charlib-inputs-2 {the model card and the OSDI file are hashed as their bytes} -body {
    set hashes [epsid::charlib::hashes [epsid::charlib::inputs $cell 3600]]
    list [expr {[dict get $hashes model] eq [lindex [exec sha256sum [epsid::kit::model_card asap7 tt]] 0]}] \
        [expr {[dict get $hashes osdi] eq [lindex [exec sha256sum [epsid::kit::osdi asap7]] 0]}]
} -result {1 1}

test charlib-inputs-3 {another guard gives another hash} -body {
    set first [dict get [epsid::charlib::hashes [epsid::charlib::inputs $cell 3600]] guard]
    set second [dict get [epsid::charlib::hashes [epsid::charlib::inputs $cell 3599]] guard]
    expr {$first ne $second}
} -result 1

test charlib-inputs-4 {a cell without a configuration fails} -body {
    epsid::charlib::inputs NAND3xp33_ASAP7_75t_R 3600
} -returnCodes error -match glob -result {no CharLib configuration for NAND3xp33_ASAP7_75t_R in *}

# FIXTURE HEADERS
test charlib-fixture-1 {a written header reads back} -body {
    set fixture [epsid::charlib::fixture [case_folder header $finished] $cell]
    list [dict get $fixture fields] [expr {[dict get $fixture inputs] eq $today}]
} -result [list $finished 1]

test charlib-fixture-2 {a missing fixture fails} -body {
    epsid::charlib::fixture [file join $base nothing] $cell
} -returnCodes error -match glob -result {CharLib fixture of INVx1_ASAP7_75t_R is missing: neither *INVx1_ASAP7_75t_R.lib nor *INVx1_ASAP7_75t_R.failed exists; run 'make charlib'}

test charlib-fixture-3 {a cell with both a Liberty and a failure fails} -body {
    set dir [case_folder doubled $finished]
    case_folder doubled $failedFields ""
    epsid::charlib::fixture $dir $cell
} -returnCodes error -match glob -result {CharLib fixture of INVx1_ASAP7_75t_R is doubled: *}

set number 0
foreach {from to message} {
    "/* CharLib fixture of INVx1_ASAP7_75t_R" "/* CharLib fixture of BUFx2_ASAP7_75t_R" {line 1 is not *}
    " * charlib 1.0.0"        " * charlib"                  {line 4:  \* charlib}
    " * outcome finished"     " * outcome hung"             {outcome hung}
    " * status ok"            " * status failed"            {status failed in a .lib file}
    " * date 2026-12-20"      " * date 20 December"         {date 20 December}
    " * seconds 10"           " * seconds -1"               {seconds -1}
    " * pyspice 1.5"          " * pyspice 1.5\n * pyspice 1.6" {line 6:  \* pyspice 1.6}
    " * pyspice 1.5"          " * python 3.11"              {line 5:  \* python 3.11}
    " * input osdi 6666"      " * input osdi 666G"          {line 14:  \* input osdi 666G*}
    " * input osdi 6666"      " * input ngspice 6666"       {line 14:  \* input ngspice *}
    " * input guard 8888888888888888888888888888888888888888888888888888888888888888\n" "" {no input guard}
    " */\n"                   " *\n"                        {line 17:  \*}
} {
    test charlib-fixture-garbled-[incr number] "a garbled header fails: [string map {\n { / }} $to]" -body {
        epsid::charlib::fixture [edited_header garbled-$number $from $to] $cell
    } -returnCodes error -match glob -result "CharLib fixture header of INVx1_ASAP7_75t_R is garbled (*): $message"
}

test charlib-fixture-open {a header that never ends fails} -body {
    set dir [case_folder open $failedFields ""]
    set path [file join $dir $cell.failed]
    epsid::util::write_file $path [string map [list " */\n" ""] [epsid::util::read_file $path]]
    epsid::charlib::fixture $dir $cell
} -returnCodes error -match glob -result {*is garbled (*): no line ' \*/' ends the header}

test charlib-fixture-status {a failure kept as a Liberty fixture is garbled} -body {
    epsid::charlib::fixture [case_folder status-lib $failedFields] $cell
} -returnCodes error -match glob -result {*is garbled (*.lib): status failed in a .lib file}

test charlib-fixture-guard-ok {a run the guard stopped cannot have written a Liberty} -body {
    epsid::charlib::fixture [case_folder guard-lib [dict replace $finished outcome guard]] $cell
} -returnCodes error -match glob -result {*is garbled (*): outcome guard}

test charlib-fixture-field {a header field with a line break is not written} -body {
    epsid::charlib::fixture_text $cell [dict replace $failedFields message "two\nlines"] $today
} -returnCodes error -match glob -result {fixture field message of INVx1_ASAP7_75t_R cannot stand in a header: *}

# STALE FIXTURES
test charlib-stale-1 {a fixture whose inputs hash as today's is current} -body {
    dict get [epsid::charlib::current_fixture [case_folder current $finished] $cell $today] fields status
} -result ok

test charlib-stale-2 {an input hashing differently fails with the cell and the input named} -body {
    set dir [case_folder stale $finished good [dict replace $today subcircuit [string repeat a 64]]]
    epsid::charlib::current_fixture $dir $cell $today
} -returnCodes error -match glob -result {CharLib fixture of INVx1_ASAP7_75t_R is stale (*): input subcircuit hashes aaaaaaaaaaaa in the fixture and 333333333333 today; run 'make charlib'}

test charlib-stale-3 {every changed input is named, the guard among them} -body {
    set hashes [dict replace $today options [string repeat b 64] guard [string repeat c 64]]
    epsid::charlib::stale [dict create inputs $hashes] $today
} -result {{input options hashes bbbbbbbbbbbb in the fixture and 444444444444 today} {input guard hashes cccccccccccc in the fixture and 888888888888 today}}

# READING CHARLIB'S OUTPUT
test charlib-read-1 {a written Liberty is compared with the kit, its cell found without regard to case} -body {
    seen_in [case_folder good $finished]
} -result {{against the kit, Y from A (combinational, negative_unate) only in kit, when 1} {against the kit, Y from A (combinational) only in charlib, when 1}}

test charlib-read-2 {EPSID's set is compared too when there is one} -body {
    set epsid [dict create cell $cell inputs A tuples {{Y A combinational negative_unate} 1}]
    lrange [seen_in [case_folder good $finished] $epsid] 2 end
} -result {{against EPSID, Y from A (combinational, negative_unate) only in epsid, when 1} {against EPSID, Y from A (combinational) only in charlib, when 1}}

test charlib-read-3 {unequal sets in the other order: EPSID's arc that CharLib lacks} -body {
    set epsid [dict create cell $cell inputs A tuples {{Y A combinational {}} 1 {Y A combinational_rise negative_unate} 1}]
    lrange [seen_in [case_folder good $finished] $epsid] 2 end
} -result {{against EPSID, Y from A (combinational_rise, negative_unate) only in epsid, when 1}}

test charlib-read-4 {a garbled Liberty fails the comparison} -body {
    seen_in [case_folder garbled $finished garbled]
} -returnCodes error -match glob -result {CharLib Liberty of INVx1_ASAP7_75t_R does not parse: *}

test charlib-read-5 {a Liberty without the cell fails the comparison} -body {
    seen_in [case_folder other_cell $finished other_cell]
} -returnCodes error -match glob -result {CharLib Liberty * holds 0 cells named INVx1_ASAP7_75t_R without regard to case}

test charlib-read-6 {a cell without a timing group fails the comparison} -body {
    seen_in [case_folder no_timing $finished no_timing]
} -returnCodes error -match glob -result {CharLib Liberty * has no timing group for INVx1_ASAP7_75t_R}

test charlib-read-7 {a failed run is seen as its command and message} -body {
    seen_in [case_folder failed $failedFields ""]
} -result {{tests/charlib/charlib_shared.py run . in build/charlib/INVx1_ASAP7_75t_R fails: IndexError: prop_in_out}}

test charlib-read-8 {a run the guard stopped is seen as stopped} -body {
    set fields [dict replace $failedFields outcome guard message "stopped by the 3600 s guard"]
    seen_in [case_folder guard $fields ""]
} -result {{tests/charlib/charlib_shared.py run . in build/charlib/INVx1_ASAP7_75t_R fails: stopped by the 3600 s guard}}

# PENDING ROWS
test charlib-pending-1 {rows of the cell alone, reasons in file order} -body {
    epsid::charlib::listed [file join $cases pending_demo] $cell
} -result {{against the kit, Y from A (combinational) only in charlib, when 1} {against the kit, Y from A (combinational, negative_unate) only in kit, when 1}}

test charlib-pending-2 {a line seen but not listed and a row listed but not seen are both returned} -body {
    epsid::charlib::unmatched {first second} {second third}
} -result {first third}

test charlib-pending-3 {listed lines that are all seen leave nothing} -body {
    epsid::charlib::unmatched [seen_in [case_folder good $finished]] [epsid::charlib::listed [file join $cases pending_demo] $cell]
} -result {{} {}}

test charlib-pending-4 {with no CharLib difference seen, every listed row of the cell is refused as stale and nothing as unlisted} -body {
    set rows [epsid::charlib::listed [file join $cases pending_demo] $cell]
    list [epsid::charlib::unmatched {} {}] [epsid::charlib::unmatched {} $rows] \
        [epsid::charlib::unmatched {} [lrange $rows 1 1]]
} -result {{{} {}} {{} {{against the kit, Y from A (combinational) only in charlib, when 1} {against the kit, Y from A (combinational, negative_unate) only in kit, when 1}}} {{} {{against the kit, Y from A (combinational, negative_unate) only in kit, when 1}}}}

test charlib-pending-guard {a run the guard stopped fails unless a row names its cell} -body {
    set fields [dict replace $failedFields outcome guard message "stopped by the 3600 s guard"]
    set seen [seen_in [case_folder guard-pending $fields ""]]
    set seen [string map {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R} $seen]
    list [epsid::charlib::unmatched $seen {}] \
        [epsid::charlib::unmatched $seen [epsid::charlib::listed [file join $cases pending_demo] BUFx2_ASAP7_75t_R]]
} -result {{{{tests/charlib/charlib_shared.py run . in build/charlib/BUFx2_ASAP7_75t_R fails: stopped by the 3600 s guard}} {}} {{} {}}}

file delete -force $base
cleanupTests
