source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::kit
package require epsid::cache
package require epsid::runner

set testDir [file join $::epsid_root build test runner-[pid]]
set model [epsid::kit::model_card asap7 tt]
set osdi [epsid::kit::osdi asap7]
epsid::cache::configure [file join $testDir cache]
epsid::runner::configure -jobs 2 -dir [file join $testDir runs] -model $model -osdi $osdi

# Resistor divider decks. The input ramps to 1 V in 1 ns and v(out) follows
# it scaled by r2 / (1k + r2).
proc divider {lower {element ""} {measure ""}} {
    string map [list @LOWER@ $lower @ELEMENT@ $element @MEASURE@ $measure] {* divider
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

proc deck_path {deck} {
    file join $::testDir runs decks [epsid::cache::key $deck $::model $::osdi].sp
}

proc values {result} {
    lmap {name value} $result {format %s=%.4g $name $value}
}

proc delta {before name} {
    expr {[dict get [epsid::runner::counts] $name] - [dict get $before $name]}
}

# Good decks

test runner-good-1 {measurements come back in job order} -body {
    set results [epsid::runner::run divider [list [job [divider 3k]] [job [divider 1k]]]]
    lmap result $results {values $result}
} -result {{level=0.75 cross=5e-10} {level=0.5 cross=7.5e-10}}

test runner-good-2 {a second run of a deck is a cache hit with the same numbers} -body {
    set first [epsid::runner::run divider [list [job [divider 2k]]]]
    set before [epsid::runner::counts]
    set second [epsid::runner::run divider [list [job [divider 2k]]]]
    list [delta $before runs] [delta $before hits] [expr {$first eq $second}] [values [lindex $second 0]]
} -result {0 1 1 {level=0.6667 cross=5.625e-10}}

# Failing decks

test runner-fail-1 {a measurement that never triggers fails and names the deck} -body {
    set deck [divider 3k "" "meas tran never when v(out)=0.9 rise=1"]
    set failed [catch {epsid::runner::run never [list [job $deck {level never}]]} message]
    list $failed [expr {[string first [deck_path $deck] $message] >= 0}]
} -result {1 1}

test runner-fail-2 {an undefined model fails} -body {
    epsid::runner::run model [list [job [divider 3k "d1 out 0 nodiode"]]]
} -returnCodes error -match glob -result {stage model: 1 ngspice run(s) failed*}

test runner-fail-3 {a resistor with one node fails} -body {
    epsid::runner::run nodes [list [job [divider 3k "r3 out 3k"]]]
} -returnCodes error -match glob -result {stage nodes: 1 ngspice run(s) failed*}

test runner-fail-4 {a missing measurement name fails} -body {
    epsid::runner::run missing [list [job [divider 4k] {level cross slope}]]
} -returnCodes error -match glob -result {stage missing: 1 ngspice run(s) failed*no measurement slope*}

test runner-fail-5 {a cached deck asked for a measurement it lacks fails} -body {
    epsid::runner::run missing [list [job [divider 3k] {level cross slope}]]
} -returnCodes error -match glob -result {*slope*}

test runner-fail-6 {a failed deck is run again and never cached} -body {
    set deck [divider 3k "d1 out 0 nodiode"]
    set before [epsid::runner::counts]
    set first [catch {epsid::runner::run model [list [job $deck]]}]
    set second [catch {epsid::runner::run model [list [job $deck]]}]
    set key [epsid::cache::key $deck $model $osdi]
    list $first $second [delta $before runs] [delta $before hits] [file exists [epsid::cache::path $key]]
} -result {1 1 2 0 0}

file delete -force $testDir
cleanupTests
