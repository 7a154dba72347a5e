source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests budget.tcl]
source [file join $::epsid_root tests calibration.tcl]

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

test budget-committed {the committed budget reads, with a line for every CI step and lib stage} -body {
    set lines [read_budget [file join $::epsid_root tests ci_budget.txt]]
    lmap step {setup lib lib:discover lib:nldm lib:capacitance lib:constraint unit sta yosys signoff} {dict exists $lines $step}
} -result {1 1 1 1 1 1 1 1 1 1}

test budget-read {lines keep their units, seconds and basis, comments and blank lines are skipped} -body {
    read_budget [budget_file good "# comment\n\nlib  2000 700  measured\nlib:nldm 900 315 measured, 2 cores\n"]
} -result {lib {2000 700 measured} lib:nldm {900 315 {measured, 2 cores}}}

test budget-missing {a missing budget fails} -body {
    read_budget [file join $base none.txt]
} -returnCodes error -match glob -result {cannot read the budget *none.txt}

foreach {name text message} {
    no-basis    "lib 2000 700\n"                               {line 1 is garbled: lib 2000 700}
    no-seconds  "lib 2000 measured\n"                          {line 1 is garbled: lib 2000 measured}
    fraction    "lib 2000.5 700 measured\n"                    {line 1 is garbled: lib 2000.5 700 measured}
    twice       "lib 2000 700 measured\nlib 1900 650 measured\n" {line 2 is garbled: lib 1900 650 measured}
    empty       "# only a comment\n"                           {holds no budget line}
} {
    test budget-garbled-$name "a garbled budget fails: $name" -body {
        read_budget [budget_file $name $text]
    } -returnCodes error -match glob -result "*/$name $message"
}

test budget-rows {seconds and units beside each line, a figure without a line after them, steps alone in the totals} -body {
    budget_rows {lib {2000 700 measured} lib:nldm {900 315 measured} unit {400 140 measured} chain {460 160 projected}} \
        {lib 800 lib:nldm 350 unit 120 sta 1} 0.5
} -result {{lib 800 1600 2000 700 measured} {lib:nldm 350 700 900 315 measured} {unit 120 240 400 140 measured} {chain - - 460 160 projected} {sta 1 2 - - {no line}} {total 921 1842 2860 1000 {}}}

test budget-stages {stage core-seconds are read from the run summary of bin/epsid} -body {
    stage_seconds "ngspice runs 12, cache hits 0, wall time 3.0 s\n  reference        1 runs      0.1 core-seconds\n  nldm           487 runs     49.9 core-seconds\nnldm round 2: 5 of 5 decks run"
} -result {lib:reference 0.1 lib:nldm 49.9}

test budget-stages-step {the stages of another lib step are named after it} -body {
    stage_seconds "  nldm           301 runs     20.4 core-seconds" lib_0p40v
} -result {lib_0p40v:nldm 20.4}

# CALIBRATION
# A job log of RUNS as {seconds exit output}, written with each run's output
proc calibration_folder {name runs} {
    set folder [file join $::base $name]
    file mkdir $folder
    set lines [list "Seq\tHost\tStarttime\tJobRuntime\tSend\tReceive\tExitval\tSignal\tCommand"]
    set number 0
    foreach run $runs {
        lassign $run seconds exit output
        incr number
        lappend lines "$number\t:\t0\t$seconds\t0\t0\t$exit\t0\tcd slot1 && exec ngspice -b delay.sp > \"$folder/run$number.out\" 2>&1"
        if {$output ne "none"} {
            budget_file $name/run$number.out $output
        }
    }
    budget_file $name/joblog "[join $lines \n]\n"
    return $folder
}

set good "delay               =  1.546000e-10 targ=  3.2e-10 trig=  1.7e-10\n"

test calibration-median {the median of the run times, odd and even counts, any order} -body {
    list [calibration_seconds [calibration_folder odd [list [list 0.40 0 $good] [list 0.30 0 $good] [list 0.50 0 $good]]] 3] \
        [calibration_seconds [calibration_folder even [list [list 0.50 0 $good] [list 0.20 0 $good] [list 0.40 0 $good] [list 0.30 0 $good]]] 4]
} -result {0.40 0.35}

foreach {name runs count message} [list \
    failed   [list [list 0.40 1 $good] [list 0.30 0 $good]] 2 {*failed or garbled line*} \
    garbled  [list [list fast 0 $good] [list 0.30 0 $good]] 2 {*failed or garbled line*} \
    short    [list [list 0.40 0 $good]] 2 {*holds 1 runs, not 2} \
    no-delay [list [list 0.40 0 "delay = failed\n"] [list 0.30 0 $good]] 2 {*run 1 measured no delay*} \
    no-out   [list [list 0.40 0 none] [list 0.30 0 $good]] 2 {*left no output} \
    zero     [list [list 0.0 0 $good] [list 0.0 0 $good]] 2 {*took 0.0 s} \
] {
    test calibration-$name "a calibration with a $name run fails" -body {
        calibration_seconds [calibration_folder $name $runs] $count
    } -returnCodes error -match glob -result $message
}

test calibration-no-log {a calibration without a job log fails} -body {
    file mkdir [file join $base no-log]
    calibration_seconds [file join $base no-log] 20
} -returnCodes error -result {the calibration wrote no job log}

test calibration-deck {a missing deck, or one without its model line, fails} -body {
    list [catch {calibration_runs [file join $base run] [file join $base none.sp] m o 1 1} first] $first \
        [catch {calibration_runs [file join $base run] [budget_file plain.sp "* deck\n.end\n"] m o 1 1} second] \
        [string match "*has no @MODEL@ line" $second]
} -match glob -result {1 {cannot read the calibration deck */none.sp} 1 1}

file delete -force $base
cleanupTests
