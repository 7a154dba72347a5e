source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests budget.tcl]

set base [file join $::epsid_root build test budget-[pid]]
file delete -force $base

proc budget_file {name text} {
    set path [file join $::base $name]
    file mkdir $::base
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test budget-committed {the committed budget reads, with a line for every CI step} -body {
    set lines [read_budget [file join $::epsid_root tests ci_budget.txt]]
    lmap step {setup lib unit sta yosys signoff} {dict exists $lines $step}
} -result {1 1 1 1 1 1}

test budget-read {lines keep their seconds and basis, comments and blank lines are skipped} -body {
    read_budget [budget_file good "# comment\n\nlib  970  measured\nunit 170 measured, 2 cores\n"]
} -result {lib {970 measured} unit {170 {measured, 2 cores}}}

test budget-missing {a missing budget fails} -body {
    read_budget [file join $base none.txt]
} -returnCodes error -match glob -result {cannot read the budget *none.txt}

foreach {name text message} {
    no-basis    "lib 970\n"                              {line 1 is garbled: lib 970}
    fraction    "lib 97.5 measured\n"                    {line 1 is garbled: lib 97.5 measured}
    twice       "lib 970 measured\nlib 900 measured\n"   {line 2 is garbled: lib 900 measured}
    empty       "# only a comment\n"                     {holds no budget line}
} {
    test budget-garbled-$name "a garbled budget fails: $name" -body {
        read_budget [budget_file $name $text]
    } -returnCodes error -match glob -result "*/$name $message"
}

test budget-rows {wall time beside each line, a step without a line after them, and both totals} -body {
    budget_rows {lib {970 measured} unit {170 measured} chain {230 projected}} {lib 900 unit 180 sta 1}
} -result {{lib 900 970 measured} {unit 180 170 measured} {chain - 230 projected} {sta 1 - {no line}} {total 1081 1370 {}}}

file delete -force $base
cleanupTests
