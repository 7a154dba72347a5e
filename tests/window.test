source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::tables
package require epsid::pending

# SECOND SIMULATION OF TABLE POINTS
# The tables that make lib wrote under build/ are simulated again at a tenth
# of each point's largest step and with twice its window: the four corners of
# the first delay arc of INVx1, DFFHQNx2 and DHLx1, both edges, which run with
# the long window, and one fitted point of each table (second slew from the
# top, second load), with the window the fill round gave it. A point that
# misses must stand in signoff/pending as a row method:step:ITEM, and every
# such row must still miss.
set settings [dict create kit asap7 corner tt vdd 0.70 out [file join $::epsid_root build] cells {} constrain {}]

proc second_jobs {cell} {
    set record [epsid::flow::load $::settings $cell {netlist structure discovery nldm}]
    if {[dict get $record miss] ne ""} {
        error "$cell: [join [dict get $record miss] {; }] (run make lib first)"
    }
    set context [epsid::flow::context $::settings $record]
    set model [epsid::history::model [dict get $record discovery]]
    set arc [lindex [dict get $record discovery arcs] 0]
    set key [epsid::discovery::arc_key $arc]
    set points {}
    foreach edge {rise fall} {
        set stored [dict get $record tables $key $edge]
        set xs [dict get $stored xs]
        set ys [dict get $stored ys]
        set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context $arc $edge $model]]] 0]
        set stimulus [lindex [dict get $table stimuli] 0]
        if {[llength [dict get $table stimuli]] > 1} {
            error "$cell [epsid::nldm::name $table] has [llength [dict get $table stimuli]] stimuli, where the test takes one"
        }
        foreach point [epsid::tables::screen_points [dict create xs $xs ys $ys]] {
            lassign $point x y
            dict set table values [list 0 $x $y] [stored_value $stored $x $y]
        }
        foreach x [list [lindex $xs 0] [lindex $xs end]] {
            foreach y [list [lindex $ys 0] [lindex $ys end]] {
                lappend points [dict create job [epsid::nldm::point_job $context [dict get $arc pin] $stimulus $x $y "" 2 0.1] \
                    value [stored_value $stored $x $y] what $cell/$edge/corner/${x}ps/${y}fF]
            }
        }
        set x [lindex $xs end-1]
        set y [lindex $ys 1]
        set expected [epsid::tables::expected $table 0 $x $y]
        lappend points [dict create job [epsid::nldm::point_job $context [dict get $arc pin] $stimulus $x $y $expected 2 0.1] \
            value [stored_value $stored $x $y] what $cell/$edge/fitted/${x}ps/${y}fF]
    }
    return $points
}

proc stored_value {stored x y} {
    set i [lsearch -exact [dict get $stored xs] $x]
    set j [lsearch -exact [dict get $stored ys] $y]
    list [lindex [dict get $stored delays] $i $j] [lindex [dict get $stored transitions] $i $j]
}

# Points whose table value misses the second run by more than a fifth of the
# 5% / 2 ps bound, as ITEM -> text, with the largest share of the bound
proc second_misses {points} {
    set results [epsid::runner::run second [lmap point $points {dict get $point job}]]
    set misses {}
    set largest 0
    foreach point $points result $results {
        if {[dict exists $result failure]} {
            dict set misses [dict get $point what]/run [dict get $result failure]
            continue
        }
        set second [epsid::nldm::point_value [dict get $point job] [dict get $result values]]
        foreach name {delay transition} table [dict get $point value] again $second {
            set share [expr {abs($table - $again) / [epsid::tables::bound $again]}]
            set largest [expr {max($largest, $share)}]
            if {$share > 0.2} {
                dict set misses [dict get $point what]/$name [format "%.3f ps in the table, %.3f ps again, %.2f of the bound" \
                    $table $again $share]
            }
        }
    }
    list $misses $largest
}

# Items of rows method:step:ITEM
proc listed_misses {path} {
    lassign [epsid::pending::parse $path] rows problems
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    set items {}
    foreach row $rows {
        lassign $row line key reason
        if {[string match method:step:* $key]} {
            lappend items [string range $key [string length method:step:] end]
        }
    }
    return $items
}

proc unlisted {misses listed} {
    set found {}
    dict for {item text} $misses {
        if {$item ni $listed} {
            lappend found "$item: $text"
        }
    }
    list $found [lmap item $listed {expr {[dict exists $misses $item] ? [continue] : $item}}]
}

test window-second-simulation {corner and fitted points agree with a finer, longer run within a fifth of the bound, or stand in signoff/pending} -body {
    set points {}
    foreach cell {INVx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R} {
        lappend points {*}[second_jobs $cell]
    }
    lassign [second_misses $points] misses largest
    puts "window-second-simulation: [llength $points] points, largest distance [format %.3f $largest] of the bound"
    dict for {item text} $misses {
        puts "method:step:$item  $text"
    }
    list [llength $points] {*}[unlisted $misses [listed_misses [file join $::epsid_root signoff pending]]]
} -result {30 {} {}}

test window-unlisted {a miss without its row, and a row that no longer misses, both fail} -body {
    unlisted {A/rise/corner/5ps/0.18fF/delay {1.000 ps in the table, 2.000 ps again, 0.50 of the bound}} {B/fall/fitted/160ps/0.72fF/transition}
} -result {{{A/rise/corner/5ps/0.18fF/delay: 1.000 ps in the table, 2.000 ps again, 0.50 of the bound}} B/fall/fitted/160ps/0.72fF/transition}

test window-second-missing {a cell without its stage files fails the test} -body {
    set saved $settings
    dict set settings out [file join $::epsid_root build test window-none]
    try {
        second_jobs INVx1_ASAP7_75t_R
    } finally {
        set settings $saved
    }
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R: INVx1_ASAP7_75t_R has no netlist file*(run make lib first)}

cleanupTests
