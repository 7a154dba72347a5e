source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::tables

# Two kinds for the tests: delay and transition at each point, and one value
epsid::tables::kind pair {quantities {delays transitions} job list accept list name list seed 0 fitted 0 counters {}}
epsid::tables::kind single {quantities {values} job list accept list name list seed 1 fitted 0 counters {}}

# SLOWEST STIMULUS
test tables-slowest-1 {the larger first quantity wins with its own second one, in either order} -body {
    list [epsid::tables::slowest {{10 4} {12 6}}] [epsid::tables::slowest {{12 6} {10 4}}]
} -result {{12 6} {12 6}}

test tables-slowest-tie {equal first quantities keep the first stimulus, in either order} -body {
    list [epsid::tables::slowest {{10 4} {10 6}}] [epsid::tables::slowest {{10 6} {10 4}}]
} -result {{10 4} {10 6}}

test tables-slowest-2 {no stimulus} -body {
    epsid::tables::slowest {}
} -returnCodes error -result {no stimulus to choose from}

# BOUND
# 5% of the value, 2 ps at least
test tables-bound-1 {the floor holds up to 40 ps and the percentage above} -body {
    lmap value {10 40 60 -60} {format %.6g [epsid::tables::bound $value]}
} -result {2 2 3 3}

# CENTRES
# Two cells along x. Delays are 20 ps and transitions 10 ps at every grid
# point, so the bound at every centre is 2 ps and a miss needs 1 ps.
proc pair_table {first second} {
    set table [dict create kind pair xs {0 10 20} ys {0 10} stimuli {a} values {}]
    foreach x {0 10 20} {
        foreach y {0 10} {
            dict set table values [list 0 $x $y] {20 10}
        }
    }
    dict set table values {0 5.0 5.0} $first
    dict set table values {0 15.0 5.0} $second
    return $table
}

proc worst {first second} {
    set worst [epsid::tables::worst_centre [pair_table $first $second]]
    if {$worst eq ""} { return none }
    list [format %.3f [lindex $worst 0]] {*}[lrange $worst 1 end]
}

test tables-centre-1 {a centre just past half of the bound is a miss, in either quantity} -body {
    list [worst {21.01 10} {20 10}] [worst {20 10} {20 8.99}]
} -result {{0.505 0 0 0} {0.505 1 0 1}}

test tables-centre-2 {a centre just inside half of the bound is no miss} -body {
    list [worst {20.99 10} {20 10}] [worst {20 10} {19.01 10.99}]
} -result {none none}

test tables-centre-3 {the larger of two misses is reported wherever it lies} -body {
    list [worst {22 10} {21.5 10}] [worst {21.5 10} {22 10}] \
        [worst {20 11.5} {22 10}] [worst {22 10} {20 11.5}]
} -result {{1.000 0 0 0} {1.000 1 0 0} {1.000 1 0 0} {1.000 0 0 0}}

# One-axis tables (pulse width) check their centres along x only
proc single_table {centre} {
    set table [dict create kind single stimuli {a} xs {5 40} ys {0} values {}]
    foreach x {5 40} value {10 20} {
        dict set table values [list 0 $x 0] [list $value]
    }
    dict set table values {0 22.5 0} [list $centre]
    return $table
}

test tables-centre-flat-1 {a one-axis centre just past half of the bound is a miss, just inside is not} -body {
    list [lrange [epsid::tables::worst_centre [single_table 16.01]] 1 2] \
        [epsid::tables::worst_centre [single_table 15.99]] \
        [lrange [epsid::tables::worst_centre [single_table 13.99]] 1 2] \
        [epsid::tables::worst_centre [single_table 14.01]]
} -result {{0 0} {} {0 0} {}}

test tables-centre-flat-2 {a one-axis table takes its missing centre as a grid point} -body {
    set table [epsid::tables::advance [dict replace [single_table 17] state centres]]
    list [dict get $table state] [dict get $table xs] [epsid::tables::needed $table]
} -result {fill {5 22.5 40} {}}

test tables-centre-flat-3 {the larger of two missed centres is taken, in either order} -body {
    set table [dict create kind single stimuli {a} xs {5 40 320} ys {0} values {}]
    foreach x {5 40 320} value {10 20 60} {
        dict set table values [list 0 $x 0] [list $value]
    }
    set first [dict replace $table values [dict merge [dict get $table values] {{0 22.5 0} 17 {0 180.0 0} 44}]]
    set second [dict replace $table values [dict merge [dict get $table values] {{0 22.5 0} 18 {0 180.0 0} 43}]]
    list [lrange [epsid::tables::worst_centre $first] 1 2] [lrange [epsid::tables::worst_centre $second] 1 2]
} -result {{1 0} {0 0}}

# REFINEMENT CAP
# Twelve values an axis at most. A table whose axis is full fails and keeps its index.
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
        dict set values [list 0 $x $y] [list [expr {$x * $x / 10.0 + $y}] 1.0]
    }
    dict create kind pair xs $xs ys $ys values $values stimuli {one} state probe probe {0 0} worst {2.0 0 0 0}
}

test tables-cap-1 {eleven slews grow to twelve} -body {
    set table [epsid::tables::advance [probe_table 11]]
    list [dict get $table state] [llength [dict get $table xs]]
} -result {fill 12}

test tables-cap-2 {twelve slews cannot grow and the table fails} -body {
    set table [epsid::tables::advance [probe_table 12]]
    list [dict get $table state] [llength [dict get $table xs]]
} -result {failed 12}

test tables-cap-flat {a one-axis table of 11 values takes a twelfth; one of 12 fails and keeps its index} -body {
    set found {}
    foreach count {11 12} {
        set xs [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$count - 1}]] {expr {5 + 10 * $k}}]
        set table [dict create kind single stimuli {a} xs $xs ys {0} values {} state centres]
        foreach x $xs {
            dict set table values [list 0 $x 0] [list [expr {$x == 5 ? 100 : 10}]]
        }
        for {set i 0} {$i < $count - 1} {incr i} {
            dict set table values [list 0 [epsid::tables::midpoint $xs $i] 0] {10}
        }
        set table [epsid::tables::advance $table]
        lappend found [dict get $table state] [llength [dict get $table xs]]
    }
    return $found
} -result {fill 12 failed 12}

# CELL SPLIT
# Values near 20 ps, so the bound is 2 ps and a quarter of it 0.5 ps
proc split_at {missX missY} {
    set table [dict create kind pair xs {0 10 20} ys {0 10 20} state probe]
    set table [epsid::tables::split_cell $table 0 0 [expr {20 + $missX}] 20 [expr {20 + $missY}] 20]
    list [dict get $table xs] [dict get $table ys]
}

# A new index value is written with five significant digits, so it is
# simulated with them
test tables-midpoint-written {a centre is rounded to five significant digits, and stays unrounded where rounding would leave its interval} -body {
    list [epsid::tables::midpoint {80 160} 0] [epsid::tables::midpoint {2376.3 4752.6 9505.2} 1] \
        [epsid::tables::midpoint {76042 1.5208e+05} 0] [epsid::tables::midpoint {1 1.00001} 0]
} -result {120.0 7128.9 114060.0 1.000005}

test tables-midpoint-digits {the tables' digits are the Liberty writer's} -body {
    package require epsid::liberty
    expr {$epsid::tables::index_digits == $epsid::liberty::digits}
} -result 1

test tables-split-larger {the axis whose midpoint misses more by a quarter of the bound or more gets the new value, in either order} -body {
    list [split_at 0.52 0.2] [split_at 0.2 0.52]
} -result {{{0 5.0 10 20} {0 10 20}} {{0 10 20} {0 5.0 10 20}}}

test tables-split-both {both axes get a new value when neither misses by a quarter of the bound} -body {
    list [split_at 0.48 0.2] [split_at 0.2 0.48]
} -result {{{0 5.0 10 20} {0 5.0 10 20}} {{0 5.0 10 20} {0 5.0 10 20}}}

# SCREENING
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

test tables-screen-slower-by-little {a stimulus 0.01 ps faster everywhere is dropped} -body {
    epsid::tables::contenders [screen_values {{100 200} {99.99 199.99}}] {{5 1} {320 46}} 2
} -result {0}

test tables-screen-both-orders {the slowest is kept in either position} -body {
    list [epsid::tables::contenders [screen_values {{90 150} {100 200}}] {{5 1} {320 46}} 2] \
        [epsid::tables::contenders [screen_values {{100 200} {90 150}}] {{5 1} {320 46}} 2]
} -result {1 0}

test tables-screen-crossing {a stimulus slowest at one corner only is kept too} -body {
    list [epsid::tables::contenders [screen_values {{100 150} {90 200}}] {{5 1} {320 46}} 2] \
        [epsid::tables::contenders [screen_values {{90 200} {100 150}}] {{5 1} {320 46}} 2]
} -result {{0 1} {0 1}}

test tables-screen-tie {equal values keep the first stimulus} -body {
    epsid::tables::contenders [screen_values {{100 200} {100 200}}] {{5 1} {320 46}} 2
} -result {0}

test tables-screen-missing {a stimulus without a screening value fails} -body {
    epsid::tables::contenders [dict remove [screen_values {{100 200} {90 150}}] 1] {{5 1} {320 46}} 2
} -returnCodes error -match glob -result {*key*}

test tables-screen-advance {screening keeps the slow stimulus's values under its new index} -body {
    set table [dict create kind pair xs {5 10 320} ys {1 2 46} stimuli {fast slow} state screen values {}]
    foreach point [epsid::tables::screen_points $table] {
        dict set table values [list 0 {*}$point] {10.0 1.0}
        dict set table values [list 1 {*}$point] {50.0 2.0}
    }
    set table [epsid::tables::advance $table]
    list [dict get $table state] [dict get $table stimuli] [dict get $table values {0 5 1}] [dict size [dict get $table values]]
} -result {fill slow {50.0 2.0} 5}

# Two stimuli whose values differ; the larger is written at each point
proc two_stimuli {first second} {
    set table [dict create kind single stimuli {a b} xs {5 40} ys {5 40} values {}]
    foreach index {0 1} values [list $first $second] {
        foreach point {{5 5} {5 40} {40 5} {40 40}} value $values {
            dict set table values [list $index {*}$point] [list $value]
        }
    }
    return $table
}

test tables-grid-worst {unequal values of two stimuli: the larger is written, in both orders} -body {
    list [epsid::tables::grids [two_stimuli {10 12 14 16} {11 11 15 15}]] \
        [epsid::tables::grids [two_stimuli {11 11 15 15} {10 12 14 16}]]
} -result {{{{11 12} {15 16}}} {{{11 12} {15 16}}}}

test tables-screen-kept {the stimuli kept after screening are those worst somewhere, ties to the first} -body {
    set found {}
    foreach pair {{{10 12 14 16} {11 11 15 15}} {{10 10 10 10} {9 9 9 9}} {{9 9 9 9} {10 10 10 10}} {{10 10 10 10} {10 10 10 10}}} {
        set table [two_stimuli {*}$pair]
        dict set table state screen
        set table [epsid::tables::screen [dict replace $table xs {5 40} ys {5 40}]]
        lappend found [dict get $table stimuli]
    }
    return $found
} -result {{a b} a b a}

# STATES
test tables-seed {a seeded kind asks for the middle point first, then screens several stimuli} -body {
    set table [epsid::tables::new single {} {A Y setup_rising {} {}} rise {s t} {5 40 320} {5 40 320}]
    set first [epsid::tables::needed $table]
    foreach key $first {
        dict set table values $key {1}
    }
    set table [epsid::tables::advance $table]
    list $first [dict get $table state] [llength [epsid::tables::needed $table]]
} -result {{{0 40 40} {1 40 40}} screen 8}

test tables-unseeded {an unseeded kind with one stimulus fills its grid at once} -body {
    set table [epsid::tables::new pair {} {A Y combinational {} {}} rise {s} {5 40} {1 2}]
    list [dict get $table state] [epsid::tables::needed $table]
} -result {fill {{0 5 1} {0 5 2} {0 40 1} {0 40 2}}}

test tables-unknown-kind {a table of an unknown kind fails} -body {
    epsid::tables::new nokind {} {A Y combinational {} {}} rise {s} {5 40} {1 2}
} -returnCodes error -result {unknown table kind 'nokind'}

# INTERPOLATION
# Tables whose corners all differ, off the grid in both axes and in the last interval
test tables-interpolate-1 {bilinear between grid points and in the last interval} -body {
    set xs {5 40 320}
    set ys {5 40 320}
    set rows {{1 2 4} {3 5 9} {6 11 20}}
    list [format %.4f [epsid::tables::interpolate $xs $ys $rows 22.5 22.5]] \
        [format %.4f [epsid::tables::interpolate $xs $ys $rows 180 180]] \
        [format %.4f [epsid::tables::interpolate $xs $ys $rows 40 180]]
} -result {2.7500 11.2500 7.0000}

test tables-interpolate-2 {a one-axis table interpolates along x} -body {
    set xs {5 40 320}
    list [format %.4f [epsid::tables::interpolate $xs {0} {{10} {20} {60}} 22.5 0]] \
        [format %.4f [epsid::tables::interpolate $xs {0} {{10} {20} {60}} 250 0]]
} -result {15.0000 50.0000}

test tables-interpolate-3 {a point outside the table fails} -body {
    epsid::tables::interpolate {5 40} {5 40} {{1 2} {3 4}} 400 5
} -returnCodes error -result {value 400 lies outside the axis 5 to 40}

# FITTED WINDOWS
# A made-up kind whose points the nldm rule judges, run through the rounds by
# a runner that answers from RESPOND instead of simulating
package require epsid::nldm
epsid::tables::kind window {quantities {delays transitions} job window_job accept window_accept name window_name seed 0 fitted 1 counters {}}

proc window_job {table index x y} {
    set long [epsid::tables::screening $table [list $index $x $y]]
    set finer [epsid::tables::finer $table [list $index $x $y]]
    dict create deck "point $x $y [expr {$long ? "long" : "fitted"}] $finer" expect {delay transition final held} \
        optional [expr {$long ? {} : {delay transition}}] label "point $x $y" rising 1 vdd 0.7 x $x y $y long $long \
        finer $finer
}

# COARSE names the points whose step the made-up rule calls coarse, and AGAIN
# those it calls coarse a second time
set coarse {}
set again {}
proc window_accept {table key job values} {
    set value [epsid::nldm::point_value $job $values]
    set point [lrange $key 1 2]
    if {$point in $::coarse && ([dict get $job finer] eq "" || $point in $::again)} {
        epsid::tables::coarse 0.25e-12 "coarse step at $point"
    }
    epsid::tables::store $table $key $value
}

proc window_name {table} { return "made-up table" }

# Settled values where the delay is x + y ps and the transition half of it
proc settled {x y} {
    dict create delay [expr {($x + $y) * 1e-12}] transition [expr {($x + $y) * 0.5e-12}] final 0.7 held 0.7
}

proc fake_run {stage jobs} {
    lmap job $jobs {
        set values [respond [dict get $job x] [dict get $job y] [dict get $job long]]
        if {[dict exists $values failure]} {
            set values
        } else {
            dict create values $values solver main
        }
    }
}

# Rounds on a 3 x 3 table, with the runner answering from RESPOND
proc window_rounds {} {
    rename epsid::runner::run real_run
    rename fake_run epsid::runner::run
    try {
        set table [epsid::tables::new window {} {A Y combinational {} {}} rise {s} {5 10 40} {1 2 4}]
        lindex [epsid::tables::fill made-up [list $table]] 0
    } finally {
        rename epsid::runner::run fake_run
        rename real_run epsid::runner::run
    }
}

test tables-window-screen {a fitted kind with one stimulus screens first, with the long window} -body {
    set table [epsid::tables::new window {} {A Y combinational {} {}} rise {s} {5 10 40} {1 2 4}]
    list [dict get $table state] [lmap key [epsid::tables::needed $table] {dict get [window_job $table {*}$key] long}]
} -result {screen {1 1 1 1 1}}

test tables-window-moving {a point still moving at the end of its fitted window runs again with the long window and is taken} -body {
    proc respond {x y long} {
        set values [settled $x $y]
        if {$x == 5 && $y == 2 && !$long} {
            dict set values held 0.5
        }
        return $values
    }
    set table [window_rounds]
    list [dict get $table state] [dict get $table reruns] [dict get $table long] \
        [lmap value [dict get $table values {0 5 2}] {format %.4f $value}]
} -result {done 1 {{0 5 2} 1} {7.0000 3.5000}}

test tables-window-mid-swing {a fitted window that ends mid-swing, with no transition, runs again with the long window} -body {
    proc respond {x y long} {
        set values [settled $x $y]
        if {$x == 40 && $y == 2 && !$long} {
            dict unset values transition
        }
        return $values
    }
    set table [window_rounds]
    list [dict get $table state] [dict get $table reruns] [dict keys [dict get $table long]]
} -result {done 1 {{0 40 2}}}

test tables-window-long-misses {a point that still misses with the long window fails its table} -body {
    proc respond {x y long} {
        set values [settled $x $y]
        if {$x == 5 && $y == 2} {
            dict set values final 0.5
        }
        return $values
    }
    set table [window_rounds]
    list [dict get $table state] [dict get $table reruns] [dict get $table failure]
} -result {failed 1 {output does not settle at its rail (final 0.500 V) in point 5 2}}

test tables-window-screen-misses {a screening point that misses fails its table without a rerun} -body {
    proc respond {x y long} {
        set values [settled $x $y]
        if {$x == 5 && $y == 1} {
            dict set values held 0.5
        }
        return $values
    }
    set table [window_rounds]
    list [dict get $table state] [dict get $table reruns] [dict get $table failure]
} -result {failed 0 {output does not settle at its rail (held 0.500 V) in point 5 1}}

test tables-window-failed-run {a fitted point whose run fails for another reason fails its table} -body {
    proc respond {x y long} {
        if {$x == 10 && $y == 4} {
            return {failure {deck.sp: ngspice exit 1}}
        }
        settled $x $y
    }
    set table [window_rounds]
    list [dict get $table state] [dict get $table reruns] [dict get $table failure]
} -result {failed 0 {deck.sp: ngspice exit 1}}

test tables-window-other-error {a fitted point that fails for another reason than settling is not run again} -body {
    set table [epsid::tables::new window {} {A Y combinational {} {}} rise {s} {5 10 40} {1 2 4}]
    dict set table state fill
    set job [dict create vdd 0.7 rising 1 label x]
    set unsettled [epsid::tables::accept $table {0 10 2} $job {final 0.7 held 0.7 delay 1e-12}]
    list [dict get $unsettled long] [catch {epsid::tables::accept $table {0 10 2} $job {delay 1e-12 transition 1e-12 final 0.7}} message] $message
} -result {{{0 10 2} 1} 1 {key "held" not known in dictionary}}

test tables-coarse-again {a point whose step is coarse runs once more with the step it asks for, in its own window, and is taken} -body {
    proc respond {x y long} { settled $x $y }
    set ::coarse {{5 1} {10 2}}
    try {
        set table [window_rounds]
    } finally {
        set ::coarse {}
    }
    list [dict get $table state] [dict get $table reruns] [dict get $table fine] [dict keys [dict get $table long]]
} -result {done 2 {{0 5 1} 0.25e-12 {0 10 2} 0.25e-12} {}}

test tables-coarse-twice {a point still coarse at the step it asked for fails its table} -body {
    proc respond {x y long} { settled $x $y }
    set ::coarse {{10 2}}
    set ::again {{10 2}}
    try {
        set table [window_rounds]
    } finally {
        set ::coarse {}
        set ::again {}
    }
    list [dict get $table state] [dict get $table reruns] [dict get $table failure]
} -result {failed 1 {coarse step at 10 2}}

test tables-coarse-garbled {an error code of a coarse step without its step is a failure} -body {
    set table [epsid::tables::new window {} {A Y combinational {} {}} rise {s} {5 10 40} {1 2 4}]
    dict set table state fill
    epsid::tables::kind garbled {quantities {delays transitions} job window_job accept garbled_accept name window_name seed 0 fitted 1 counters {}}
    proc garbled_accept {table key job values} {
        return -code error -errorcode {EPSID COARSE} "no step given"
    }
    dict set table kind garbled
    epsid::tables::accept $table {0 10 2} {} {}
} -returnCodes error -result {no step given}

# FINISHED TABLES
# A 2 x 2 table of the made-up kind as the rounds leave it
proc left {state failure values worst} {
    dict create kind window key {A Y combinational negative_unate {}} edge rise stimuli {s} xs {5 40} ys {1 2} \
        values $values state $state worst $worst failure $failure fallbacks 0 reruns 1 long {}
}

set grid {{0 5 1} {20 10} {0 5 2} {22 11} {0 40 1} {30 15} {0 40 2} {34 17}}
set unread [left done "" [lrange $grid 0 5] ""]
set unfilled [left failed "deck x.sp (label): no output" [lrange $grid 0 3] ""]
set unrefined [left failed "" $grid {0.834 0 0 0}]
set complete [left done "" $grid ""]
set open [left fill "" [lrange $grid 0 3] ""]

proc figures {table} {
    lmap name {delays transitions worst_ratio} {expr {[dict exists $table $name] ? $name : [continue]}}
}

test tables-finish-failed {a table whose grid cannot be read, one that never reached its centres, one past its limit and one left open keep their failure and no figure} -body {
    lmap table [list $unread $unfilled $unrefined $open] {
        set finished [epsid::tables::finish $table]
        list [dict get $finished state] [dict get $finished failure] [figures $finished] [dict get $finished points]
    }
} -result {{failed {stimulus 0 has no value at 40 2} {} 3} {failed {deck x.sp (label): no output} {} 2} {failed {centre misses by 0.83 of the bound after 2 x 2 points} {} 4} {failed {left open in state fill} {} 2}}

test tables-finish-done {a done table keeps its grids and a worst ratio of 0} -body {
    set finished [epsid::tables::finish $complete]
    lmap name {state delays transitions worst_ratio points reruns failure} {dict get $finished $name}
} -result {done {{20 22} {30 34}} {{10 11} {15 17}} 0 4 1 {}}

test tables-finish-miss {every failed table is a miss and a done one is not} -body {
    lmap table [list $unread $unfilled $unrefined $complete] {epsid::tables::miss [epsid::tables::finish $table]}
} -result {{made-up table: stimulus 0 has no value at 40 2} {made-up table: deck x.sp (label): no output} {made-up table: centre misses by 0.83 of the bound after 2 x 2 points} {}}

# Four finished tables of one cell, one of them done
proc finished_tables {} {
    set tables {}
    foreach pin {A B C D} table [list $::unread $::unfilled $::unrefined $::complete] {
        set key [list $pin Y combinational negative_unate {}]
        dict set tables $key rise [dict replace [epsid::tables::finish $table] key $key]
    }
    return $tables
}

test tables-json-failed {failed tables are stored with their failure and without figures, and read back the same} -body {
    set tables [finished_tables]
    set text [epsid::tables::to_json window C tt_0p70v 0.70 $tables {}]
    set back [dict get [epsid::tables::from_json window $text] tables]
    list [expr {$back eq $tables}] [expr {[epsid::tables::to_json window C tt_0p70v 0.70 $back {}] eq $text}] \
        [regexp -all {"worst_ratio"} $text] [regexp -all {"delays"} $text] \
        [lmap pin {A B C D} {figures [dict get $back [list $pin Y combinational negative_unate {}] rise]}]
} -result {1 1 1 1 {{} {} {} {delays transitions worst_ratio}}}

# The stored text of the tables with one table's fields changed
proc edited_file {pin changes {drop {}}} {
    set tables [finished_tables]
    set key [list $pin Y combinational negative_unate {}]
    set table [dict merge [dict get $tables $key rise] $changes]
    foreach name $drop {
        dict unset table $name
    }
    dict set tables $key rise $table
    epsid::tables::to_json window C tt_0p70v 0.70 $tables {}
}

# A file that to_json would refuse, made by editing a good one where PATTERN
# matches once
proc forced_file {pattern replacement} {
    set text [epsid::tables::to_json window C tt_0p70v 0.70 [finished_tables] {}]
    if {[regsub -all $pattern $text $replacement text] != 1} {
        error "'$pattern' does not match the stored tables once"
    }
    return $text
}

test tables-json-failed-form {a failed table with a figure or without a failure, and a done or open one without a grid, are refused both ways} -body {
    set found {}
    foreach {pin changes drop} {
        B {delays {} transitions {} worst_ratio 0} {}
        B {failure ""} {}
        D {} delays
        D {failure "late"} {}
        A {state fill} {}
    } {
        lappend found [catch {edited_file $pin $changes $drop} message] $message
    }
    foreach {pattern replacement} {
        {("failure"\s*:\s*"deck x\.sp \(label\): no output",)} {\1 "worst_ratio": 0,}
        {"failure"\s*:\s*"deck x\.sp \(label\): no output"} {"failure": ""}
        {"state"\s*:\s*"done"} {"state": "failed"}
    } {
        lappend found [catch {epsid::tables::from_json window [forced_file $pattern $replacement]} message] $message
    }
    join $found \n
} -result {1
a window table of C, B->Y combinational negative_unate rise, has failed and still has 'delays'
1
a window table of C, B->Y combinational negative_unate rise, has failed with no failure
1
a window table of C, D->Y combinational negative_unate rise, is in state done and has no 'delays'
1
a window table of C, D->Y combinational negative_unate rise, is done and has the failure 'late'
1
a window table of C, A->Y combinational negative_unate rise, is in state fill and has no 'delays'
1
a window table of C, B->Y combinational negative_unate rise, has failed and still has 'worst_ratio'
1
a window table of C, B->Y combinational negative_unate rise, has failed with no failure
1
a window table of C, D->Y combinational negative_unate rise, has failed and still has 'delays'}

# Expected values: the nearest box of simulated points around a point
proc known_table {points} {
    set table [dict create kind window stimuli {s} xs {} ys {} values {}]
    foreach {x y delay} $points {
        dict set table values [list 0 $x $y] [list $delay [expr {$delay / 2.0}]]
    }
    return $table
}

test tables-expected-grid {bilinear off the grid in both axes and in the last interval, on corners that all differ} -body {
    set table [known_table {5 1 10  5 2 12  5 4 17  10 1 14  10 2 18  10 4 25  40 1 31  40 2 40  40 4 55}]
    list [lmap value [epsid::tables::expected $table 0 25 3] {format %.4f $value}] \
        [lmap value [epsid::tables::expected $table 0 7.5 1.5] {format %.4f $value}]
} -result {{34.5000 17.2500} {13.5000 6.7500}}

test tables-expected-corners {with the corners and middle simulated, a point takes the corner box} -body {
    set table [known_table {5 1 10  5 4 16  40 1 31  40 4 52  10 2 20}]
    lmap value [epsid::tables::expected $table 0 5 2] {format %.4f $value}
} -result {12.0000 6.0000}

test tables-expected-nearest {a box of nearer simulated points is taken before a wider one} -body {
    set table [known_table {5 1 10  5 4 16  40 1 31  40 4 52  10 1 100  10 4 100}]
    lmap value [epsid::tables::expected $table 0 20 1] {format %.4f $value}
} -result {77.0000 38.5000}

# Two boxes of equal reach around 10 2: 5..40 by 1..4 and 5..20 by 1..8
proc two_boxes {first second} {
    known_table [list 5 1 10  5 4 10  40 1 10  40 4 $first  5 8 10  20 1 10  20 8 $second]
}

# The far corner of either box weighs 1/21 at 10 2.
test tables-expected-larger {of two boxes of equal reach the larger value is taken, in both orders} -body {
    list [format %.4f [lindex [epsid::tables::expected [two_boxes 100 10] 0 10 2] 0]] \
        [format %.4f [lindex [epsid::tables::expected [two_boxes 10 100] 0 10 2] 0]] \
        [format %.4f [lindex [epsid::tables::expected [two_boxes 10 10] 0 10 2] 0]]
} -result {14.2857 14.2857 10.0000}

test tables-expected-none {no box of simulated points around the point gives no value} -body {
    list [epsid::tables::expected [known_table {5 1 10  40 4 52}] 0 10 2] \
        [epsid::tables::expected [known_table {5 1 10  5 4 16  40 1 31  40 4 52}] 0 80 2] \
        [epsid::tables::expected [known_table {5 1 10}] 1 5 1]
} -result {{} {} {}}

# STORED TABLES
test tables-json-1 {a table file keeps its tables, misses and the run it was made for} -body {
    set table [dict create key {CLK D setup_rising {} !SE} edge rise state done xs {5 40} ys {5 40} \
        values {{1 2} {3 4}} worst_ratio 0 points 4 fallbacks 0 reruns 0 failure ""]
    set text [epsid::tables::to_json single C tt_0p70v 0.70 [dict create {CLK D setup_rising {} !SE} [dict create rise $table]] {m}]
    set back [epsid::tables::from_json single $text]
    list [dict get $back misses] [dict get $back made] [dict get $back tables {CLK D setup_rising {} !SE} rise values]
} -result {m {cell C corner tt_0p70v vdd 0.70} {{1 2} {3 4}}}

test tables-json-2 {a file of another kind, or without its tables, fails} -body {
    set text {{"kind": "pair", "cell": "C", "corner": "tt_0p70v", "vdd": 0.70, "misses": [], "tables": []}}
    list [catch {epsid::tables::from_json single $text} first] $first \
        [catch {epsid::tables::from_json single {{"kind": "single", "cell": "C", "corner": "tt", "vdd": 0.7, "misses": []}}} second] $second
} -result {1 {kind: the file holds 'pair' tables, not single tables} 1 {single file has no 'tables'}}

cleanupTests
