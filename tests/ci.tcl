set root [file dirname [file dirname [file normalize [info script]]]]
fconfigure stdout -buffering line
cd $root
source [file join $root tests budget.tcl]

set make [expr {[info exists ::env(MAKE)] && $::env(MAKE) ne "" ? $::env(MAKE) : "make"}]
set steps [expr {[llength $argv] > 0 ? $argv : {lib unit sta yosys signoff}}]

# steps that read the Liberty that lib writes
set needs {sta lib yosys lib signoff lib}

proc seconds_since {start} {
    expr {round(([clock milliseconds] - $start) / 1000.0)}
}

set verdicts {}
set times {}
# unit tests passed and failed; a unit step without its count line is one failure
set unitCount [expr {"unit" in $steps ? {0 1} : {0 0}}]
set started [clock milliseconds]
foreach step $steps {
    if {[dict exists $needs $step]} {
        set before [dict get $needs $step]
        if {[dict exists $verdicts $before] && [dict get $verdicts $before] ne "pass"} {
            puts "step $step: not run, $before failed"
            dict set verdicts $step "not run"
            continue
        }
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
        set failed [catch {exec $make --no-print-directory $step >@stdout 2>@stderr} message]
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
# Wall time beside each line, for reading only
puts "\n== budget, wall seconds on two cores (tests/ci_budget.txt)"
if {[catch {read_budget [file join $root tests ci_budget.txt]} lines]} {
    puts "budget: $lines"
    dict set verdicts budget fail
} else {
    if {[info exists ::env(EPSID_SETUP_SECONDS)] && [string is integer -strict $::env(EPSID_SETUP_SECONDS)]} {
        dict set times setup $::env(EPSID_SETUP_SECONDS)
    }
    puts [format "  %-14s %6s %6s  %s" step wall line basis]
    foreach row [budget_rows $lines $times] {
        puts [string trimright [format "  %-14s %6s %6s  %s" {*}$row]]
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
