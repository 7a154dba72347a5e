package require epsid::util
package require epsid::cache
package provide epsid::runner 0.1

namespace eval epsid::runner {
    variable settings [dict create jobs 0 dir build/runs model "" osdi ""]
    variable counts [dict create runs 0 hits 0 seconds 0 batches 0 stages {}]
}

proc epsid::runner::configure {args} {
    variable settings
    foreach {key value} $args {
        set key [string trimleft $key -]
        if {![dict exists $settings $key]} {
            error "unknown runner setting '$key'"
        }
        dict set settings $key $value
    }
}

proc epsid::runner::jobs {} {
    variable settings
    set count [dict get $settings jobs]
    if {$count > 0} {
        return $count
    }
    exec nproc
}

# Runs and core-seconds of each stage, from the job logs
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

proc epsid::runner::counts {} {
    variable counts
    return $counts
}

# One folder per worker slot, each with its own .spiceinit
proc epsid::runner::slots {count} {
    variable settings
    set dir [file normalize [dict get $settings dir]]
    for {set slot 1} {$slot <= $count} {incr slot} {
        set folder [file join $dir slot$slot]
        file mkdir $folder
        epsid::util::write_file [file join $folder .spiceinit] \
            "set num_threads=1\nosdi [dict get $settings osdi]\n"
    }
    return $dir
}

# The kit's model cards carry parameters that the OSDI model does not know; ngspice
# warns about them on every run. Every other warning fails the run, because ngspice
# drops a malformed element with only a warning and simulates the rest.
proc epsid::runner::benign {line} {
    set line [string trim $line]
    expr {[regexp {^Warning: Model issue on line \d+ :$} $line] ||
          [regexp {^unrecognized parameter \(\w+\) - ignored$} $line]}
}

# Measurements printed as 'name = value'; lines that report an error fail the run
proc epsid::runner::parse {text expect} {
    set values {}
    set problems {}
    foreach line [split $text \n] {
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
            lappend problems "no measurement $name"
        } else {
            dict set result $name [dict get $values $key]
        }
    }
    return [list $result $problems]
}

# Runs decks through GNU parallel and returns one measurement dict per job.
# A job is a dict with deck (text), expect (names) and label.
proc epsid::runner::run {stage jobList} {
    variable settings
    variable counts
    set model [dict get $settings model]
    set osdi [dict get $settings osdi]
    if {$model eq "" || $osdi eq ""} {
        error "runner has no model card or OSDI file set"
    }

    set keys {}
    set misses {}
    foreach job $jobList {
        set key [epsid::cache::key [dict get $job deck] $model $osdi]
        lappend keys $key
        if {![file exists [epsid::cache::path $key]] && ![dict exists $misses $key]} {
            dict set misses $key $job
        }
    }
    dict incr counts hits [expr {[llength $jobList] - [dict size $misses]}]

    set fresh {}
    if {[dict size $misses] > 0} {
        set dir [file normalize [dict get $settings dir]]
        set deckDir [file join $dir decks]
        file mkdir $deckDir
        set listing {}
        dict for {key job} $misses {
            set path [file join $deckDir $key.sp]
            epsid::util::write_file $path [dict get $job deck]
            file delete -force [file join $deckDir $key.out]
            lappend listing $path
        }
        set count [jobs]
        slots $count
        dict incr counts batches
        set batch [format %s-%03d $stage [dict get $counts batches]]
        set listFile [file join $dir $batch.jobs]
        set logFile [file join $dir $batch.joblog]
        epsid::util::write_file $listFile "[join $listing \n]\n"
        set start [clock milliseconds]
        set ::env(OMP_NUM_THREADS) 1
        set command "cd [file join $dir slot]{%} && exec ngspice -b {} > {.}.out 2>&1"
        catch {exec parallel --will-cite -j $count --joblog $logFile $command :::: $listFile 2>@1} parallelOutput
        dict set counts seconds [expr {[dict get $counts seconds] + ([clock milliseconds] - $start) / 1000.0}]
        dict incr counts runs [dict size $misses]

        set exits {}
        if {![file exists $logFile]} {
            error "stage $stage: GNU parallel wrote no job log: $parallelOutput"
        }
        foreach line [lrange [split [epsid::util::read_file $logFile] \n] 1 end] {
            set fields [split $line \t]
            if {[llength $fields] < 9} { continue }
            set command [lindex $fields 8]
            if {[regexp {ngspice -b (\S+\.sp)} $command -> deckPath]} {
                dict set exits $deckPath [list [lindex $fields 6] [lindex $fields 7]]
                add_stage_time $stage [lindex $fields 3]
            }
        }

        set failures {}
        dict for {key job} $misses {
            set path [file join $deckDir $key.sp]
            set out [file rootname $path].out
            set problems {}
            if {![dict exists $exits $path]} {
                lappend problems "not run"
            } else {
                lassign [dict get $exits $path] exitCode signal
                if {$exitCode != 0 || $signal != 0} {
                    lappend problems "ngspice exit $exitCode signal $signal"
                }
            }
            if {![file exists $out]} {
                lappend problems "no output"
                set values {}
            } else {
                lassign [parse [epsid::util::read_file $out] [dict get $job expect]] values more
                lappend problems {*}$more
            }
            if {[llength $problems] > 0} {
                lappend failures "$path ([dict get $job label]): [join [lrange $problems 0 2] {; }]"
            } else {
                epsid::cache::store $key $values
                dict set fresh $key $values
            }
        }
        if {[llength $failures] > 0} {
            error "stage $stage: [llength $failures] ngspice run(s) failed\n[join [lrange $failures 0 4] \n]"
        }
    }

    set results {}
    foreach key $keys job $jobList {
        if {[dict exists $fresh $key]} {
            set stored [dict get $fresh $key]
        } else {
            set stored [lindex [epsid::cache::lookup $key] 0]
        }
        set ordered {}
        foreach name [dict get $job expect] {
            if {![dict exists $stored $name]} {
                error "stage $stage: stored result [epsid::cache::path $key] of ([dict get $job label]) has no measurement $name"
            }
            dict set ordered $name [dict get $stored $name]
        }
        lappend results $ordered
    }
    return $results
}
