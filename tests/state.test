source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::libread
package require epsid::interp
package require epsid::constraint

# STARTING STATE OF TABLE POINTS
# Second simulations of committed library entries from the state that a cell
# is in during use: a flop clocked once before the measured edges, and a gate
# at its operating point. Neither deck is rendered by the stages.

# Index and values of one table of the committed library
proc library_table {file cell pin related type table} {
    set tree [epsid::libread::parse_file [file join $::epsid_root liberty $file] -cells [list $cell]]
    foreach group [epsid::libread::timing [epsid::libread::pin [epsid::libread::cell $tree $cell] $pin]] {
        if {[dict get $group related_pin] ne $related || [dict get $group timing_type] ne $type} { continue }
        foreach node [epsid::libread::groups [dict get $group node] $table] {
            set axes {}
            foreach name {index_1 index_2 values} {
                set lists [lmap text [lindex [epsid::libread::complex $node $name] 0] {
                    lmap value [split $text ,] {string trim $value}
                }]
                lappend axes [expr {$name eq "values" ? $lists : [lindex $lists 0]}]
            }
            return $axes
        }
    }
    error "$cell has no $table of $type $related->$pin in $file"
}

proc table_value {axes x y} {
    lassign $axes xs ys rows
    epsid::interp::bilinear $xs $ys $rows $x $y
}

# DFFHQNX2 HOLD AFTER ONE CLOCK CYCLE
# D low, a 10 ps clock pulse stores IQ = 0, D rises with the clock low, then
# CLK rises and D falls OFFSET after it (50% points), both at the table's
# slews. The trial passes when QN stays high before the clock edge, falls
# through 50% and ends within 10% of ground, at most 1.1 times the relaxed
# trial's CLK to QN delay. Its largest step is half the search's.
namespace eval clocked {
    variable cell DFFHQNx2_ASAP7_75t_R
    variable vdd 0.70
    variable pulse 100e-12
    variable dataSet 400e-12
    variable edge 1000e-12
    variable fast 5e-12
    variable tail 600e-12
    variable step 0.5e-12
    variable load 0.18e-15
}

proc clocked::trial {offset dataSlew clockSlew} {
    variable cell
    variable vdd
    variable pulse
    variable dataSet
    variable edge
    variable fast
    variable tail
    variable step
    variable load
    set context [sim::context $cell]
    set netlist [dict get $context netlist]
    set variant [lindex [epsid::discovery::variants $context {CLK 0 D 0}] 0]
    set levels [epsid::discovery::settled $context {CLK 0 D 0} [dict get $variant seeds]]
    set fastRamp [epsid::trip::ramp $fast]
    set clockRamp [epsid::trip::ramp $clockSlew]
    set dataRamp [epsid::trip::ramp $dataSlew]
    set clockStart [expr {$edge - $clockRamp / 2}]
    set dataMiddle [expr {$edge + $offset}]
    set clock [epsid::deck::pwl [list 0 0 $pulse 0 [expr {$pulse + $fastRamp}] $vdd \
        [expr {$pulse + 10e-12}] $vdd [expr {$pulse + 10e-12 + $fastRamp}] 0 \
        $clockStart 0 [expr {$clockStart + $clockRamp}] $vdd]]
    set data [epsid::deck::pwl [list 0 0 $dataSet 0 [expr {$dataSet + $fastRamp}] $vdd \
        [expr {$dataMiddle - $dataRamp / 2}] $vdd [expr {$dataMiddle + $dataRamp / 2}] 0]]
    set stop [expr {max($edge, $dataMiddle) + max($clockRamp, $dataRamp) / 2 + $tail}]
    set label "$cell hold trial after a clock cycle at [format %.3f [expr {$offset * 1e12}]] ps"
    set measures [list \
        "meas tran quiet min v(QN) from=[expr {$dataSet + 100e-12}] to=$clockStart" \
        "meas tran crossing when v(QN)=[expr {$vdd / 2}] fall=last" \
        "meas tran final find v(QN) at=[expr {$stop - 1e-12}]"]
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES "vin_CLK CLK 0 $clock\nvin_D D 0 $data" LOADS "cload QN 0 $load" \
        IC [epsid::deck::initial $netlist $levels $vdd] \
        STEP $step STOP [epsid::util::format_number $stop 9] MEASURES [join $measures \n]]]
    set job [dict create deck $deck expect {quiet crossing final} optional crossing label $label]
    set result [lindex [epsid::runner::run clocked [list $job]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    set values [dict get $result values]
    set delay ""
    if {[dict exists $values crossing]} {
        set delay [expr {[dict get $values crossing] - $edge}]
    }
    list [expr {[dict get $values quiet] >= 0.9 * $vdd && [dict get $values final] <= 0.1 * $vdd && $delay ne ""}] $delay
}

proc clocked::passes {offset dataSlew clockSlew reference} {
    lassign [trial $offset $dataSlew $clockSlew] settled delay
    expr {$settled && $delay <= 1.1 * $reference}
}

# Smallest passing offset to 0.1 ps, within SPAN of AROUND, against the
# relaxed trial at RELAXED
proc clocked::limit {dataSlew clockSlew relaxed around span} {
    lassign [trial $relaxed $dataSlew $clockSlew] settled reference
    if {!$settled} {
        error "the relaxed trial at [expr {$relaxed * 1e12}] ps fails"
    }
    set low [expr {$around - $span}]
    set high [expr {$around + $span}]
    if {[passes $low $dataSlew $clockSlew $reference]} {
        error "the trial at [expr {$low * 1e12}] ps passes"
    }
    if {![passes $high $dataSlew $clockSlew $reference]} {
        error "the trial at [expr {$high * 1e12}] ps fails"
    }
    while {$high - $low > 0.1e-12} {
        set middle [expr {($low + $high) / 2}]
        if {[passes $middle $dataSlew $clockSlew $reference]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list [expr {$high * 1e12}] $reference
}

test state-hold-clocked {DFFHQNx2 hold_rising D fall at D 320 ps and CLK 320 ps: after one clock cycle the trial passes at the written value, and its own limit lies within max(5%, 2 ps) of it} -body {
    set written [table_value [library_table epsid_tt_0p70v.lib DFFHQNx2_ASAP7_75t_R D CLK hold_rising fall_constraint] 320 320]
    lassign [clocked::limit 320e-12 320e-12 500e-12 [expr {$written * 1e-12}] 20e-12] found reference
    lassign [clocked::trial [expr {$written * 1e-12}] 320e-12 320e-12] settled delay
    set pushout [expr {$delay / $reference}]
    list [expr {$settled && $pushout <= 1.1}] [expr {abs($found - $written) <= max(0.05 * abs($found), 2.0)}]
} -result {1 1}

# NAND2XP33 AT THE OPERATING POINT
# B high, A rises as a straight ramp from a run that starts at the DC
# operating point, Y drives an ideal capacitor, at a tenth of the point rule's
# shortest step and a window long enough for Y to settle
proc settled_transition {slew load} {
    set cell NAND2xp33_ASAP7_75t_R
    set vdd 0.40
    set settings [dict create kit asap7 corner tt vdd $vdd]
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    set context [epsid::flow::context $settings [dict create netlist $netlist structure [epsid::structure::analyse $netlist]]]
    set start 400e-12
    set ramp [epsid::trip::ramp $slew]
    set stop [expr {$start + $ramp + 2e-9}]
    set label "$cell A->Y fall B=1 from the operating point, slew [expr {$slew * 1e12}] ps load [expr {$load * 1e15}] fF"
    set deck [join [list [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        "vin_A A 0 [epsid::deck::pwl [list 0 0 $start 0 [expr {$start + $ramp}] $vdd]]" \
        "vin_B B 0 $vdd" "cload Y 0 $load" \
        ".control" "tran 0.15e-12 $stop" \
        "meas tran transition trig v(Y) val=[expr {0.9 * $vdd}] fall=1 targ v(Y) val=[expr {0.1 * $vdd}] fall=1" \
        "meas tran final find v(Y) at=[expr {$stop - 1e-12}]" ".endc" ".end"] \n]
    set result [lindex [epsid::runner::run settled [list [dict create deck $deck expect {transition final} label $label]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    if {[dict get $result values final] > 0.1 * $vdd} {
        error "Y does not settle: $label"
    }
    expr {[dict get $result values transition] * 1e12}
}

test state-nand2-settled {NAND2xp33 A to Y fall transition at TT 0.40 V, 232.2 ps and 0.288 fF, from the operating point, lies within max(5%, 2 ps) of the table} -body {
    set written [table_value [library_table epsid_tt_0p40v.lib NAND2xp33_ASAP7_75t_R Y A combinational fall_transition] 232.2 0.288]
    set measured [settled_transition 232.2e-12 0.288e-15]
    expr {abs($written - $measured) <= max(0.05 * $measured, 2.0)}
} -result 1

cleanupTests
