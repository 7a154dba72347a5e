#!/usr/bin/env tclsh
# usage: tclsh studies/step/window.tcl ?-jobs N? ?-count N? ?-seed N? BUILD VARIANT ?VARIANT ...?
# BUILD is the output folder of a finished run at TT 0.70 V. A VARIANT is long
# for the screening window, or TAIL/STEP/FLOOR (3/0.04/1): the fitted window
# and largest step as shares of the expected delay plus transition and of the
# transition, and the shortest step in ps.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::util
package require epsid::kit
package require epsid::runner
package require epsid::cache
package require epsid::tables
package require epsid::nldm
package require epsid::flow

proc usage {} {
    puts stderr {usage: tclsh studies/step/window.tcl ?-jobs N? ?-count N? ?-seed N? BUILD VARIANT ?VARIANT ...?}
    exit 1
}

# ARGUMENTS
set jobs [exec nproc]
set count 200
set seed 1
set words $argv
set positional {}
while {[llength $words] > 0} {
    set words [lassign $words word]
    switch -- $word {
        -jobs { set words [lassign $words jobs] }
        -count { set words [lassign $words count] }
        -seed { set words [lassign $words seed] }
        default { lappend positional $word }
    }
}
set variants [lassign $positional build]
if {$build eq "" || [llength $variants] == 0} { usage }
foreach variant $variants {
    if {$variant ne "long" && ![regexp {^[0-9.]+/[0-9.]+/[0-9.]+$} $variant]} { usage }
}
set build [epsid::util::absolute $build]
expr {srand($seed)}

set settings [dict create kit asap7 corner tt vdd 0.70 out $build cells {} constrain {}]
set out [file join $build study-window]
file delete -force [file join $out runs]
epsid::cache::configure [file join $out cache]
epsid::runner::configure -jobs $jobs -dir [file join $out runs] \
    -model [epsid::kit::model_card asap7 tt] -osdi [epsid::kit::osdi asap7]

# POINTS
# Every grid point of every finished table, with the values of its corners
# and middle as the fill round sees them
set points {}
foreach folder [lsort [glob -directory [file join $build cells] -type d *]] {
    set cell [file tail $folder]
    set record [epsid::flow::load $settings $cell {netlist structure discovery nldm}]
    if {[dict get $record miss] ne ""} {
        puts stderr "skipped $cell: [join [dict get $record miss] {; }]"
        continue
    }
    set context [epsid::flow::context $settings $record]
    set model [epsid::history::model [dict get $record discovery]]
    foreach arc [dict get $record discovery arcs] {
        set key [epsid::discovery::arc_key $arc]
        if {![dict exists $record tables $key]} { continue }
        dict for {edge stored} [dict get $record tables $key] {
            if {[dict get $stored state] ne "done"} { continue }
            set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context $arc $edge $model]]] 0]
            set xs [dict get $stored xs]
            set ys [dict get $stored ys]
            set screened [dict create xs $xs ys $ys]
            foreach point [epsid::tables::screen_points $screened] {
                lassign $point x y
                set i [lsearch -exact $xs $x]
                set j [lsearch -exact $ys $y]
                dict set table values [list 0 $x $y] [list [lindex [dict get $stored delays] $i $j] \
                    [lindex [dict get $stored transitions] $i $j]]
            }
            foreach x $xs i [lsearch -all $xs *] {
                foreach y $ys j [lsearch -all $ys *] {
                    lappend points [dict create context $context output [lindex $key 1] \
                        stimulus [lindex [dict get $table stimuli] 0] x $x y $y \
                        expected [epsid::tables::expected $table 0 $x $y] \
                        stored [list [lindex [dict get $stored delays] $i $j] [lindex [dict get $stored transitions] $i $j]]]
                }
            }
        }
    }
}
if {[llength $points] == 0} {
    error "no finished tables under $build/cells: run make lib first"
}
set chosen {}
while {[llength $chosen] < min($count, [llength $points])} {
    set index [expr {int(rand() * [llength $points])}]
    if {$index ni $chosen} { lappend chosen $index }
}

# DECKS
proc job_at {point variant {tailScale 1.0} {stepScale 1.0}} {
    if {$variant eq "long"} {
        return [epsid::nldm::point_job [dict get $point context] [dict get $point output] [dict get $point stimulus] \
            [dict get $point x] [dict get $point y]]
    }
    lassign [split $variant /] tail step floor
    set names {tail_share step_share shortest_tail shortest_step steps_per_window}
    set saved [lmap name $names {set epsid::nldm::$name}]
    set epsid::nldm::tail_share [expr {$tail * $tailScale}]
    set epsid::nldm::step_share [expr {$step * $stepScale}]
    set epsid::nldm::shortest_tail [expr {[lindex $saved 2] * $tailScale}]
    set epsid::nldm::shortest_step [expr {$floor * 1e-12 * $stepScale}]
    set epsid::nldm::steps_per_window [expr {[lindex $saved 4] / $stepScale}]
    try {
        epsid::nldm::point_job [dict get $point context] [dict get $point output] [dict get $point stimulus] \
            [dict get $point x] [dict get $point y] [dict get $point expected]
    } finally {
        foreach name $names value $saved {
            set epsid::nldm::$name $value
        }
    }
}

# The reference of a point takes a tenth of the step of the finest variant
# and twice the window of the longest.
set fitted [lsearch -all -inline -not -exact $variants long]
if {[llength $fitted] == 0} { usage }
set longest 0
set finest 1
set finestFloor 1e9
foreach variant $fitted {
    lassign [split $variant /] tail step floor
    set longest [expr {max($longest, $tail)}]
    set finest [expr {min($finest, $step)}]
    set finestFloor [expr {min($finestFloor, $floor)}]
}

# Each variant runs from an empty cache of its own, so that decks two
# variants share are timed in both.
proc fresh_cache {name} {
    set folder [file join $::out cache [string map {/ -} $name]]
    file delete -force $folder
    epsid::cache::configure $folder
}

fresh_cache reference
set referenceJobs [lmap index $chosen {job_at [lindex $points $index] $longest/$finest/$finestFloor 2.0 0.1}]
set reference [epsid::runner::run reference-fine $referenceJobs]

puts [format "%d points of %d, seed %d; distance from a run at a tenth of the finest step and twice the longest window, as a share of max(5%%, 2 ps)" \
    [llength $chosen] [llength $points] $seed]
puts [format "%-10s %8s %8s %10s %10s %12s" variant unsettled failed delay transition core-seconds]
foreach variant $variants {
    set jobsOfVariant [lmap index $chosen {job_at [lindex $points $index] $variant}]
    fresh_cache $variant
    set stage [string map {/ -} $variant]
    set results [epsid::runner::run $stage $jobsOfVariant]
    set unsettled 0
    set failed 0
    set worst {delay 0 transition 0}
    set where {delay "" transition ""}
    foreach index $chosen job $jobsOfVariant result $results exact $reference {
        if {[dict exists $result failure] || [dict exists $exact failure]} {
            incr failed
            continue
        }
        if {[catch {epsid::nldm::point_value $job [dict get $result values]} value]} {
            incr unsettled
            continue
        }
        set truth [epsid::nldm::point_value [lindex $referenceJobs [lsearch -exact $chosen $index]] [dict get $exact values]]
        foreach name {delay transition} got $value want $truth {
            set ratio [expr {abs($got - $want) / [epsid::tables::bound $want]}]
            if {$ratio > [dict get $worst $name]} {
                dict set worst $name $ratio
                dict set where $name "[dict get $job label]: [format %.3f $got] against [format %.3f $want] ps"
            }
        }
    }
    set seconds [dict get [epsid::runner::counts] stages $stage core_seconds]
    puts [format "%-10s %8d %8d %10.3f %10.3f %12.1f" $variant $unsettled $failed \
        [dict get $worst delay] [dict get $worst transition] $seconds]
    foreach name {delay transition} {
        puts "    worst $name: [dict get $where $name]"
    }
}
