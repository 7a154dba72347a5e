source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::tables

# SECOND SIMULATION OF TABLE POINTS
# The tables that make lib wrote under build/ are simulated again at a tenth
# of each point's largest step and with twice its window: the four corners of
# the first delay arc of INVx1, DFFHQNx2 and DHLx1, both edges, which run with
# the long window, and one fitted point of each table (second slew from the
# top, second load), with the window the fill round gave it.
set settings [dict create kit asap7 corner tt vdd 0.70 out [file join $::epsid_root build] cells {} constrain {}]

proc second_jobs {cell} {
    set record [epsid::flow::load $::settings $cell {netlist structure discovery nldm}]
    if {[dict get $record miss] ne ""} {
        error "$cell: [join [dict get $record miss] {; }] (run make lib first)"
    }
    set context [epsid::flow::context $::settings $record]
    set arc [lindex [dict get $record discovery arcs] 0]
    set key [epsid::discovery::arc_key $arc]
    set points {}
    foreach edge {rise fall} {
        set stored [dict get $record tables $key $edge]
        set xs [dict get $stored xs]
        set ys [dict get $stored ys]
        set table [epsid::nldm::new_table $context $arc $edge]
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
                    value [stored_value $stored $x $y] what "$cell $edge corner $x ps $y fF"]
            }
        }
        set x [lindex $xs end-1]
        set y [lindex $ys 1]
        set expected [epsid::tables::expected $table 0 $x $y]
        lappend points [dict create job [epsid::nldm::point_job $context [dict get $arc pin] $stimulus $x $y $expected 2 0.1] \
            value [stored_value $stored $x $y] what "$cell $edge fitted $x ps $y fF"]
    }
    return $points
}

proc stored_value {stored x y} {
    set i [lsearch -exact [dict get $stored xs] $x]
    set j [lsearch -exact [dict get $stored ys] $y]
    list [lindex [dict get $stored delays] $i $j] [lindex [dict get $stored transitions] $i $j]
}

# Points whose table value misses the second run by more than a fifth of the
# 5% / 2 ps bound, with the largest share of the bound
proc second_misses {points} {
    set results [epsid::runner::run second [lmap point $points {dict get $point job}]]
    set misses {}
    set largest 0
    foreach point $points result $results {
        if {[dict exists $result failure]} {
            lappend misses "[dict get $point what]: [dict get $result failure]"
            continue
        }
        set second [epsid::nldm::point_value [dict get $point job] [dict get $result values]]
        foreach name {delay transition} table [dict get $point value] again $second {
            set share [expr {abs($table - $again) / [epsid::tables::bound $again]}]
            set largest [expr {max($largest, $share)}]
            if {$share > 0.2} {
                lappend misses [format "%s %s: %.3f ps in the table, %.3f ps again, %.2f of the bound" \
                    [dict get $point what] $name $table $again $share]
            }
        }
    }
    list $misses $largest
}

test window-second-simulation {corner and fitted points agree with a finer, longer run within a fifth of the bound} -body {
    set points {}
    foreach cell {INVx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R} {
        lappend points {*}[second_jobs $cell]
    }
    lassign [second_misses $points] misses largest
    puts "window-second-simulation: [llength $points] points, largest distance [format %.3f $largest] of the bound"
    list [llength $points] $misses
} -result {30 {}}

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
