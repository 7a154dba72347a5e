# CALIBRATION DECK
# The committed delay deck is run COUNT times, JOBS at a time as the stages
# run theirs, and the median of GNU parallel's run times is the machine's
# deck time. Budget lines divide core-seconds by it (deck units). The slot
# folders are the runner's, with its .spiceinit.
package require epsid::runner

proc calibration_runs {folder deck model osdi jobs count} {
    if {![file readable $deck]} {
        error "cannot read the calibration deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {[string first @MODEL@ $text] < 0} {
        error "the calibration deck $deck has no @MODEL@ line"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder delay.sp] w]
    puts -nonewline $channel [string map [list @MODEL@ $model] $text]
    close $channel
    epsid::runner::configure -osdi $osdi
    epsid::runner::slots $folder $jobs
    # The environment goes to GNU parallel alone, because nproc reads
    # OMP_NUM_THREADS and the lib step after this takes its jobs from nproc.
    set command {cd "$EPSID_CALIBRATION_DIR/slot{%}" && exec ngspice -b "$EPSID_CALIBRATION_DIR/delay.sp" > "$EPSID_CALIBRATION_DIR/run{}.out" 2>&1}
    set numbers {}
    for {set run 1} {$run <= $count} {incr run} {
        lappend numbers $run
    }
    exec env OMP_NUM_THREADS=1 EPSID_CALIBRATION_DIR=$folder \
        parallel --will-cite -j $jobs --joblog [file join $folder joblog] $command ::: {*}$numbers </dev/null
    calibration_seconds $folder $count
}

# Median run time of the job log, after every run printed its delay
proc calibration_seconds {folder count} {
    set path [file join $folder joblog]
    if {![file readable $path]} {
        error "the calibration wrote no job log"
    }
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    if {[llength $lines] != $count} {
        error "the calibration job log holds [llength $lines] runs, not $count"
    }
    set seconds {}
    foreach line $lines {
        set fields [split $line \t]
        if {[llength $fields] < 9 || ![string is double -strict [lindex $fields 3]] || [lindex $fields 6] ne "0"} {
            error "the calibration job log has a failed or garbled line: $line"
        }
        set run [lindex [regexp -inline {run(\d+)\.out} [lindex $fields 8]] 1]
        set out [file join $folder run$run.out]
        if {$run eq "" || ![file readable $out]} {
            error "the calibration run of '$line' left no output"
        }
        set channel [open $out r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^delay\s+=\s+[-+]?[0-9.]+(e[-+]?[0-9]+)?\s} $text]} {
            error "calibration run $run measured no delay ($out)"
        }
        lappend seconds [lindex $fields 3]
    }
    set seconds [lsort -real $seconds]
    set middle [expr {[llength $seconds] / 2}]
    set median [expr {[llength $seconds] % 2 ? [lindex $seconds $middle] :
        ([lindex $seconds [expr {$middle - 1}]] + [lindex $seconds $middle]) / 2.0}]
    if {$median <= 0} {
        error "the calibration runs took $median s"
    }
    return $median
}
