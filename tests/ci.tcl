set root [file dirname [file dirname [file normalize [info script]]]]
fconfigure stdout -buffering line
cd $root
lappend auto_path [file join $root lib]
source [file join $root tests budget.tcl]
source [file join $root tests calibration.tcl]

set make [expr {[info exists ::env(MAKE)] && $::env(MAKE) ne "" ? $::env(MAKE) : "make"}]
set steps [expr {[llength $argv] > 0 ? $argv : {lib lib_0p40v unit sta yosys signoff signoff_0p40v}}]

# steps that read the Liberty files that the lib steps write
set needs {sta {lib lib_0p40v} yosys {lib lib_0p40v} signoff lib signoff_0p40v lib_0p40v}

proc seconds_since {start} {
    expr {round(([clock milliseconds] - $start) / 1000.0)}
}

# Output echoed as it comes, and returned
proc run_step {make step} {
    set channel [open |[list $make --no-print-directory $step 2>@stderr] r]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $line
        append text $line\n
    }
    close $channel
    return $text
}

# CALIBRATION
# Timed before the lib step, with the jobs the lib step runs
set calibration ""
set calibrationRuns 20
if {"lib" in $steps} {
    puts "== calibration"
    set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : [exec nproc]}]
    if {[catch {
        package require epsid::kit
        calibration_runs [file join $root build calibration] [file join $root tests cases calibration delay.sp] \
            [epsid::kit::model_card asap7 tt] [epsid::kit::osdi asap7] $jobs $calibrationRuns
    } found]} {
        puts "calibration failed: $found"
    } else {
        set calibration $found
        puts "calibration: tests/cases/calibration/delay.sp, $calibrationRuns runs at $jobs jobs, median [format %.3f $calibration] s"
    }
}

set verdicts {}
if {"lib" in $steps && $calibration eq ""} {
    dict set verdicts calibration fail
}
set times {}
set stages {}
# unit tests passed and failed; a unit step without its count line is one failure
set unitCount [expr {"unit" in $steps ? {0 1} : {0 0}}]
set started [clock milliseconds]
foreach step $steps {
    set blocked ""
    if {[dict exists $needs $step]} {
        foreach before [dict get $needs $step] {
            if {[dict exists $verdicts $before] && [dict get $verdicts $before] ne "pass"} {
                set blocked $before
                break
            }
        }
    }
    if {$blocked ne ""} {
        puts "step $step: not run, $blocked failed"
        dict set verdicts $step "not run"
        continue
    }

    puts "== $step"
    set begin [clock milliseconds]
    if {$step eq "unit"} {
        set failed [catch {exec $make --no-print-directory $step 2>@1} message]
        puts $message
        if {[regexp -line {^(\d+) passed, (\d+) failed$} $message -> unitPassed unitFailed]} {
            set unitCount [list $unitPassed $unitFailed]
        }
    } else {
        set failed [catch {run_step $make $step} message]
        if {!$failed && $step in {lib lib_0p40v}} {
            set stages [dict merge $stages [stage_seconds $message $step]]
        }
    }
    dict set times $step [seconds_since $begin]
    puts "step $step: [dict get $times $step] s"
    if {!$failed} {
        dict set verdicts $step pass
    } elseif {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        puts "step $step failed with exit status [lindex $::errorCode end]"
        dict set verdicts $step fail
    } else {
        puts "step $step failed: $message"
        dict set verdicts $step fail
    }
}

puts "\n== summary"
set passed 0
dict for {step verdict} $verdicts {
    set time [expr {[dict exists $times $step] ? "[dict get $times $step] s" : ""}]
    puts [string trimright [format "  %-8s %-8s %7s" $step $verdict $time]]
    if {$verdict eq "pass"} {
        incr passed
    }
}
puts [format "  %-8s %-8s %7s" total "" "[seconds_since $started] s"]

# BUDGET
# Seconds and deck units beside each line, for reading only: wall seconds of
# each step, core-seconds of each stage of the lib step
puts "\n== budget in deck units, two cores (tests/ci_budget.txt)"
if {[catch {read_budget [file join $root tests ci_budget.txt]} lines]} {
    puts "budget: $lines"
    dict set verdicts budget fail
} elseif {$calibration eq ""} {
    puts "budget: no calibration, so no deck units"
} else {
    if {[info exists ::env(EPSID_SETUP_SECONDS)] && [string is integer -strict $::env(EPSID_SETUP_SECONDS)]} {
        dict set times setup $::env(EPSID_SETUP_SECONDS)
    }
    puts "deck time [format %.3f $calibration] s"
    puts [format "  %-16s %7s %7s %7s %7s  %s" step seconds units line "line s" basis]
    foreach row [budget_rows $lines [dict merge $times $stages] $calibration] {
        puts [string trimright [format "  %-16s %7s %7s %7s %7s  %s" {*}$row]]
    }
}

set failed [expr {[dict size $verdicts] - $passed}]
puts "steps: $passed passed, $failed failed"

puts ""
set pending_failed [catch {
    exec [info nameofexecutable] [file join $root tests check_pending.tcl] >@stdout 2>@stderr
}]

# unit tests and steps together, as the closing count
lassign $unitCount unitPassed unitFailed
puts "\ntotal: [expr {$unitPassed + $passed}] passed, [expr {$unitFailed + $failed + $pending_failed}] failed"
exit [expr {$failed > 0 || $pending_failed}]
