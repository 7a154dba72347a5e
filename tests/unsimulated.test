source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::libread
package require epsid::interp
package require epsid::constraint
package require epsid::tables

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
        SOURCES [join $sources \n] OUTPUT QN LOAD [epsid::util::format_number [expr {$loadFf * 1e-15}] 8] \
        IC [epsid::deck::initial $netlist [epsid::structure::defined_levels $netlist [dict get $context structure] \
            $levels $start] $vdd] \
        STEP [epsid::util::format_number [expr {$stop / 2000.0}] 6] STOP [epsid::util::format_number $stop 9] \
        HOLD [epsid::util::format_number [expr {$stop - 100e-12}] 9] FINAL [epsid::util::format_number [expr {$stop - 5e-12}] 9] \
        INPUT SETN HALF [expr {$vdd / 2.0}] START [epsid::util::format_number [expr {$release - 10e-12}] 9] \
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
        lassign [epsid::tables::slowest $slowest] delay transition
        set errors {}
        foreach name {cell_rise rise_transition} simulated [list $delay $transition] {
            lassign [table_of DFFASRHQNx1_ASAP7_75t_R QN SETN preset !RESETN $name] xs ys rows
            set estimate [epsid::interp::bilinear $xs $ys $rows $slew $load]
            set ratio [expr {abs($estimate - $simulated) / [epsid::tables::bound $simulated]}]
            if {$ratio > 1.0} {
                lappend errors [format "%s %.2f ps against %.2f ps simulated (%.2f of the bound)" $name $estimate $simulated $ratio]
            }
        }
        return $errors
    } -result {}
}

# NON-SEQUENTIAL CHECKS
# signoff's arcs check does not simulate non_seq_setup and non_seq_hold. One
# point of each is searched here with the constraint stage (the CI sample has
# no DFFASRHQNx1 constraints), and a second simulation reaches the state with
# both pins asserted through input edges from a stored 0, then releases the
# pins with the offset between their 50% points. At the value plus 2 ps the
# output must end where the pin released last puts it (and, where it must stay
# still, never leave its rail by 10% of the swing); 30% short (2 ps at least)
# it must not.
proc non_seq_value {type pin} {
    searched_value DFFASRHQNx1_ASAP7_75t_R $type $pin rise
}

# The written value of an arc at slews of 5 ps (the largest over its stimuli)
# and the start vector of the stimulus that gives it
proc searched_value {cell type pin edge} {
    lassign [sim::discovered $cell] context result
    set model [epsid::history::model $result]
    foreach arc [dict get $result constraints] {
        if {[dict get $arc timing_type] ne $type || [dict get $arc pin] ne $pin} { continue }
        set values {}
        foreach stimulus [dict get $arc stimuli] {
            set scenario [epsid::constraint::scenario $model $result $arc $stimulus $edge]
            if {$scenario eq ""} { continue }
            dict set scenario seeds [epsid::constraint::seeds_for $context $model $scenario]
            set scenario [sim::started $context $model $scenario]
            set job [epsid::constraint::search_job $context $scenario 5 5 0.0 25e-12]
            set found [lindex [epsid::runner::run second [list $job]] 0]
            if {[dict exists $found failure]} {
                error [dict get $found failure]
            }
            lappend values [list [epsid::constraint::search_value $job [dict get $found values] [epsid::runner::deck_path $job]] \
                [dict get $scenario start]]
        }
        return [lindex [lsort -real -decreasing -index 0 $values] 0]
    }
    error "$cell has no $type arc on $pin"
}

# Both pins released after asserting them; FIRST is released OFFSET ps before
# SECOND (50% points, 5 ps slews). Returns the highest and lowest QN after the
# second release and QN at the end.
proc release_both {first second offset clock data} {
    lassign [sim::discovered DFFASRHQNx1_ASAP7_75t_R] context result
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set ramp [expr {5e-12 / 0.8}]
    set assertReset 100e-12
    set assertSet 200e-12
    set last 500e-12
    set firstTime [expr {$last - $offset * 1e-12}]
    set stop [expr {max($last, $firstTime) + 300e-12}]
    set times [dict create $first $firstTime $second $last]
    set asserted [dict create RESETN $assertReset SETN $assertSet]
    set sources [list "vin_CLK CLK 0 [expr {$clock * $vdd}]" "vin_D D 0 [expr {$data * $vdd}]"]
    foreach pin {RESETN SETN} {
        set down [dict get $asserted $pin]
        set up [expr {[dict get $times $pin] - $ramp / 2}]
        lappend sources [sequence_source $pin $vdd [list 0 1 $down 1 [expr {$down + $ramp}] 0 $up 0 [expr {$up + $ramp}] 1]]
    }
    set levels [dict create CLK $clock D $data RESETN 1 SETN 1]
    set label "DFFASRHQNx1_ASAP7_75t_R $first released [format %.3f $offset] ps before $second, second simulation"
    set from [expr {min($last, $firstTime) + 30e-12}]
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [join $sources \n] LOADS "cload QN 0 1.8e-16" \
        IC [epsid::deck::initial $netlist [epsid::structure::defined_levels $netlist [dict get $context structure] \
            $levels [vector $levels]] $vdd] \
        STEP 0.5e-12 STOP [epsid::util::format_number $stop 9] \
        MEASURES [join [list "meas tran high max v(QN) from=$from to=[expr {$stop - 1e-12}]" \
            "meas tran low min v(QN) from=$from to=[expr {$stop - 1e-12}]" \
            "meas tran final find v(QN) at=[expr {$stop - 1e-12}]"] \n]]]
    set result [lindex [epsid::runner::run second [list [dict create deck $deck expect {high low final} label $label]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    dict get $result values
}

# QN at the end, and whether it stayed within 10% of that rail after the second release
proc released {first second offset clock data} {
    set values [release_both $first $second $offset $clock $data]
    set final [expr {[dict get $values final] > 0.35 ? 1 : 0}]
    set band [expr {0.1 * 0.7}]
    set still [expr {$final ? [dict get $values low] > 0.7 - $band : [dict get $values high] < $band}]
    list $final $still
}

proc short_of {value} {
    expr {$value - max(0.3 * abs($value), 2.0)}
}

test second-non-seq-setup {RESETN released the written non_seq_setup before SETN leaves the preset; 30% short it does not} -body {
    lassign [non_seq_value non_seq_setup_rising RESETN] value start
    set clock [dict get $start CLK]
    set data [dict get $start D]
    list [released RESETN SETN [expr {$value + 2.0}] $clock $data] [released RESETN SETN [short_of $value] $clock $data]
} -result {{0 1} {1 0}}

test second-non-seq-hold {RESETN released the written non_seq_hold after SETN leaves the clear; 30% short it does not} -body {
    lassign [non_seq_value non_seq_hold_rising RESETN] value start
    set clock [dict get $start CLK]
    set data [dict get $start D]
    # RESETN is released VALUE after SETN: SETN goes first by VALUE, and QN
    # rises at SETN's release, so only the level at the end is compared
    list [lindex [released SETN RESETN [expr {$value + 2.0}] $clock $data] 0] \
        [lindex [released SETN RESETN [short_of $value] $clock $data] 0]
} -result {1 0}

# ICGx1's high clock pulse, which signoff notes as not simulated because no
# input sequence it allows shows it: with the enable taken, GCLK follows the
# pulse. The trial's rule is that GCLK settles within 10% of its rail before
# the clock starts to fall, and ends low. A plain transient from the side state
# that gives the written width: at that width plus 2 ps GCLK reaches 90% of the
# rail before CLK's falling ramp starts and ends low; 30% short (2 ps at least)
# it reaches it only later.
proc gate_pulse {width side} {
    lassign [sim::discovered ICGx1_ASAP7_75t_R] context result
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set ramp [expr {5e-12 / 0.8}]
    set rise 100e-12
    set fall [expr {$rise + $width * 1e-12}]
    set stop [expr {$fall + 300e-12}]
    set levels [dict merge $side {CLK 0}]
    set sources [list [sequence_source CLK $vdd [list 0 0 [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] 1 \
        [expr {$fall - $ramp / 2}] 1 [expr {$fall + $ramp / 2}] 0]]]
    foreach pin {ENA SE} {
        lappend sources "vin_$pin $pin 0 [expr {[dict get $side $pin] * $vdd}]"
    }
    set label "ICGx1_ASAP7_75t_R CLK high pulse of [format %.3f $width] ps, second simulation"
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [join $sources \n] LOADS "cload GCLK 0 1.8e-16" \
        IC [epsid::deck::initial $netlist [epsid::structure::defined_levels $netlist [dict get $context structure] \
            $levels [dict get [lindex [epsid::discovery::variants $context $levels] 0] seeds]] $vdd] \
        STEP 0.5e-12 STOP [epsid::util::format_number $stop 9] \
        MEASURES [join [list "meas tran settled when v(GCLK)=[expr {0.9 * $vdd}] rise=1" \
            "meas tran final find v(GCLK) at=[expr {$stop - 1e-12}]"] \n]]]
    set result [lindex [epsid::runner::run second [list [dict create deck $deck expect {settled final} label $label]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    set values [dict get $result values]
    list [expr {[dict get $values settled] <= $fall - $ramp / 2}] [expr {[dict get $values final] < 0.1 * $vdd}]
}

test second-gate-pulse {ICGx1 CLK high pulse: at the written width GCLK settles before CLK falls, 30% short it does not} -body {
    lassign [searched_value ICGx1_ASAP7_75t_R min_pulse_width CLK rise] value start
    set side [dict remove $start CLK]
    list [gate_pulse [expr {$value + 2.0}] $side] [gate_pulse [short_of $value] $side]
} -result {{1 1} {0 1}}

test second-table-missing {a timing group that is not in the library fails} -body {
    table_of DFFASRHQNx1_ASAP7_75t_R QN SETN preset RESETN cell_rise
} -returnCodes error -match glob -result {*has 0 SETN->QN preset groups*}

cleanupTests
