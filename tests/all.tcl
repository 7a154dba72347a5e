#!/usr/bin/env tclsh
# A test file that crashes or prints no totals counts as one failure.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {
        expr {[file isfile $name] ? [file normalize $name] : [file join $here $name]}
    }]
}

set passed 0
set failed 0
set skipped 0
foreach path $files {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        puts "$name: no totals (exit status $status), counted as one failure"
        incr failed
        continue
    }
    incr passed $ok
    incr skipped $skip
    incr failed $bad
    if {$skip > 0} {
        puts "$name: $skip skipped"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0}]
