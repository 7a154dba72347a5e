source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::libread
package require epsid::interp

# Tables that signoff's arcs check leaves out, against a second simulation that
# reaches the arc's start state through input edges instead of .ic lines. The
# committed sample stands for the built library, because signoff's rebuilt
# check holds the two equal.
proc table_of {cell pin related type when name} {
    set tree [epsid::libread::parse_file [file join $::epsid_root liberty epsid_tt_0p70v.lib] -cells [list $cell]]
    set found {}
    foreach group [epsid::libread::timing [epsid::libread::pin [epsid::libread::cell $tree $cell] $pin]] {
        if {[dict get $group related_pin] eq $related && [dict get $group timing_type] eq $type &&
            [dict get $group when] eq $when} {
            lappend found [dict get $group node]
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] $related->$pin $type groups when '$when'"
    }
    set table [lindex [epsid::libread::groups [lindex $found 0] $name] 0]
    if {$table eq ""} {
        error "$cell $related->$pin $type has no $name"
    }
    set axis {}
    foreach index {index_1 index_2} {
        lappend axis [split [string map {\" "" " " ""} [lindex [epsid::libread::complex $table $index] 0 0]] ,]
    }
    set rows [lmap row [lindex [epsid::libread::complex $table values] 0] {split [string map {\" "" " " ""} $row] ,}]
    list {*}$axis $rows
}

# Ramp of 10-90% time slewPs on the last edge of a piecewise-linear list
proc sequence_source {pin vdd points} {
    set pairs {}
    foreach {time level} $points {
        lappend pairs $time [expr {$level * $vdd}]
    }
    return "vin_$pin $pin 0 [epsid::deck::pwl $pairs]"
}

# DFFASRHQNx1 SETN to QN preset while RESETN is held low: RESETN and then SETN
# are asserted from a stored 0, and SETN is released with the measured ramp.
# The table holds the slowest side state of its when, so every CLK and D level
# is run and the slowest is compared.
proc preset_under_reset {slewPs loadFf clock data} {
    lassign [sim::discovered DFFASRHQNx1_ASAP7_75t_R] context result
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set full [expr {$slewPs * 1e-12 / 0.8}]
    set assertReset 100e-12
    set assertSet 400e-12
    set release 700e-12
    set stop [expr {$release + $full + 400e-12 + 40e-12 * $loadFf}]
    set levels [dict create CLK $clock D $data RESETN 1 SETN 1]
    set start [vector $levels]
    set sources [list "vin_CLK CLK 0 [expr {$clock * $vdd}]" "vin_D D 0 [expr {$data * $vdd}]" \
        [sequence_source RESETN $vdd [list 0 1 $assertReset 1 [expr {$assertReset + 20e-12}] 0]] \
        [sequence_source SETN $vdd [list 0 1 $assertSet 1 [expr {$assertSet + 20e-12}] 0 $release 0 [expr {$release + $full}] 1]]]
    set label "DFFASRHQNx1_ASAP7_75t_R SETN->QN rise under reset, CLK=$clock D=$data, second simulation, slew $slewPs ps load $loadFf fF"
    set deck [epsid::deck::render [epsid::deck::template delay] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [join $sources \n] OUTPUT QN LOAD [epsid::util::fmt [expr {$loadFf * 1e-15}] 8] \
        IC [epsid::deck::initial $netlist [epsid::structure::defined_levels $netlist [dict get $context structure] \
            $levels $start] $vdd] \
        STEP [epsid::util::fmt [expr {$stop / 2000.0}] 6] STOP [epsid::util::fmt $stop 9] \
        HOLD [epsid::util::fmt [expr {$stop - 100e-12}] 9] FINAL [epsid::util::fmt [expr {$stop - 5e-12}] 9] \
        INPUT SETN HALF [expr {$vdd / 2.0}] START [epsid::util::fmt [expr {$release - 10e-12}] 9] \
        INPUT_EDGE rise OUTPUT_EDGE rise FIRST [expr {0.1 * $vdd}] SECOND [expr {0.9 * $vdd}]]]
    set job [dict create deck $deck expect {delay transition final held} label $label rising 1 vdd $vdd]
    set result [lindex [epsid::runner::run second [list $job]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    epsid::nldm::point_value $job [dict get $result values]
}

# Seeds of the stored 0 (QN high) for a vector
proc vector {levels} {
    lassign [sim::discovered DFFASRHQNx1_ASAP7_75t_R] context result
    foreach state [epsid::discovery::variants $context $levels] {
        set values [epsid::structure::defined_levels [dict get $context netlist] [dict get $context structure] $levels [dict get $state seeds]]
        if {[dict get $values QN] == 1} {
            return [dict get $state seeds]
        }
    }
    error "no stored state of DFFASRHQNx1_ASAP7_75t_R gives QN high"
}

# Off the grid in both axes, and in the last interval of each
foreach {slew load} {30 3.5 250 35} {
    test second-preset-$slew-$load "SETN to QN rise under reset at $slew ps and $load fF agrees with the table" -body {
        set slowest {}
        foreach clock {0 1} {
            foreach data {0 1} {
                lappend slowest [preset_under_reset $slew $load $clock $data]
            }
        }
        lassign [epsid::nldm::slowest $slowest] delay transition
        set errors {}
        foreach name {cell_rise rise_transition} simulated [list $delay $transition] {
            lassign [table_of DFFASRHQNx1_ASAP7_75t_R QN SETN preset !RESETN $name] xs ys rows
            set estimate [epsid::interp::bilinear $xs $ys $rows $slew $load]
            set ratio [expr {abs($estimate - $simulated) / [epsid::nldm::bound $simulated]}]
            if {$ratio > 1.0} {
                lappend errors [format "%s %.2f ps against %.2f ps simulated (%.2f of the bound)" $name $estimate $simulated $ratio]
            }
        }
        return $errors
    } -result {}
}

test second-table-missing {a timing group that is not in the library fails} -body {
    table_of DFFASRHQNx1_ASAP7_75t_R QN SETN preset RESETN cell_rise
} -returnCodes error -match glob -result {*has 0 SETN->QN preset groups*}

cleanupTests
