source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::util

set base [file join $::epsid_root build test ci-[pid]]
file delete -force $base
file mkdir $base

# A make that passes every step but FAIL_STEP, and prints UNIT_OUTPUT for the
# unit step and a run summary for each lib step
set make [file join $base make]
epsid::util::write_file $make {#!/bin/sh
[ -n "$FAIL_STEP" ] && [ "$2" = "$FAIL_STEP" ] && exit 2
[ "$2" = unit ] && printf '%s\n' "$UNIT_OUTPUT"
[ "$2" = lib ] && printf '%s\n' "  nldm           487 runs     49.9 core-seconds" "lib sees $(nproc) processing units"
[ "$2" = lib_0p40v ] && printf '%s\n' "  nldm           301 runs     20.4 core-seconds"
exit 0
}
file attributes $make -permissions 0755

# Closing count line of tests/ci.tcl run on STEPS
proc closing {steps unitOutput} {
    lindex [regexp -inline -line {^total: .*$} [ci_output $steps $unitOutput]] 0
}

proc ci_output {steps unitOutput} {
    set ::env(MAKE) $::make
    set ::env(UNIT_OUTPUT) $unitOutput
    try {
        catch {exec [info nameofexecutable] [file join $::epsid_root tests ci.tcl] {*}$steps 2>@1} output
    } finally {
        unset ::env(MAKE) ::env(UNIT_OUTPUT)
    }
    return $output
}

test ci-no-unit {a run without the unit step counts no unit test} -body {
    closing {sta yosys} ""
} -result {total: 2 passed, 0 failed}

test ci-unit-count {the unit step's count joins the steps'} -body {
    closing {unit yosys} "412 passed, 3 failed"
} -result {total: 414 passed, 3 failed}

test ci-unit-unread {a unit step without its count line is one failure} -body {
    closing {unit} "no count here"
} -result {total: 1 passed, 1 failed}

# nproc reads OMP_NUM_THREADS, so the calibration must leave the lib step
# every core it had.
test ci-calibration {the lib step is timed in deck units beside its line, and keeps its cores} -body {
    set output [ci_output {lib} ""]
    list [regexp -line {^calibration: tests/cases/calibration/delay.sp, 20 runs at \d+ jobs, median [0-9.]+ s$} $output] \
        [regexp -line {^  lib:nldm\s+50\s+\d+\s+\d+\s+\d+  } $output] \
        [lindex [regexp -inline -line {^lib sees \d+ processing units$} $output] 0] \
        [lindex [regexp -inline -line {^total: .*$} $output] 0]
} -result [list 1 1 "lib sees [exec nproc] processing units" {total: 1 passed, 0 failed}]

test ci-calibration-fails {a calibration that cannot run fails the run} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $base nokit]
    try {
        set output [ci_output {lib} ""]
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
    }
    list [regexp -line {^calibration failed: model card not found: .*nokit.*$} $output] \
        [lindex [regexp -inline -line {^total: .*$} $output] 0]
} -result {1 {total: 1 passed, 1 failed}}

# The 0.40 V library is a lib step of its own, with its own stage lines
test ci-second-lib {the stages of both lib steps are read, each under its own step} -body {
    set output [ci_output {lib lib_0p40v} ""]
    list [regexp -line {^  lib:nldm\s+50\s} $output] [regexp -line {^  lib_0p40v:nldm\s+20\s} $output] \
        [lindex [regexp -inline -line {^total: .*$} $output] 0]
} -result {1 1 {total: 2 passed, 0 failed}}

# sta and yosys read both libraries, and each signoff step its own
test ci-needs {a failed 0.40 V lib step stops the steps that read its library and no other} -body {
    set ::env(FAIL_STEP) lib_0p40v
    try {
        set output [ci_output {lib lib_0p40v signoff signoff_0p40v sta} ""]
    } finally {
        unset ::env(FAIL_STEP)
    }
    list [regexp -line {^  signoff\s+pass} $output] [regexp -line {^step signoff_0p40v: not run, lib_0p40v failed$} $output] \
        [regexp -line {^step sta: not run, lib_0p40v failed$} $output] [lindex [regexp -inline -line {^total: .*$} $output] 0]
} -result {1 1 1 {total: 2 passed, 3 failed}}

file delete -force $base
cleanupTests
