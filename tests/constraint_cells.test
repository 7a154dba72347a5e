source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::constraint
package require epsid::pending

# Finding S2-2 of the design review on the cells themselves: a search at the
# first grid point, then one plain transient at each end of its final interval
# with the same sources, load and starting state, which prints the output's
# extremes, its last level and the delay from the triggering edge.

# Scenario and job of the arc's first stimulus at slews of 5 ps
proc search_of {cell type pin edge {stimulus 0} {guess 0.0} {step 25e-12}} {
    lassign [sim::discovered $cell] context result
    set model [epsid::history::model $result]
    foreach arc [dict get $result constraints] {
        if {[dict get $arc timing_type] eq $type && [dict get $arc pin] eq $pin} {
            set scenario [epsid::constraint::scenario $model $result $arc [lindex [dict get $arc stimuli] $stimulus] $edge]
            dict set scenario seeds [epsid::constraint::seeds_for $context $model $scenario]
            set scenario [sim::started $context $model $scenario]
            set job [epsid::constraint::search_job $context $scenario 5 5 $guess $step]
            set found [lindex [epsid::runner::run constraint_test [list $job]] 0]
            if {[dict exists $found failure]} {
                error [dict get $found failure]
            }
            epsid::constraint::search_value $job [dict get $found values] [epsid::runner::deck_path $job]
            return [list $context $scenario [dict get $found values]]
        }
    }
    error "$cell has no $type arc on $pin"
}

# One trial at an offset: the output's highest and lowest level after the
# settle time, its level at the end, and the time of its last 50% crossing
# after the triggering edge of the scenario's first transition
proc trial {context scenario offset {slews {5 5}}} {
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set times [epsid::constraint::timing $context $scenario $slews]
    set output [dict get $scenario output]
    set base [dict get $times base]
    set first [expr {$base + max(0, -$offset)}]
    set second [expr {$base + max(0, $offset)}]
    set stop [expr {max($first, $second) + [dict get $times half1] + [dict get $times tail]}]
    set measures [list "meas tran high max v($output) from=[dict get $times settle] to=[expr {$stop - 1e-12}]" \
        "meas tran low min v($output) from=[dict get $times settle] to=[expr {$stop - 1e-12}]" \
        "meas tran final find v($output) at=[expr {$stop - 1e-12}]"]
    set trigger 0
    set direction rise
    if {[llength [dict get $scenario transitions]] > 0} {
        lassign [lindex [dict get $scenario transitions] 0] event level
        set trigger [expr {$event == 1 ? $first : $second}]
        set direction [expr {$level ? "rise" : "fall"}]
        lappend measures "meas tran crossing when v($output)=[expr {$vdd / 2}] $direction=last"
    }
    set label "[dict get $netlist cell] [dict get $scenario type] trial at [format %.3f [expr {$offset * 1e12}]] ps"
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES ".param xoff=[epsid::util::format_number $offset 9]\n[epsid::constraint::sources [dict get $context inputs] $scenario $times $vdd]" \
        LOADS "cload $output 0 [epsid::util::format_number [expr {[lindex [epsid::nldm::load_index [dict get $netlist cell]] 0] * 1e-15}] 8]" \
        IC [epsid::history::initial [dict get $scenario state]] \
        STEP 0.5e-12 STOP [epsid::util::format_number $stop 9] MEASURES [join $measures \n]]]
    # from the operating point with the history's state held, as in the search
    if {[regsub -line {^(tran \S+ \S+) uic$} $deck {\1} deck] != 1} {
        error "the transient template has no tran line with uic"
    }
    set expect [expr {$trigger > 0 ? {high low final crossing} : {high low final}}]
    set result [lindex [epsid::runner::run constraint_test [list [dict create deck $deck expect $expect label $label]]] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    set values [dict get $result values]
    if {$trigger > 0} {
        dict set values delay [expr {[dict get $values crossing] - $trigger}]
    }
    return $values
}

# The trial of a search that runs at its guess, as the search's own log prints it
proc judged {context scenario offset} {
    set job [epsid::constraint::search_job $context $scenario 5 5 $offset 1e-12]
    set path [epsid::runner::deck_path $job]
    set out [file rootname $path].out
    file delete $out
    exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh [file join $sim::out runs slot1] $path $out
    set text [epsid::util::read_file $out]
    if {![regexp -line "^trial 1: offset (\\S+) pass (\\d)" $text -> at pass]} {
        error "no second trial in $out"
    }
    list [format %.3f [expr {$at * 1e12}]] $pass
}

# A case whose check misses stands in signoff/pending as method:case:NAME, and
# a listed case must still miss
proc listed {name} {
    lassign [epsid::pending::parse [file join $::epsid_root signoff pending]] rows problems
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
    expr {[lsearch -exact -index 1 $rows method:case:$name] >= 0}
}

test s2-2-icg {ICGx1: where ENA falls just short of the setup written, GCLK starts a pulse that falls back, and that trial fails, or the miss is listed} -body {
    lassign [search_of ICGx1_ASAP7_75t_R setup_rising ENA fall] context scenario values
    set band [expr {0.1 * 0.7}]
    # bisect between the two ends for an offset whose pulse falls back
    set lower [dict get $values lower]
    set upper [dict get $values upper]
    set runt ""
    for {set step 0} {$step < 12 && $runt eq ""} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        set found [trial $context $scenario $middle]
        if {[dict get $found final] > $band} {
            set lower $middle
        } elseif {[dict get $found high] > $band} {
            set runt $middle
        } else {
            set upper $middle
        }
    }
    set long [trial $context $scenario [dict get $values upper]]
    set passes [lindex [judged $context $scenario $runt] 1]
    if {$passes} {
        puts "s2-2-icg: the search's trial passes at [format %.3f [expr {$runt * 1e12}]] ps, where a runt of [format %.4f [dict get [trial $context $scenario $runt] high]] V falls back"
    }
    list [llength [dict get $scenario transitions]] [expr {$runt ne ""}] [expr {$passes == [listed s2-2-icg]}] \
        [expr {[dict get $long high] < $band}] [expr {[dict get $long final] < $band}]
} -result {0 1 1 1 1}

test s2-2-dhl {DHLx1: the D rise setup is timed from D; just short of it Q starts to rise and falls back, at it Q rises within 10% of the relaxed D-to-Q delay} -body {
    lassign [search_of DHLx1_ASAP7_75t_R setup_falling D rise] context scenario values
    set short [trial $context $scenario [dict get $values lower]]
    set long [trial $context $scenario [dict get $values upper]]
    set reference [dict get $values reference1]
    list [dict get $scenario events] [dict get $scenario transitions] \
        [expr {[dict get $short high] > 0.07}] [expr {[dict get $short final] < 0.07}] \
        [expr {[dict get $long final] > 0.63}] [expr {[dict get $long delay] <= 1.1 * $reference}]
} -result {{{D 1} {CLK 0}} {{1 1}} 1 1 1 1}

# A search whose bisection came to an offset of -5e-18 s put the clock's and
# D's ramp corners that far apart, and ngspice stopped with "Timestep too
# small" at both solver settings. Offsets are now whole femtoseconds, so a
# guess of -5e-18 s runs at 0, where the two ramps meet exactly.
test constraint-coincident-edges {SDFHx1 D fall hold under SE=0 SI=1 at 5 ps slews: a trial at -5e-18 s runs at 0 and the search converges} -body {
    lassign [search_of SDFHx1_ASAP7_75t_R hold_rising D fall 1 -5e-18 12.5e-12] context scenario values
    set job [epsid::constraint::search_job $context $scenario 5 5 -5e-18 12.5e-12]
    set log [exec sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh [file join $sim::out runs slot1] [epsid::runner::deck_path $job]]
    regexp -line {^trial 1: offset (\S+) } $log -> second
    list [dict get $scenario start] [dict get $values status] $second
} -result {{SE 0 SI 1 D 1 CLK 0} 0 0}

# EPSID's side of the two arcs that signoff's arcs check fails in the release
# library (left out and listed in signoff/pending): a plain transient at the
# written value and at the value plus 2 ps, where signoff finds the cell failing.
proc scenario_of {cell type pin edge stimulus} {
    lassign [sim::discovered $cell] context result
    set model [epsid::history::model $result]
    foreach arc [dict get $result constraints] {
        if {[dict get $arc timing_type] eq $type && [dict get $arc pin] eq $pin} {
            set scenario [epsid::constraint::scenario $model $result $arc [lindex [dict get $arc stimuli] $stimulus] $edge]
            dict set scenario seeds [epsid::constraint::seeds_for $context $model $scenario]
            return [list $context [sim::started $context $model $scenario]]
        }
    }
    error "$cell has no $type arc on $pin"
}

# Until 47dd8e5 the trial kept QN within 10% of 0 at both offsets, where
# signoff's run saw it move at 35.59 ps. With the inner stack nodes started at
# their rail, QN leaves the band at both, as in signoff's run.
test release-removal-setn {DFFASRHQNx1 SETN removal at CLK 40 ps and SETN 5 ps: QN leaves 10% of 0 at 33.59 and 35.59 ps} -body {
    lassign [scenario_of DFFASRHQNx1_ASAP7_75t_R removal_rising SETN rise 0] context scenario
    set found {}
    foreach offset {33.59e-12 35.59e-12} {
        set values [trial $context $scenario $offset {40 5}]
        lappend found [expr {[dict get $values high] < 0.07 && [dict get $values final] < 0.07}]
    }
    list [dict get $scenario events] $found
} -result {{{CLK 1} {SETN 1}} {0 0}}

# Until the searches started from a clocked history, the trial put the
# push-out at 16.41 ps at 3.5%, where signoff's run failed. From the history's
# state it lies past the 10% limit, as in signoff's run.
test release-hold-sdfh {SDFHx1 D fall hold under SE=0 SI=0 at CLK 110 ps and D 40 ps: QN falls, later than 1.1 times its relaxed delay, at 16.41 ps} -body {
    lassign [scenario_of SDFHx1_ASAP7_75t_R hold_rising D fall 0] context scenario
    set times [epsid::constraint::timing $context $scenario {110 40}]
    set relaxed [trial $context $scenario [dict get $times xmax] {110 40}]
    set shifted [trial $context $scenario 16.41e-12 {110 40}]
    list [dict get $scenario start] [expr {[dict get $shifted final] < 0.07}] \
        [expr {[dict get $shifted delay] <= 1.1 * [dict get $relaxed delay]}] \
        [format %.1f [expr {100 * ([dict get $shifted delay] / [dict get $relaxed delay] - 1)}]]
} -result {{SE 0 SI 0 D 1 CLK 0} 1 0 88.7}

cleanupTests
