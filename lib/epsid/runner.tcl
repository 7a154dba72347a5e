package require epsid::util
package require epsid::cache
package require epsid::deck
package require epsid::kit
package provide epsid::runner 0.1

namespace eval epsid::runner {
    variable settings [dict create jobs 1 dir build/runs model "" osdi "" progress ""]
    variable wake ""
    variable counts {}
    # Far above the 11 NLDM and 18 constraint rounds of the CI run at e6a670f
    variable most_rounds 1000
    variable convergence {timestep too small|singular matrix|gmin stepping failed|source stepping failed|iteration limit reached|transient op failed}
    # Folder names reach the shell only through EPSID_RUN_DIR in double quotes,
    # and deck names are hashes, so the shell never parses a user path.
    variable command {cd "$EPSID_RUN_DIR/slot{%}" && exec ngspice -b "$EPSID_RUN_DIR/decks/{}" > "$EPSID_RUN_DIR/decks/{.}.out" 2>&1}
    # GNU parallel gets SIGTERM when this process dies, and then ends its jobs.
    # The shell in between gives up when its parent is already gone.
    variable guard {[ "$PPID" = "$1" ] || exit 97; shift; exec "$@"}
}

proc epsid::runner::reset {} {
    variable counts
    set counts [dict create runs 0 hits 0 batches 0 seconds 0.0 fallbacks {} stages {} rounds {}]
    set epsid::cache::corrupt {}
}
epsid::runner::reset

proc epsid::runner::configure {args} {
    variable settings
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $settings $key]} {
            error "unknown runner setting '$key'"
        }
        if {$key eq "jobs" && !([string is integer -strict $value] && $value > 0)} {
            error "runner jobs must be a positive whole number, not '$value'"
        }
        if {$key eq "progress" && $value ne "" && $value ni [chan names]} {
            error "runner progress channel '$value' is not open"
        }
        if {$key in {model osdi} && [set character [epsid::kit::path_character $value]] ne ""} {
            error "runner $key path $value holds $character, which ngspice cannot read in a file path"
        }
        dict set settings $key $value
    }
}

proc epsid::runner::counts {} {
    variable counts
    dict set counts corrupt $epsid::cache::corrupt
    return $counts
}

proc epsid::runner::add_stage_time {stage seconds} {
    variable counts
    set stages [dict get $counts stages]
    if {![dict exists $stages $stage]} {
        dict set stages $stage {runs 0 core_seconds 0.0}
    }
    dict set stages $stage runs [expr {[dict get $stages $stage runs] + 1}]
    dict set stages $stage core_seconds [expr {[dict get $stages $stage core_seconds] + $seconds}]
    dict set counts stages $stages
}

# Worker slot folders
proc epsid::runner::slots {dir count} {
    variable settings
    for {set slot 1} {$slot <= $count} {incr slot} {
        set folder [file join $dir slot$slot]
        file mkdir $folder
        # ngspice's osdi command strips single quotes but keeps double ones
        epsid::util::write_file [file join $folder .spiceinit] \
            "set num_threads=1\nosdi '[dict get $settings osdi]'\n"
    }
}

# The kit's model cards carry parameters that the OSDI model does not know, and
# ngspice warns about them on every run. Every other warning fails the run,
# because ngspice drops a malformed element with only a warning.
proc epsid::runner::benign {line} {
    set line [string trim $line]
    expr {[regexp {^Warning: Model issue on line \d+ :$} $line] ||
          [regexp {^unrecognized parameter \(\w+\) - ignored$} $line]}
}

# Measurements and problems. A measurement named in OPTIONAL may be missing:
# ngspice reports its failed measure as an error line, which is then no
# problem, and the caller decides what the missing value means.
proc epsid::runner::parse {text expect {optional {}}} {
    set values {}
    set problems {}
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\w+)\s} $line -> measure] && [string tolower $measure] in [string tolower $optional]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\b|\merror:|timestep too small|singular matrix|simulation interrupted|run simulation\(s\) aborted} $line]} {
            lappend problems [string trim $line]
        } elseif {[regexp -nocase {warning|ignored} $line] && ![benign $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(\s|$)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name $expect {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            if {$name ni $optional} {
                lappend problems "no measurement $name"
            }
        } else {
            dict set result $name [dict get $values $key]
        }
    }
    return [list $result $problems]
}

# Measurements a job may lack, and those it must have
proc epsid::runner::optional {job} {
    expr {[dict exists $job optional] ? [dict get $job optional] : {}}
}

proc epsid::runner::required {job} {
    set optional [optional $job]
    lmap name [dict get $job expect] {expr {$name in $optional ? [continue] : $name}}
}

proc epsid::runner::converges {problems} {
    variable convergence
    expr {![regexp -nocase -- $convergence [join $problems \n]]}
}

# PROGRESS LINES
proc epsid::runner::progress_due {printed done total final} {
    expr {$done > $printed && ($final || $done >= $total || $done / 100 > $printed / 100)}
}

proc epsid::runner::progress_line {stage round solver done total} {
    set setting [expr {$solver eq "main" ? "" : ", $solver setting"}]
    return "$stage round $round$setting: $done of $total decks run"
}

# Deck name -> {exit signal seconds}. The last line of the job log counts
# only once its newline is there, because GNU parallel may still be writing it.
proc epsid::runner::finished {logFile} {
    if {[catch {epsid::util::read_file $logFile} text]} {
        return {}
    }
    set entries {}
    foreach line [lrange [split $text \n] 1 end-1] {
        set fields [split $line \t]
        if {[llength $fields] < 9} { continue }
        if {[regexp {/decks/([0-9a-f]+(?:\.[a-z]+)?\.sp)"} [lindex $fields 8] -> name]} {
            dict set entries $name [list [lindex $fields 6] [lindex $fields 7] [string trim [lindex $fields 3]]]
        }
    }
    return $entries
}

# Returns the count last printed
proc epsid::runner::report {label done total printed {final 0}} {
    variable settings
    set channel [dict get $settings progress]
    if {$channel eq "" || ![progress_due $printed $done $total $final]} {
        return $printed
    }
    lassign $label stage round solver
    puts $channel [progress_line $stage $round $solver $done $total]
    flush $channel
    return $done
}

# GNU PARALLEL BATCH
proc epsid::runner::judge {stage solver key path job entry} {
    set problems {}
    set values {}
    if {$entry eq ""} {
        lappend problems "not run"
    } else {
        lassign $entry exitCode signal seconds
        add_stage_time $stage $seconds
        if {$exitCode != 0 || $signal != 0} {
            lappend problems "ngspice exit $exitCode signal $signal"
        }
    }
    set out [file rootname $path].out
    if {![file exists $out]} {
        lappend problems "no output"
    } else {
        lassign [parse [epsid::util::read_file $out] [dict get $job expect] [optional $job]] values more
        lappend problems {*}$more
    }
    if {[llength $problems] > 0} {
        return [dict create problems $problems path $path]
    }
    epsid::cache::store $key $solver $values
    dict create values $values path $path
}

# Judge newly finished decks
proc epsid::runner::collect {stage solver misses paths entries outcome {final 0}} {
    dict for {key path} $paths {
        if {[dict exists $outcome $key]} { continue }
        set name [file tail $path]
        if {[dict exists $entries $name]} {
            set entry [dict get $entries $name]
        } elseif {$final} {
            set entry ""
        } else {
            continue
        }
        dict set outcome $key [judge $stage $solver $key $path [dict get $misses $key] $entry]
    }
    return $outcome
}

# Each deck is judged and cached as soon as the job log shows it finished, so
# that a run killed in the middle of a batch keeps every deck that was done.
proc epsid::runner::simulate {stage round misses solver} {
    variable settings
    variable counts
    variable command
    variable guard
    set dir [file normalize [dict get $settings dir]]
    set deckDir [file join $dir decks]
    file mkdir $deckDir
    set suffix [expr {$solver eq "main" ? "" : ".$solver"}]

    # Decks for this solver setting
    set paths {}
    dict for {key job} $misses {
        set deck [dict get $job deck]
        if {$solver ne "main"} {
            set deck [epsid::deck::with_options $deck [epsid::deck::solver_options $solver]]
        }
        set path [file join $deckDir $key$suffix.sp]
        epsid::util::write_file $path $deck
        file delete -force [file rootname $path].out
        dict set paths $key $path
    }

    # Start GNU parallel
    set count [expr {min([dict get $settings jobs], [dict size $misses])}]
    slots $dir $count
    dict incr counts batches
    set batch [format %s-%03d $stage [dict get $counts batches]]
    set listFile [file join $dir $batch.jobs]
    set logFile [file join $dir $batch.joblog]
    file delete -force $logFile
    epsid::util::write_file $listFile "[join [lmap path [dict values $paths] {file tail $path}] \n]\n"
    set ::env(OMP_NUM_THREADS) 1
    set ::env(EPSID_RUN_DIR) $dir
    set begin [clock milliseconds]
    set label [list $stage $round $solver]
    set total [dict size $misses]
    set printed 0
    set outcome {}
    set parallelOutput ""
    if {[catch {
        set channel [open |[list setpriv --pdeathsig TERM -- sh -c $guard sh [pid] \
            parallel --will-cite -j $count --joblog $logFile $command :::: $listFile </dev/null 2>@1] r]
    } parallelOutput]} {
        error "stage $stage: GNU parallel did not start: $parallelOutput"
    }

    # Decks finished during the batch
    fconfigure $channel -blocking 0
    fileevent $channel readable [list set [namespace current]::wake output]
    try {
        while 1 {
            append parallelOutput [read $channel]
            if {[eof $channel]} { break }
            set outcome [collect $stage $solver $misses $paths [finished $logFile] $outcome]
            set printed [report $label [dict size $outcome] $total $printed]
            set timer [after 1000 [list set [namespace current]::wake timer]]
            vwait [namespace current]::wake
            after cancel $timer
        }
    } on error {message options} {
        # GNU parallel and its jobs are stopped before the error goes on, because
        # nothing would read them or wait for them afterwards.
        catch {exec kill -TERM {*}[pid $channel]}
        fconfigure $channel -blocking 1
        catch {close $channel}
        return -options $options $message
    }
    fconfigure $channel -blocking 1
    catch {close $channel}

    # Decks finished at the end
    set outcome [collect $stage $solver $misses $paths [finished $logFile] $outcome]
    report $label [dict size $outcome] $total $printed 1
    dict set counts seconds [expr {[dict get $counts seconds] + ([clock milliseconds] - $begin) / 1000.0}]
    dict incr counts runs [dict size $misses]
    if {![file exists $logFile]} {
        error "stage $stage: GNU parallel wrote no job log: $parallelOutput"
    }
    set outcome [collect $stage $solver $misses $paths {} $outcome 1]
    dict map {key job} $misses {dict get $outcome $key}
}

# RUN
# Each result is {values DICT solver main|fallback} or {failure TEXT}. A deck
# that does not converge is retried once with the fallback solver setting.
proc epsid::runner::run {stage jobList} {
    variable settings
    variable counts
    set model [dict get $settings model]
    set osdi [dict get $settings osdi]
    if {$model eq "" || $osdi eq ""} {
        error "runner has no model card or OSDI file set"
    }
    if {[llength $jobList] == 0} {
        return {}
    }

    # Cache lookups
    set dir [file normalize [dict get $settings dir]]
    set keys [epsid::cache::keys [lmap job $jobList {dict get $job deck}] $model $osdi]
    set known {}
    set misses {}
    foreach key $keys job $jobList {
        if {[dict exists $known $key] || [dict exists $misses $key]} { continue }
        set entry [epsid::cache::lookup $key [required $job] [optional $job]]
        if {$entry eq ""} {
            dict set misses $key $job
        } else {
            dict set known $key [dict create values [dict get $entry measurements] solver [dict get $entry solver]]
        }
    }
    dict incr counts hits [expr {[llength $jobList] - [dict size $misses]}]

    # Simulate, retrying non-converged decks
    set failed {}
    if {[dict size $misses] > 0} {
        set rounds [dict get $counts rounds]
        dict incr rounds $stage
        dict set counts rounds $rounds
        set round [dict get $rounds $stage]
        set retry {}
        dict for {key outcome} [simulate $stage $round $misses main] {
            if {[dict exists $outcome values]} {
                dict set known $key [dict create values [dict get $outcome values] solver main]
            } elseif {![converges [dict get $outcome problems]]} {
                dict set retry $key [dict get $misses $key]
                dict set failed $key "main solver: [join [lrange [dict get $outcome problems] 0 2] {; }]"
            } else {
                dict set failed $key "[join [lrange [dict get $outcome problems] 0 2] {; }]"
            }
        }
        if {[dict size $retry] > 0} {
            dict for {key outcome} [simulate $stage $round $retry fallback] {
                set job [dict get $retry $key]
                if {[dict exists $outcome values]} {
                    dict set known $key [dict create values [dict get $outcome values] solver fallback]
                    dict unset failed $key
                    dict lappend counts fallbacks [list $stage [dict get $job label] [dict get $outcome path]]
                } else {
                    dict append failed $key "; fallback solver: [join [lrange [dict get $outcome problems] 0 2] {; }]"
                }
            }
        }
    }

    # Results in job order
    set results {}
    foreach key $keys job $jobList {
        if {[dict exists $failed $key]} {
            set path [file join $dir decks $key.sp]
            lappend results [dict create failure "$path ([dict get $job label]): [dict get $failed $key]"]
        } else {
            set found [dict get $known $key]
            set ordered {}
            foreach name [dict get $job expect] {
                if {[dict exists $found values $name]} {
                    dict set ordered $name [dict get $found values $name]
                }
            }
            lappend results [dict create values $ordered solver [dict get $found solver]]
        }
    }
    return $results
}

# Values or the first failures
proc epsid::runner::values {stage results} {
    set failures [lmap result $results {
        expr {[dict exists $result failure] ? [dict get $result failure] : [continue]}
    }]
    if {[llength $failures] > 0} {
        error "stage $stage: [llength $failures] ngspice run(s) failed\n[join [lrange $failures 0 4] \n]"
    }
    lmap result $results {dict get $result values}
}

# Written after a cache hit
proc epsid::runner::deck_path {job} {
    variable settings
    set key [epsid::cache::key [dict get $job deck] [dict get $settings model] [dict get $settings osdi]]
    set path [file join [file normalize [dict get $settings dir]] decks $key.sp]
    if {![file exists $path]} {
        epsid::util::write_file $path [dict get $job deck]
    }
    return $path
}

# ROUNDS
# One batch a round. REQUESTS gives a table's key job pairs, ACCEPT returns the
# table with a value stored and ADVANCE moves it on, until done or failed. A
# failed deck or a refused value fails its table, and no value is put in its
# place. A round that runs no deck and moves no table would repeat forever, so
# it fails every open table, as the round limit does.
proc epsid::runner::rounds {stage tables requests accept advance} {
    variable most_rounds
    for {set round 1} {1} {incr round} {
        set jobs {}
        set owners {}
        set position 0
        set tables [lmap table $tables {
            if {[catch {{*}$requests $table} pairs]} {
                dict set table state failed
                dict set table failure $pairs
            } else {
                foreach {key job} $pairs {
                    lappend jobs $job
                    lappend owners [list $position $key]
                }
            }
            incr position
            set table
        }]
        if {[llength [open_tables $tables]] == 0} { break }
        if {$round > $most_rounds} {
            set tables [fail_open $tables "$stage: still open after the limit of $most_rounds rounds"]
            break
        }

        # Run and accept the decks
        if {[llength $jobs] > 0} {
            set results [run $stage $jobs]
            foreach owner $owners job $jobs result $results {
                lassign $owner position key
                set table [lindex $tables $position]
                if {[dict get $table state] eq "failed"} { continue }
                if {[dict exists $result failure]} {
                    dict set table state failed
                    dict set table failure [dict get $result failure]
                } elseif {[catch {{*}$accept $table $key $job [dict get $result values]} accepted]} {
                    dict set table state failed
                    dict set table failure $accepted
                } else {
                    set table $accepted
                    if {[dict get $result solver] ne "main"} {
                        dict incr table fallbacks
                    }
                }
                lset tables $position $table
            }
        }

        # Move every table on
        set before $tables
        set tables [lmap table $tables {{*}$advance $table}]
        if {[llength $jobs] == 0 && $tables eq $before} {
            set tables [fail_open $tables "$stage round $round: the table asks for no deck and does not move on"]
            break
        }
    }
    return $tables
}

# Positions of open tables
proc epsid::runner::open_tables {tables} {
    lsearch -all -not -regexp [lmap table $tables {dict get $table state}] {^(done|failed)$}
}

proc epsid::runner::fail_open {tables reason} {
    foreach position [open_tables $tables] {
        set table [lindex $tables $position]
        dict set table state failed
        dict set table failure $reason
        lset tables $position $table
    }
    return $tables
}

# Items of a batch back to the records they came from, by position
proc epsid::runner::by_owner {count owners items} {
    set groups [lrepeat $count {}]
    foreach owner $owners item $items {
        if {$owner < 0 || $owner >= $count} {
            error "batch item of position $owner, beyond the $count records"
        }
        lset groups $owner [linsert [lindex $groups $owner] end $item]
    }
    return $groups
}

# SHARED BATCHES
# Each task is a script run in a coroutine of its own. A task asks for decks
# through epsid::runner::batch, which hands them to the round that every
# waiting task shares, so one batch holds the next decks of every task. Each
# result is {done VALUE} or {failed MESSAGE}, in task order. Outside such a
# task, batch runs its decks at once.
namespace eval epsid::runner {
    variable tasks {}
    variable serial 0
}

proc epsid::runner::batch {stage jobs} {
    variable tasks
    if {![dict exists $tasks [info coroutine]]} {
        return [run $stage $jobs]
    }
    yield [list ask $stage $jobs]
}

proc epsid::runner::task_body {script} {
    list done [uplevel #0 $script]
}

proc epsid::runner::together {scripts} {
    variable tasks
    variable serial
    set names {}
    set states {}
    foreach script $scripts {
        set name [namespace current]::task[incr serial]
        dict set tasks $name 1
        lappend names $name
        if {[catch {coroutine $name [namespace current]::task_body $script} state]} {
            set state [list failed $state]
        }
        lappend states $state
    }

    # One batch a stage a round, until no task asks
    while 1 {
        set stages {}
        foreach state $states position [lsearch -all $states *] {
            if {[lindex $state 0] eq "ask"} {
                dict lappend stages [lindex $state 1] $position
            }
        }
        if {[dict size $stages] == 0} { break }
        dict for {stage positions} $stages {
            set jobs {}
            set owners {}
            foreach position $positions {
                foreach job [lindex $states $position 2] {
                    lappend jobs $job
                    lappend owners $position
                }
            }
            if {[catch {run $stage $jobs} results]} {
                foreach position $positions {
                    catch {rename [lindex $names $position] {}}
                    lset states $position [list failed $results]
                }
                continue
            }
            set groups [by_owner [llength $states] $owners $results]
            foreach position $positions {
                if {[catch {[lindex $names $position] [lindex $groups $position]} state]} {
                    set state [list failed $state]
                }
                lset states $position $state
            }
        }
    }
    foreach name $names {
        dict unset tasks $name
    }
    return $states
}
