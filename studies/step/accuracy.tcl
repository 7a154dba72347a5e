#!/usr/bin/env tclsh
# usage: tclsh studies/step/accuracy.tcl ?COUNT? ?SEED?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::util
package require epsid::runner
package require epsid::tables
package require epsid::nldm

lassign $argv count seed
if {$count eq ""} { set count 40 }
if {$seed eq ""} { set seed 1 }
expr {srand($seed)}

set decks [lsearch -all -inline -not [lsort [glob -nocomplain -directory [file join $root build runs decks] *.sp]] *.fallback.sp]
set delayDecks {}
foreach path $decks {
    set text [epsid::util::read_file $path]
    if {[string match "*meas tran transition*" $text]} {
        lappend delayDecks $text
    }
}
if {[llength $delayDecks] == 0} {
    error "no delay decks in build/runs/decks: run make lib first"
}

# pick decks without repeats
set chosen {}
while {[llength $chosen] < min($count, [llength $delayDecks])} {
    set index [expr {int(rand() * [llength $delayDecks])}]
    if {$index ni $chosen} { lappend chosen $index }
}

set variants {100 400 fine}
set jobs {}
foreach index $chosen {
    set text [lindex $delayDecks $index]
    regexp -line {^tran (\S+) (\S+) uic$} $text -> step stop
    foreach variant $variants {
        set newStep [expr {$variant eq "fine" ? 1e-13 : $stop / double($variant)}]
        regsub -line {^tran \S+ (\S+) uic$} $text "tran [epsid::util::format_number $newStep 6] \\1 uic" deck
        lappend jobs [dict create deck "$deck\n* step $variant" expect {delay transition} label "[lindex [split $text \n] 0] step $variant"]
    }
}

epsid::runner::configure -jobs [exec nproc] -dir [file join $root build study-step runs] \
    -model [lindex [regexp -inline -line {^\.include "(.*)"$} [lindex $delayDecks 0]] 1] \
    -osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
package require epsid::cache
epsid::cache::configure [file join $root build study-step cache]
set results [epsid::runner::values step [epsid::runner::run step $jobs]]

set worst {}
foreach variant {100 400} { dict set worst $variant {delay 0 transition 0} }
for {set deck 0} {$deck < [llength $chosen]} {incr deck} {
    set reference [lindex $results [expr {$deck * 3 + 2}]]
    foreach variant {100 400} offset {0 1} {
        set values [lindex $results [expr {$deck * 3 + $offset}]]
        foreach name {delay transition} {
            set exact [expr {[dict get $reference $name] * 1e12}]
            set ratio [expr {abs([dict get $values $name] * 1e12 - $exact) / [epsid::tables::bound $exact]}]
            if {$ratio > [dict get $worst $variant $name]} {
                dict set worst $variant $name $ratio
            }
        }
    }
}
puts "[llength $chosen] delay decks, seed $seed; largest distance from a 0.1 ps step run, as a share of max(5%, 2 ps):"
foreach variant {100 400} {
    puts [format "  window/%s: delay %.2f, transition %.2f" $variant [dict get $worst $variant delay] [dict get $worst $variant transition]]
}
