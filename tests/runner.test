source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::kit
package require epsid::cache
package require epsid::runner

# A folder name with a space and a semicolon, which must reach no shell
set testDir [file join $::epsid_root build test "runner [pid];touch runner-injected;"]
set model [epsid::kit::model_card asap7 tt]
set osdi [epsid::kit::osdi asap7]
epsid::cache::configure [file join $testDir cache]
epsid::runner::configure -jobs 2 -dir [file join $testDir runs] -model $model -osdi $osdi

# Resistor divider decks. The input ramps to 1 V in 1 ns and v(out) follows
# it scaled by r2 / (1k + r2).
proc divider {lower {element ""} {measure ""}} {
    string map [list @LOWER@ $lower @ELEMENT@ $element @MEASURE@ $measure] {* divider
.option klu
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
r2 out 0 @LOWER@
@ELEMENT@
.control
tran 10p 2n
meas tran level find v(out) at=1.5n
meas tran cross when v(out)=0.375 rise=1
@MEASURE@
.endc
.end
}
}

proc job {deck {expect {level cross}}} {
    dict create deck $deck expect $expect label divider
}

proc key_of {deck} {
    epsid::cache::key $deck $::model $::osdi
}

proc deck_path {deck} {
    file join $::testDir runs decks [key_of $deck].sp
}

proc values {result} {
    lmap {name value} [dict get $result values] {format %s=%.4g $name $value}
}

proc delta {before name} {
    expr {[dict get [epsid::runner::counts] $name] - [dict get $before $name]}
}

# GOOD DECKS
test runner-good-1 {measurements come back in job order, and no shell ran the folder name} -body {
    set results [epsid::runner::run divider [list [job [divider 3k]] [job [divider 1k]]]]
    list [lmap result $results {values $result}] [lmap result $results {dict get $result solver}] \
        [llength [glob -nocomplain -directory [pwd] runner-injected]] \
        [llength [glob -nocomplain -directory [file join $::testDir runs slot1] runner-injected]]
} -result {{{level=0.75 cross=5e-10} {level=0.5 cross=7.5e-10}} {main main} 0 0}

test runner-good-2 {a second run of a deck is a cache hit with the same numbers} -body {
    set first [epsid::runner::run divider [list [job [divider 2k]]]]
    set before [epsid::runner::counts]
    set second [epsid::runner::run divider [list [job [divider 2k]]]]
    list [delta $before runs] [delta $before hits] [expr {$first eq $second}] [values [lindex $second 0]]
} -result {0 1 1 {level=0.6667 cross=5.625e-10}}

test runner-keys {equal decks share a key, and a key is the SHA-256 that sha256sum gives} -body {
    set decks [list [divider 3k] [divider 1k] [divider 3k]]
    set keys [epsid::cache::keys $decks $model $osdi]
    set text "[divider 1k]\n[epsid::cache::fixed_part $model $osdi]"
    set second [lindex [exec sha256sum << [encoding convertto utf-8 $text]] 0]
    list [llength $keys] [expr {[lindex $keys 0] eq [lindex $keys 2]}] [expr {[lindex $keys 0] ne [lindex $keys 1]}] \
        [expr {[lindex $keys 1] eq $second}]
} -result {3 1 1 1}

# FAILING DECKS
proc failure {results} {
    dict get [lindex $results 0] failure
}

test runner-fail-1 {a measurement that never triggers fails and names the deck} -body {
    set deck [divider 3k "" "meas tran never when v(out)=0.9 rise=1"]
    set text [failure [epsid::runner::run never [list [job $deck {level never}]]]]
    expr {[string first [deck_path $deck] $text] >= 0}
} -result 1

test runner-fail-2 {an undefined model fails} -body {
    failure [epsid::runner::run model [list [job [divider 3k "d1 out 0 nodiode"]]]]
} -match glob -result {*divider*}

test runner-fail-3 {a resistor with one node fails} -body {
    failure [epsid::runner::run nodes [list [job [divider 3k "r3 out 3k"]]]]
} -match glob -result {*divider*}

test runner-fail-4 {a missing measurement name fails} -body {
    failure [epsid::runner::run missing [list [job [divider 4k] {level cross slope}]]]
} -match glob -result {*no measurement slope*}

test runner-fail-5 {a cached deck asked for a measurement it lacks is simulated again and fails} -body {
    failure [epsid::runner::run missing [list [job [divider 3k] {level cross slope}]]]
} -match glob -result {*no measurement slope*}

test runner-fail-6 {a failed deck is run again and never cached} -body {
    set deck [divider 3k "d1 out 0 nodiode"]
    set before [epsid::runner::counts]
    set first [dict exists [lindex [epsid::runner::run model [list [job $deck]]] 0] failure]
    set second [dict exists [lindex [epsid::runner::run model [list [job $deck]]] 0] failure]
    list $first $second [delta $before runs] [delta $before hits] [file exists [epsid::cache::path [key_of $deck]]]
} -result {1 1 2 0 0}

test runner-fail-7 {values raises the failure of a batch with the deck named} -body {
    set deck [divider 3k "d1 out 0 nodiode"]
    epsid::runner::values model [epsid::runner::run model [list [job [divider 3k]] [job $deck]]]
} -returnCodes error -match glob -result "stage model: 1 ngspice run(s) failed\n*[key_of [divider 3k d1\ out\ 0\ nodiode]]*"

test runner-fail-8 {one failed deck leaves the results of the others} -body {
    set results [epsid::runner::run model [list [job [divider 3k]] [job [divider 3k "d1 out 0 nodiode"]]]]
    list [values [lindex $results 0]] [dict exists [lindex $results 1] failure]
} -result {{level=0.75 cross=5e-10} 1}

# UNREADABLE CACHE ENTRIES
proc spoil {deck text} {
    set path [epsid::cache::path [key_of $deck]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach {name text} [list \
    truncated "\{\"solver\": \"main\", \"measurements\": \{\"level\": 7.5e-01, \"cr" \
    garbage   {#%&garbage} \
    empty     {} \
    no-number {{"solver": "main", "measurements": {"level": "high", "cross": 5e-10}}} \
    no-solver {{"measurements": {"level": 0.75, "cross": 5e-10}}} \
    nan       {{"solver": "main", "measurements": {"level": "NaN", "cross": 5e-10}}} \
    inf       {{"solver": "main", "measurements": {"level": 0.75, "cross": "Inf"}}} \
    minus-inf {{"solver": "main", "measurements": {"level": "-Inf", "cross": 5e-10}}} \
    hex       {{"solver": "main", "measurements": {"level": "0x10", "cross": 5e-10}}} \
    bare-nan  {{"solver": "main", "measurements": {"level": NaN, "cross": 5e-10}}} \
    too-large {{"solver": "main", "measurements": {"level": 0.75, "cross": 1e999}}} \
    too-negative {{"solver": "main", "measurements": {"level": -1e999, "cross": 5e-10}}} \
    too-small {{"solver": "main", "measurements": {"level": 0.75, "cross": 5e-999}}} \
] {
    test runner-corrupt-$name "a $name cache entry is reported, simulated again and replaced" -body {
        set deck [divider 5k]
        epsid::runner::run corrupt [list [job $deck]]
        set path [spoil $deck $text]
        set epsid::cache::corrupt {}
        set before [epsid::runner::counts]
        set results [epsid::runner::run corrupt [list [job $deck]]]
        list [values [lindex $results 0]] [delta $before runs] [expr {$path in $epsid::cache::corrupt}] \
            [lindex [epsid::cache::entry_problem $path {level cross}] 0]
    } -result {{level=0.8333 cross=4.5e-10} 1 1 {}}
}

# tcllib's JSON reader takes a bare NaN, Infinity or 0x10 as a word, so those
# reach the number check like the quoted ones.
test runner-entry-problem {entry checks: a good entry, and a value taken from no bad one} -body {
    set path [file join $testDir entry.json]
    set found {}
    foreach text [list {{"solver": "fallback", "measurements": {"level": 1}}} \
                      {{"solver": "other", "measurements": {"level": 1}}} \
                      {{"solver": "main", "measurements": {"other": 1}}} \
                      {{"solver": "main", "measurements": 3}} \
                      {{"solver": "main", "measurements": {"level": "NaN"}}} \
                      {{"solver": "main", "measurements": {"level": "Inf"}}} \
                      {{"solver": "main", "measurements": {"level": "-Inf"}}} \
                      {{"solver": "main", "measurements": {"level": "0x10"}}} \
                      {{"solver": "main", "measurements": {"level": " 1"}}} \
                      {{"solver": "main", "measurements": {"level": NaN}}} \
                      {{"solver": "main", "measurements": {"level": Infinity}}} \
                      {{"solver": "main", "measurements": {"level": 0x10}}}] {
        epsid::util::write_file $path $text
        lappend found [lindex [epsid::cache::entry_problem $path level] 0]
    }
    return $found
} -result [list {} {unknown solver 'other'} {no measurement level} {measurements are not an object} \
    {*}[lrepeat 8 {measurement level is not a number}]]

# OPTIONAL MEASUREMENTS
# A measurement a job names as optional may fail in ngspice, and its error
# line is then no problem. Any other measure error still is.
set missedMeasure {cross               =  5.000000e-10 targ=  5.000000e-10 trig=  0.000000e+00

Error: measure  slope  trig(TARG) : out of interval
 meas tran slope trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1 failed!

level               =  7.500000e-01}

test runner-optional-parse {a failed optional measure leaves its value out, a required one is a problem} -body {
    list [epsid::runner::parse $missedMeasure {level cross slope} {slope}] \
        [epsid::runner::parse $missedMeasure {level cross slope} {cross}] \
        [epsid::runner::parse $missedMeasure {level cross slope}]
} -result [list {{level 7.500000e-01 cross 5.000000e-10} {}} \
    {{level 7.500000e-01 cross 5.000000e-10} {{Error: measure  slope  trig(TARG) : out of interval} {no measurement slope}}} \
    {{level 7.500000e-01 cross 5.000000e-10} {{Error: measure  slope  trig(TARG) : out of interval} {no measurement slope}}}]

test runner-optional-run {a deck whose optional measure fails runs, is cached and comes back without it} -body {
    set measure "meas tran slope trig v(out) val=2 rise=1 targ v(out) val=3 rise=1"
    set deck [divider 7k "" $measure]
    set optional [dict create deck $deck expect {level cross slope} optional {slope} label divider]
    set first [epsid::runner::run optional [list $optional]]
    set before [epsid::runner::counts]
    set second [epsid::runner::run optional [list $optional]]
    set runs [delta $before runs]
    set required [epsid::runner::run optional [list [job $deck {level cross slope}]]]
    list [values [lindex $first 0]] [values [lindex $second 0]] $runs \
        [string match "*no measurement slope*" [dict get [lindex $required 0] failure]]
} -result {{level=0.875 cross=4.286e-10} {level=0.875 cross=4.286e-10} 0 1}

test runner-optional-entry {an entry without an optional measurement reads, one with a garbled one is corrupt} -body {
    set path [file join $testDir optional.json]
    set found {}
    foreach text [list {{"solver": "main", "measurements": {"level": 1}}} \
                      {{"solver": "main", "measurements": {"level": 1, "slope": "NaN"}}} \
                      {{"solver": "main", "measurements": {"slope": 1}}}] {
        epsid::util::write_file $path $text
        lappend found [lindex [epsid::cache::entry_problem $path level slope] 0]
    }
    return $found
} -result {{} {measurement slope is not a number} {no measurement level}}

# The runner writes the OSDI path into .spiceinit and takes decks that include
# the model card, and refuses a path that ngspice would misread
test runner-path-refused {a model card or OSDI path with a quote or a $ is refused and the old one kept} -body {
    list [catch {epsid::runner::configure -osdi "/tmp/it's/bsimcmg.osdi"} message] $message \
        [catch {epsid::runner::configure -model {/tmp/a"b/7nm_TT.pm}} message] $message \
        [catch {epsid::runner::configure -osdi {/tmp/a$b/bsimcmg.osdi}} message] $message \
        [expr {[dict get $epsid::runner::settings osdi] eq $osdi && [dict get $epsid::runner::settings model] eq $model}]
} -result {1 {runner osdi path /tmp/it's/bsimcmg.osdi holds the character ', which ngspice cannot read in a file path} 1 {runner model path /tmp/a"b/7nm_TT.pm holds the character ", which ngspice cannot read in a file path} 1 {runner osdi path /tmp/a$b/bsimcmg.osdi holds the character $, which ngspice cannot read in a file path} 1}

# SHARED BATCHES
# Tasks ask for decks in turns; each turn of every task goes into one batch.
proc levels_task {name lowers} {
    set found {}
    foreach lower $lowers {
        set results [epsid::runner::batch shared [list [job [divider $lower]]]]
        lappend found [format %.4g [dict get [lindex $results 0] values level]]
    }
    return "$name $found"
}

test runner-together {tasks of unequal length share batches and get their own results back} -body {
    set before [epsid::runner::counts]
    set outcomes [epsid::runner::together [list {levels_task a {11k 12k}} {levels_task b {13k}} {levels_task c {}}]]
    list $outcomes [delta $before batches]
} -result {{{done {a 0.9167 0.9231}} {done {b 0.9286}} {done {c }}} 2}

proc failing_task {lower} {
    levels_task c [list $lower]
    error "task c stops after a batch"
}

test runner-together-failure {a task that fails is reported and the others finish} -body {
    epsid::runner::together [list {levels_task a {14k 15k}} {error "task b stops"} {failing_task 16k}]
} -result {{done {a 0.9333 0.9375}} {failed {task b stops}} {failed {task c stops after a batch}}}

test runner-together-runner-fails {a failed batch fails every task that asked for it} -body {
    set saved [dict get $epsid::runner::settings model]
    epsid::runner::configure -model ""
    try {
        epsid::runner::together [list {levels_task a {17k}} {levels_task b {18k}}]
    } finally {
        epsid::runner::configure -model $saved
    }
} -result {{failed {runner has no model card or OSDI file set}} {failed {runner has no model card or OSDI file set}}}

test runner-batch-alone {outside a task, a batch runs at once} -body {
    levels_task alone {19k}
} -result {alone 0.95}

# SOLVER FALLBACK
# A one-ohm resistor to a node held only by a 1e-22 F capacitor and a diode
# with a steep exponential stops the main setting with "Timestep too small".
# A deck that fails both ways keeps its failure with both texts.
test runner-fallback-options {the fallback deck differs only in its .option line} -body {
    set deck "* t\n.option klu method=gear\nv1 a 0 1\n.end\n"
    set other [epsid::deck::with_options $deck "klu method=trap"]
    list [lindex [split $other \n] 1] [expr {[lrange [split $other \n] 2 end] eq [lrange [split $deck \n] 2 end]}] \
        [catch {epsid::deck::with_options "* none\nv1 a 0 1\n" klu}]
} -result {{.option klu method=trap} 1 1}

test runner-converges {convergence messages pick the decks that get the fallback} -body {
    list [epsid::runner::converges {{no measurement delay}}] \
        [epsid::runner::converges {{doAnalyses: TRAN:  Timestep too small; time = 1e-9}}] \
        [epsid::runner::converges {{singular matrix:  check node x1.a}}]
} -result {1 0 0}

# INTERRUPTED BATCH
# A child tclsh runs two decks in one batch and gets SIGTERM once the quick
# one is in the cache. An ngspice on PATH holds the deck with the marker line
# until a file that is never made, so the batch is still running at the
# signal whatever the machine's speed. The shim answers -v at once, because
# the cache key holds the version line.
set heldDir [file join $testDir held]
set quickDeck [divider 9k]
set heldDeck [divider 9k "* hold this deck"]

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

# Processes whose command line names a folder
proc processes {folder} {
    set count 0
    foreach entry [glob -nocomplain -directory /proc -type d {[0-9]*}] {
        if {[catch {open [file join $entry cmdline] r} channel]} { continue }
        # A process that ends between open and read fails the read, and it is
        # no longer running.
        set failed [catch {read $channel} text]
        catch {close $channel}
        if {$failed} { continue }
        set line [string map {\0 " "} $text]
        if {[string first $folder $line] >= 0} {
            incr count
        }
    }
    return $count
}

proc held_entry {deck} {
    epsid::cache::configure [file join $::heldDir cache]
    set path [epsid::cache::path [key_of $deck]]
    epsid::cache::configure [file join $::testDir cache]
    return $path
}

proc start_held_run {} {
    set shim [file join $::heldDir shim]
    epsid::util::write_file [file join $shim ngspice] [string map [list @REAL@ [auto_execok ngspice] \
        @HOLD@ [file join $::heldDir never-released]] {#!/bin/sh
case "$1" in -v) exec "@REAL@" "$@" ;; esac
if grep -qx '\* hold this deck' "$2"; then
    while [ ! -e "@HOLD@" ]; do sleep 0.1; done
fi
exec "@REAL@" "$@"
}]
    file attributes [file join $shim ngspice] -permissions 0755

    set script [file join $::heldDir run.tcl]
    epsid::util::write_file $script [join [list \
        [list lappend auto_path [file join $::epsid_root lib]] \
        {package require epsid::kit} \
        {package require epsid::cache} \
        {package require epsid::runner} \
        [list epsid::cache::configure [file join $::heldDir cache]] \
        [list epsid::runner::configure -jobs 2 -dir [file join $::heldDir runs] \
            -model $::model -osdi $::osdi] \
        [list epsid::runner::run held [list [job $::quickDeck] [job $::heldDeck]]] \
    ] \n]\n

    set path $::env(PATH)
    set ::env(PATH) $shim:$path
    set pid [exec [info nameofexecutable] $script >[file join $::heldDir run.log] 2>@1 &]
    set ::env(PATH) $path
    return $pid
}

test runner-interrupted-keeps-finished {a run killed mid-batch keeps the entry of the deck that finished} -body {
    set pid [start_held_run]
    set stored [wait_for {[file exists [held_entry $quickDeck]]} 6000]
    exec kill -TERM $pid
    set ended [wait_for {[processes $heldDir] == 0} 1200]
    lassign [epsid::cache::entry_problem [held_entry $quickDeck] {level cross}] problem entry
    set found {}
    if {$problem eq ""} {
        set found [list [dict get $entry solver] [values [dict create values [dict get $entry measurements]]]]
    }
    list $stored $ended $problem $found [file exists [held_entry $heldDeck]]
} -cleanup {
    if {[info exists pid] && [processes $heldDir] > 0} {
        catch {exec kill -KILL $pid}
    }
} -result {1 1 {} {main {level=0.9 cross=4.167e-10}} 0}

# ROUNDS
# Tables that never ask for a deck. A stalled one stays open as it is, a
# moving one is done after three rounds, and an endless one counts rounds
# forever. The guard on ADVANCE turns a loop without end into an error.
proc plain_requests {table} { return {} }

proc plain_accept {table key job values} { return $table }

proc plain_advance {table} {
    if {[incr ::advances] > 100000} {
        error "advance called 100000 times"
    }
    if {[dict get $table state] ne "open"} {
        return $table
    }
    switch -- [dict get $table kind] {
        moving {
            dict incr table count
            if {[dict get $table count] == 3} {
                dict set table state done
            }
        }
        endless { dict incr table count }
    }
    return $table
}

proc plain_rounds {stage kinds} {
    set ::advances 0
    set tables [lmap kind $kinds {dict create kind $kind state open count 0 failure ""}]
    lmap table [epsid::runner::rounds $stage $tables plain_requests plain_accept plain_advance] {
        dict remove $table kind
    }
}

test runner-rounds-stall {a table that asks for no deck and does not move on fails as stalled} -body {
    plain_rounds stall stalled
} -result {{state failed count 0 failure {stall round 1: the table asks for no deck and does not move on}}}

test runner-rounds-limit {a table that moves on forever without a deck fails at the round limit} -body {
    set table [lindex [plain_rounds limit endless] 0]
    list [dict get $table state] \
        [expr {[dict get $table failure] eq "limit: still open after the limit of $epsid::runner::most_rounds rounds"}] \
        [expr {[dict get $table count] == $epsid::runner::most_rounds}]
} -result {failed 1 1}

test runner-rounds-stall-other {only the stalled table fails, in either order, and the moving one finishes} -body {
    list [plain_rounds mixed {stalled moving}] [plain_rounds mixed {moving stalled}]
} -result [list \
    {{state failed count 0 failure {mixed round 4: the table asks for no deck and does not move on}} {state done count 3 failure {}}} \
    {{state done count 3 failure {}} {state failed count 0 failure {mixed round 4: the table asks for no deck and does not move on}}}]

file delete -force $testDir

# PROGRESS
test runner-progress-due {a line at each hundred passed, at the end, and never twice for one count} -body {
    lmap {printed done total final} {
        0 99 412 0   0 100 412 0   100 199 412 0   100 200 412 0   95 205 412 0
        300 412 412 0   300 350 412 1   412 412 412 1   0 0 5 1
    } {epsid::runner::progress_due $printed $done $total $final}
} -result {0 1 0 1 1 1 1 0 0}

test runner-progress-line {the line names stage, round and solver setting} -body {
    list [epsid::runner::progress_line nldm 3 main 100 412] [epsid::runner::progress_line nldm 3 fallback 7 7]
} -result {{nldm round 3: 100 of 412 decks run} {nldm round 3, fallback setting: 7 of 7 decks run}}

test runner-progress-batch {a batch prints one line at its end, and rounds count per stage} -body {
    set path [file join $::testDir progress.txt]
    file mkdir $::testDir
    set channel [open $path w]
    epsid::runner::configure -progress $channel
    epsid::runner::run progress [list [job [divider 4k]] [job [divider 5k]] [job [divider 6k]]]
    epsid::runner::run progress [list [job [divider 4k]]]
    epsid::runner::run progress [list [job [divider 7k]]]
    epsid::runner::configure -progress ""
    close $channel
    epsid::runner::run progress [list [job [divider 8k]]]
    split [string trim [epsid::util::read_file $path]] \n
} -result {{progress round 1: 3 of 3 decks run} {progress round 2: 1 of 1 decks run}}

test runner-progress-closed {a progress channel that is not open is refused} -body {
    epsid::runner::configure -progress file999
} -returnCodes error -result {runner progress channel 'file999' is not open}

test runner-job-log {finished decks come from whole job log lines, and a missing log has none} -body {
    set path [file join $::testDir joblog.txt]
    set command {cd "$EPSID_RUN_DIR/slot1" && exec ngspice -b "$EPSID_RUN_DIR/decks/@NAME@" > "$EPSID_RUN_DIR/decks/@OUT@" 2>&1}
    set lines [list "Seq\tHost\tStarttime\tJobRuntime\tSend\tReceive\tExitval\tSignal\tCommand"]
    foreach {seq name seconds exit signal} {2 ab12.sp 1.316 0 0  1 cd34.fallback.sp 0.250 1 0  3 ef56.sp 0.100 0 15} {
        lappend lines [join [list $seq : 1797792715.572 [format %10.3f $seconds] 0 0 $exit $signal \
            [string map [list @NAME@ $name @OUT@ [file rootname $name].out] $command]] \t]
    }
    # the last entry is still being written
    epsid::util::write_file $path "[join [lrange $lines 0 end-1] \n]\n[string range [lindex $lines end] 0 end-20]"
    set partial [epsid::runner::finished $path]
    epsid::util::write_file $path "[join $lines \n]\n"
    list $partial [epsid::runner::finished $path] [epsid::runner::finished [file join $::testDir nolog.txt]]
} -result {{ab12.sp {0 0 1.316} cd34.fallback.sp {1 0 0.250}} {ab12.sp {0 0 1.316} cd34.fallback.sp {1 0 0.250} ef56.sp {0 15 0.100}} {}}

file delete -force $testDir
cleanupTests
