source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::util

set base [file join $::epsid_root build test ci-[pid]]
file delete -force $base
file mkdir $base

# A make that passes every step and prints UNIT_OUTPUT for the unit step
set make [file join $base make]
epsid::util::write_file $make {#!/bin/sh
[ "$2" = unit ] && printf '%s\n' "$UNIT_OUTPUT"
exit 0
}
file attributes $make -permissions 0755

# Closing count line of tests/ci.tcl run on STEPS
proc closing {steps unitOutput} {
    set ::env(MAKE) $::make
    set ::env(UNIT_OUTPUT) $unitOutput
    try {
        catch {exec [info nameofexecutable] [file join $::epsid_root tests ci.tcl] {*}$steps 2>@1} output
    } finally {
        unset ::env(MAKE) ::env(UNIT_OUTPUT)
    }
    lindex [regexp -inline -line {^total: .*$} $output] 0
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

file delete -force $base
cleanupTests
