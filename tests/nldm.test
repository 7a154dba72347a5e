source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::nldm

# Slowest side state

test nldm-slowest-1 {the larger delay wins with its own transition, in either order} -body {
    list [epsid::nldm::slowest {{10 4} {12 6}}] [epsid::nldm::slowest {{12 6} {10 4}}]
} -result {{12 6} {12 6}}

test nldm-slowest-2 {no side state} -body {
    epsid::nldm::slowest {}
} -returnCodes error -result {no side state to choose from}

# Error bound: 5 % of the value, 2 ps at least

test nldm-bound-1 {the floor holds up to 40 ps and the percentage above} -body {
    lmap value {10 40 60 -60} {format %.6g [epsid::nldm::bound $value]}
} -result {2 2 3 3}

# Centre check on two cells along x. Delays are 20 ps and transitions 10 ps
# everywhere, so the bound at every centre is 2 ps and a miss needs 1 ps.

set xs {0 10 20}
set ys {0 10}
set delays {{20 20} {20 20} {20 20}}
set transitions {{10 10} {10 10} {10 10}}

proc worst {first second} {
    set centres [dict create {0 0} $first {1 0} $second]
    set worst [epsid::nldm::worst_centre $::xs $::ys $::delays $::transitions $centres]
    if {$worst eq ""} { return none }
    list [format %.3f [lindex $worst 0]] {*}[lrange $worst 1 end]
}

test nldm-centre-1 {a centre just past half of the bound is a miss} -body {
    list [worst {21.01 10} {20 10}] [worst {20 10} {20 8.99}]
} -result {{0.505 0 0 delay} {0.505 1 0 transition}}

test nldm-centre-2 {a centre just inside half of the bound is no miss} -body {
    list [worst {20.99 10} {20 10}] [worst {20 10} {19.01 10.99}]
} -result {none none}

test nldm-centre-3 {the larger of two misses is reported wherever it lies} -body {
    list [worst {22 10} {21.5 10}] [worst {21.5 10} {22 10}] \
        [worst {20 11.5} {22 10}] [worst {22 10} {20 11.5}]
} -result {{1.000 0 0 delay} {1.000 1 0 delay} {1.000 1 0 delay} {1.000 0 0 delay}}

# Load index by drive strength

test nldm-load-1 {x1 and xp33 take the small index, x2 the large one} -body {
    lmap cell {INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R} {
        set loads [epsid::nldm::load_index $cell]
        expr {$loads eq $epsid::nldm::small_loads ? "small" :
              $loads eq $epsid::nldm::large_loads ? "large" : $loads}
    }
} -result {small small large large}

# Pin capacitance from the source charge

proc charge_job {edge} {
    dict create edge $edge vdd 0.7 label "A $edge charge"
}

test nldm-capacitance-1 {a rising ramp draws negative charge, a falling one positive} -body {
    list [format %.6g [epsid::nldm::capacitance_of [charge_job rise] {charge -0.7e-15}]] \
        [format %.6g [epsid::nldm::capacitance_of [charge_job fall] {charge 0.35e-15}]]
} -result {1 0.5}

test nldm-capacitance-2 {positive charge on a rising ramp} -body {
    epsid::nldm::capacitance_of [charge_job rise] {charge 0.7e-15}
} -returnCodes error -match glob -result {pin charge has the wrong sign*A rise charge}

test nldm-capacitance-3 {negative charge on a falling ramp} -body {
    epsid::nldm::capacitance_of [charge_job fall] {charge -0.35e-15}
} -returnCodes error -match glob -result {pin charge has the wrong sign*A fall charge}

# LARGEST CAPACITANCE OVER SIDE STATES
test nldm-largest-1 {the larger of two side states wins, in either order} -body {
    list [dict get [epsid::nldm::largest A {{A rise 0.4} {A rise 0.6} {A fall 0.5}}] A rise] \
        [dict get [epsid::nldm::largest A {{A rise 0.6} {A rise 0.4} {A fall 0.5}}] A rise]
} -result {0.6 0.6}

test nldm-largest-2 {a pin without a falling measurement fails} -body {
    epsid::nldm::largest A {{A rise 0.4}}
} -returnCodes error -match glob -result {no fall capacitance*}

# SETTLING AT THE RAIL
proc settle_job {rising} {
    dict create rising $rising vdd 0.7 label test
}

test nldm-settle-1 {an output 9.9% short of its rail counts} -body {
    epsid::nldm::point_value [settle_job 1] {delay 1e-11 transition 2e-11 final 0.6307 held 0.6307}
} -result {10.0 20.0}

test nldm-settle-2 {an output 10.1% short of its rail fails} -body {
    epsid::nldm::point_value [settle_job 1] {delay 1e-11 transition 2e-11 final 0.7 held 0.6293}
} -returnCodes error -match glob -result {*does not settle*held*}

test nldm-settle-3 {a falling output 10.1% above ground at the end fails} -body {
    epsid::nldm::point_value [settle_job 0] {delay 1e-11 transition 2e-11 final 0.0707 held 0.0}
} -returnCodes error -match glob -result {*does not settle*final*}

# REFINEMENT CAP
# A table in its probe state whose slew axis already has the most values it may
# have fails instead of growing.
proc probe_table {count} {
    set xs {}
    for {set index 0} {$index < $count} {incr index} { lappend xs [expr {10 * ($index + 1)}] }
    set ys {1 2}
    set values {}
    set points {}
    foreach x $xs { foreach y $ys { lappend points [list $x $y] } }
    lappend points [list 15.0 1] [list 10 1.5]
    foreach point $points {
        lassign $point x y
        set delay [expr {$x * $x / 10.0 + $y}]
        dict set values [list 0 $x $y] [list $delay 1.0]
    }
    dict create xs $xs ys $ys values $values stimuli {one} state probe probe {0 0} \
        worst {2.0 0 0 delay} rounds 0
}

test nldm-cap-1 {eleven slews grow to twelve} -body {
    set table [epsid::nldm::advance [probe_table 11]]
    list [dict get $table state] [llength [dict get $table xs]]
} -result {fill 12}

test nldm-cap-2 {twelve slews cannot grow and the table fails} -body {
    set table [epsid::nldm::advance [probe_table 12]]
    list [dict get $table state] [llength [dict get $table xs]]
} -result {failed 12}

# SIDE-STATE SCREENING
proc screen_values {pairs} {
    set values {}
    set index 0
    foreach pair $pairs {
        dict set values $index {5 1} [list [lindex $pair 0] 1.0]
        dict set values $index {320 46} [list [lindex $pair 1] 1.0]
        incr index
    }
    return $values
}

test screen-slower-by-little {a state 0.01 ps faster everywhere is dropped} -body {
    epsid::nldm::contenders [screen_values {{100 200} {99.99 199.99}}] {{5 1} {320 46}} 2
} -result {0}

test screen-both-orders {the slowest is kept in either position} -body {
    list [epsid::nldm::contenders [screen_values {{90 150} {100 200}}] {{5 1} {320 46}} 2] \
        [epsid::nldm::contenders [screen_values {{100 200} {90 150}}] {{5 1} {320 46}} 2]
} -result {1 0}

test screen-crossing {a state slowest at one corner only is kept too} -body {
    list [epsid::nldm::contenders [screen_values {{100 150} {90 200}}] {{5 1} {320 46}} 2] \
        [epsid::nldm::contenders [screen_values {{90 200} {100 150}}] {{5 1} {320 46}} 2]
} -result {{0 1} {0 1}}

test screen-tie {equal delays keep the first state} -body {
    epsid::nldm::contenders [screen_values {{100 200} {100 200}}] {{5 1} {320 46}} 2
} -result {0}

test screen-missing {a side state without a screening value fails} -body {
    epsid::nldm::contenders [dict remove [screen_values {{100 200} {90 150}}] 1] {{5 1} {320 46}} 2
} -returnCodes error -match glob -result {*key*}

test screen-advance {screening keeps the slow state's values under its new index} -body {
    set values {}
    set stimuli {fast slow}
    set table [dict create xs {5 10 320} ys {1 2 46} stimuli $stimuli state screen values {}]
    foreach point [epsid::nldm::screen_points $table] {
        dict set values [list 0 {*}$point] {10.0 1.0}
        dict set values [list 1 {*}$point] {50.0 2.0}
    }
    dict set table values $values
    set table [epsid::nldm::advance $table]
    list [dict get $table state] [dict get $table stimuli] [dict get $table values {0 5 1}] [dict size [dict get $table values]]
} -result {fill slow {50.0 2.0} 5}

cleanupTests
