package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::structure
package require epsid::discovery
package require epsid::tables
package require epsid::history
package require epsid::trip
package require epsid::filekind
package require epsid::reference
package require epsid::liberty
package provide epsid::nldm 0.1

namespace eval epsid::nldm {
    # Slew index at TT and the nominal supply, scaled at every other corner
    # and supply by the reference ratio (slew_index)
    variable slews {5 10 20 40 80 160 320}
    # Kit load indices with 0.18 fF added in front, so that a fanout of one
    # smallest pin (0.32 fF on NAND2xp33) lies inside every table
    variable small_loads {0.18 0.72 1.44 2.88 5.76 11.52 23.04 46.08}
    variable large_loads {0.18 1.44 2.88 5.76 11.52 23.04 46.08 92.16}
    variable settle 100e-12             ;# before the ramp, nominal supply
    variable capacitance_slew 20        ;# nominal supply, scaled like the index
    # Screening points take the long window, with the stop time over this as
    # the largest step. Coarser steps move 10-90% transitions by most of the
    # 5% / 2 ps bound (measured in doc/method.md).
    variable steps_per_window 400
    # Every later point fits its window after the ramp to its expected delay
    # and transition, and its largest step to the transition (doc/method.md)
    variable tail_share 1.5
    variable step_share 0.05
    variable shortest_tail 20e-12       ;# nominal supply, scaled
    # Not scaled, because the bound's 2 ps is not
    variable shortest_step 1.5e-12
    variable initial {}
}

# Drives of x2 and up take the larger load index. A drive in the cell name may
# carry a fraction and letters (xp33, x2p67DC, x4f).
proc epsid::nldm::load_index {cell} {
    variable small_loads
    variable large_loads
    if {[regexp {x(\d+)(?:p\d+)?[A-Za-z]*_} $cell -> drive] && $drive >= 2} {
        return $large_loads
    }
    return $small_loads
}

# Input source lines
proc epsid::nldm::sources {inputs side input startLevel vdd start full} {
    set lines {}
    foreach pin $inputs {
        if {$pin eq $input} {
            set from [expr {$startLevel * $vdd}]
            set to [expr {(1 - $startLevel) * $vdd}]
            lappend lines "vin_$pin $pin 0 [epsid::deck::pwl [list 0 $from $start $from [expr {$start + $full}] $to]]"
        } else {
            lappend lines "vin_$pin $pin 0 [expr {[dict get $side $pin] * $vdd}]"
        }
    }
    join $lines \n
}

# .ic or .nodeset lines of the logic levels, cached per stimulus
proc epsid::nldm::initial_lines {context side input startLevel seeds {card .ic}} {
    variable initial
    set netlist [dict get $context netlist]
    set vector [dict replace $side $input $startLevel]
    set key [list [dict get $netlist cell] [dict get $netlist source] $vector $seeds [dict get $context vdd] $card]
    if {![dict exists $initial $key]} {
        set levels [epsid::structure::defined_levels $netlist [dict get $context structure] $vector $seeds]
        dict set initial $key [epsid::deck::initial $netlist $levels [dict get $context vdd] $card]
    }
    dict get $initial $key
}

# Starting state of a point. A stimulus with a history starts from the
# history's end state. Any other starts from the operating point, which the
# logic levels only guide, because under uic the devices' inner nodes start
# at 0 V and take charge from the stack nodes.
proc epsid::nldm::start_lines {context stimulus} {
    if {[dict exists $stimulus history]} {
        if {![dict exists $stimulus state]} {
            error "the history of [dict get $stimulus history label] has not run"
        }
        return [epsid::history::initial [dict get $stimulus state]]
    }
    if {[llength [dict get $context structure loops]] > 0} {
        error "[dict get $context netlist cell] has storage loops, so its points start from a history, which this stimulus lacks"
    }
    initial_lines $context [dict get $stimulus side] [dict get $stimulus input] [dict get $stimulus start] \
        [dict get $stimulus seeds] .nodeset
}

# History request of a sequential cell's stimulus, with its output loaded by
# the first load of the index
proc epsid::nldm::history_request {context model stimulus output} {
    set vector [dict replace [dict get $stimulus side] [dict get $stimulus input] [dict get $stimulus start]]
    set load [expr {[lindex [load_index [dict get $context netlist cell]] 0] * 1e-15}]
    epsid::history::request $context $model $vector [epsid::history::stored_before $model $stimulus $output] \
        [dict get $stimulus seeds] $load
}

# Fits the slowest grid point
proc epsid::nldm::window {context loadFf} {
    expr {[dict get $context scale] * (400e-12 + 40e-12 * $loadFf)}
}

# Settling before the ramp, window after it and largest step, in seconds.
# EXPECTED is the point's expected delay and transition in ps, or "" for the
# long window. A fitted window is never longer than the long one. Both keep
# the screening points' settling, because a shorter one moves delays
# (doc/method.md). FINER, where given, replaces the step by the one that the
# point's own transition asked for. A second simulation of a point scales the
# window by TAIL and the step by STEP.
proc epsid::nldm::timing {context slewPs loadFf expected {tailScale 1} {stepScale 1} {finer ""}} {
    variable settle
    variable steps_per_window
    variable tail_share
    variable step_share
    variable shortest_tail
    variable shortest_step
    set scale [dict get $context scale]
    set long [window $context $loadFf]
    set start [expr {$settle * $scale}]
    if {$expected eq ""} {
        set stop [expr {$start + [epsid::trip::ramp [expr {$slewPs * 1e-12}]] + $long}]
        set tail $long
        set step [expr {$stop / $steps_per_window}]
    } else {
        lassign $expected delay transition
        set transition [expr {max($transition, 0.0) * 1e-12}]
        set tail [expr {min($long, max($tail_share * (max($delay, 0.0) * 1e-12 + $transition), $shortest_tail * $scale))}]
        set stop [expr {$start + [epsid::trip::ramp [expr {$slewPs * 1e-12}]] + $tail}]
        set step [expr {max($step_share * $transition, $shortest_step)}]
    }
    if {$finer ne ""} {
        set step $finer
    }
    list $start [expr {$tail * $tailScale}] [expr {$step * $stepScale}]
}

proc epsid::nldm::point_job {context output stimulus slewPs loadFf {expected ""} {tailScale 1} {stepScale 1} {finer ""}} {
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set input [dict get $stimulus input]
    set full [epsid::trip::ramp [expr {$slewPs * 1e-12}]]
    lassign [timing $context $slewPs $loadFf $expected $tailScale $stepScale $finer] start tail step
    set stop [expr {$start + $full + $tail}]
    set rising [expr {[dict get $stimulus output_edge] eq "rise"}]
    set label "[dict get $netlist cell] $input->$output [dict get $stimulus output_edge] [epsid::deck::describe_side [dict get $stimulus side]] slew $slewPs ps load $loadFf fF"
    set deck [epsid::deck::render [epsid::deck::template delay] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [sources [dict get $context inputs] [dict get $stimulus side] $input [dict get $stimulus start] $vdd $start $full] \
        OUTPUT $output LOAD [epsid::util::format_number [expr {$loadFf * 1e-15}] 8] \
        IC [start_lines $context $stimulus] \
        STEP [epsid::util::format_number $step 6] STOP [epsid::util::format_number $stop 9] \
        HOLD [epsid::util::format_number [expr {$stop - $tail / 3.0}] 9] \
        FINAL [epsid::util::format_number [expr {$stop - $tail / 100.0}] 9] \
        INPUT $input HALF [epsid::trip::volts middle $vdd] START [epsid::util::format_number [expr {$start * 0.5}] 9] \
        INPUT_EDGE [dict get $stimulus input_edge] OUTPUT_EDGE [dict get $stimulus output_edge] \
        FIRST [epsid::trip::volts [expr {$rising ? "lower" : "upper"}] $vdd] \
        SECOND [epsid::trip::volts [expr {$rising ? "upper" : "lower"}] $vdd]]]
    # A fitted window may end mid-swing, and ngspice then prints no crossing
    set optional [expr {$expected eq "" ? {} : {delay transition}}]
    return [dict create deck $deck expect {delay transition final held} optional $optional label $label \
        rising $rising vdd $vdd step [epsid::util::format_number $step 6]]
}

# Delay and transition in ps. A point that did not settle, or lacks its
# crossing, is unsettled, which the table engine judges by its window.
proc epsid::nldm::point_value {job values} {
    set vdd [dict get $job vdd]
    set target [expr {[dict get $job rising] ? $vdd : 0.0}]
    foreach name {delay transition} {
        if {![dict exists $values $name]} {
            epsid::tables::unsettled "no $name measured in [dict get $job label]"
        }
    }
    foreach name {held final} {
        if {abs([dict get $values $name] - $target) > [epsid::trip::volts band $vdd]} {
            epsid::tables::unsettled "output does not settle at its rail ($name [format %.3f [dict get $values $name]] V) in [dict get $job label]"
        }
    }
    list [expr {[dict get $values delay] * 1e12}] [expr {[dict get $values transition] * 1e12}]
}

# A twentieth of the measured TRANSITION (ps), at least the shortest step,
# where the point ran with a step over a tenth of it, or over the shortest
# step where that is larger, else ""
proc epsid::nldm::finer_step {job transition} {
    variable step_share
    variable shortest_step
    set wanted [expr {max($step_share * $transition * 1e-12, $shortest_step)}]
    set limit [expr {max(2 * $step_share * $transition * 1e-12, $shortest_step)}]
    if {[dict get $job step] > $limit * 1.001} {
        return [epsid::util::format_number $wanted 6]
    }
    return ""
}

# DELAY TABLES
epsid::tables::kind nldm {
    quantities {delays transitions}
    job epsid::nldm::table_job
    accept epsid::nldm::accept
    name epsid::nldm::name
    seed 0
    fitted 1
    counters {}
}

# Slew index of the context's corner and supply, in ps
proc epsid::nldm::slew_index {context} {
    variable slews
    epsid::reference::slew_index $slews [dict get $context scale] $epsid::liberty::digits
}

# A sequential cell's stimuli carry the request of their history (MODEL is
# the cell's functional model). A stimulus whose request cannot be made fails
# its table.
proc epsid::nldm::new_table {context arc edge model} {
    set stimuli [lmap stimulus [dict get $arc stimuli] {
        expr {[dict get $stimulus output_edge] eq $edge ? $stimulus : [continue]}
    }]
    if {[llength $stimuli] == 0} {
        error "arc [dict get $arc related_pin]->[dict get $arc pin] of [dict get $context netlist cell] has no stimulus for a $edge output"
    }
    set failure ""
    if {[epsid::history::sequential $model]} {
        set stimuli [lmap stimulus $stimuli {
            if {[catch {history_request $context $model $stimulus [dict get $arc pin]} request]} {
                if {$failure eq ""} {
                    set failure $request
                }
                set stimulus
            } else {
                dict set stimulus history $request
            }
        }]
    }
    set table [epsid::tables::new nldm $context [epsid::discovery::arc_key $arc] $edge $stimuli \
        [slew_index $context] [load_index [dict get $context netlist cell]]]
    if {$failure ne ""} {
        dict set table state failed
        dict set table failure $failure
    }
    return $table
}

proc epsid::nldm::table_job {table index x y} {
    set key [list $index $x $y]
    set expected ""
    if {![epsid::tables::screening $table $key]} {
        set expected [epsid::tables::expected $table $index $x $y]
    }
    point_job [dict get $table context] [lindex [dict get $table key] 1] [lindex [dict get $table stimuli] $index] \
        $x $y $expected 1 1 [epsid::tables::finer $table $key]
}

# A point whose step was coarse for its own transition runs once more with
# the step it asks for
proc epsid::nldm::accept {table key job values} {
    set value [point_value $job $values]
    if {[epsid::tables::finer $table $key] eq ""} {
        set step [finer_step $job [lindex $value 1]]
        if {$step ne ""} {
            epsid::tables::coarse $step "step [dict get $job step] s is coarse for a transition of [format %.3f [lindex $value 1]] ps in [dict get $job label]"
        }
    }
    epsid::tables::store $table $key $value
}

proc epsid::nldm::name {table} {
    return "[epsid::discovery::describe_key [dict get $table key]] [dict get $table edge]"
}

# PIN CAPACITANCE
# Source charge over the ramp and the settling after it, divided by the swing.
# The largest over every side state and stored state is kept.
proc epsid::nldm::charge_job {context pin side startLevel seeds {write ""}} {
    variable settle
    variable capacitance_slew
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set slew [epsid::reference::slew_index [list $capacitance_slew] [dict get $context scale] $epsid::liberty::digits]
    set full [epsid::trip::ramp [expr {$slew * 1e-12}]]
    set start [expr {$settle * [dict get $context scale]}]
    set stop [expr {$start + $full + [window $context 0]}]
    set edge [expr {$startLevel ? "fall" : "rise"}]
    set label "[dict get $netlist cell] $pin $edge charge [epsid::deck::describe_side $side]"
    set writeLine ""
    if {$write ne ""} {
        set writeLine "wrdata $write i(vin_$pin)"
    }
    set deck [epsid::deck::render [epsid::deck::template charge] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [sources [dict get $context inputs] $side $pin $startLevel $vdd $start $full] \
        IC [initial_lines $context $side $pin $startLevel $seeds] PIN $pin \
        STEP [epsid::util::format_number [expr {$stop / 100.0}] 6] STOP [epsid::util::format_number $stop 9] \
        START [epsid::util::format_number [expr {$start * 0.5}] 9] WRITE $writeLine]]
    dict create deck $deck expect {charge} label $label edge $edge vdd $vdd
}

# The source current is negative while it charges the pin, so a rising ramp
# gives a negative integral.
proc epsid::nldm::capacitance_of {job values} {
    set charge [dict get $values charge]
    set sign [expr {[dict get $job edge] eq "rise" ? -1.0 : 1.0}]
    set farads [expr {$sign * $charge / [dict get $job vdd]}]
    if {$farads <= 0} {
        error "pin charge has the wrong sign ($charge C) in [dict get $job label]"
    }
    expr {$farads * 1e15}
}

# Charge decks of a cell
proc epsid::nldm::capacitance_jobs {context} {
    set inputs [dict get $context inputs]
    set jobs {}
    foreach pin $inputs {
        set side [lsearch -all -inline -not -exact $inputs $pin]
        for {set index 0} {$index < (1 << [llength $side])} {incr index} {
            set levels {}
            set position 0
            foreach other $side {
                dict set levels $other [expr {($index >> ([llength $side] - 1 - $position)) & 1}]
                incr position
            }
            foreach startLevel {0 1} {
                foreach state [epsid::discovery::variants $context [dict replace $levels $pin $startLevel]] {
                    lappend jobs [dict replace [charge_job $context $pin $levels $startLevel [dict get $state seeds]] pin $pin]
                }
            }
        }
    }
    return $jobs
}

proc epsid::nldm::capacitances {inputs jobs results} {
    set entries {}
    foreach job $jobs result $results {
        if {[dict exists $result failure]} {
            error "pin capacitance: [dict get $result failure]"
        }
        lappend entries [list [dict get $job pin] [dict get $job edge] [capacitance_of $job [dict get $result values]]]
    }
    largest $inputs $entries
}

# Largest per pin and edge
proc epsid::nldm::largest {inputs entries} {
    set table {}
    foreach entry $entries {
        lassign $entry pin edge value
        if {![dict exists $table $pin $edge] || $value > [dict get $table $pin $edge]} {
            dict set table $pin $edge $value
        }
    }
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $table $pin $edge]} {
                error "no $edge capacitance measured on pin $pin"
            }
        }
    }
    return $table
}

# STORED TABLES
proc epsid::nldm::to_json {cell tag vdd tables capacitances misses} {
    set pins {}
    dict for {pin edges} $capacitances {
        lappend pins $pin [epsid::util::json_number_dict $edges]
    }
    epsid::tables::to_json nldm $cell $tag $vdd $tables $misses \
        [list capacitances [epsid::util::json_object {*}$pins]]
}

# Problems as "FIELD: problem" texts
proc epsid::nldm::problems {discovery tables capacitances} {
    set found {}
    set inputs [dict get $discovery inputs]
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $capacitances $pin $edge]} {
                lappend found "capacitances: $pin has no $edge value"
                continue
            }
            set value [dict get $capacitances $pin $edge]
            if {![epsid::util::is_number $value] || $value <= 0} {
                lappend found "capacitances: $pin $edge is '$value', not a positive number"
            }
        }
    }
    foreach pin [dict keys $capacitances] {
        if {$pin ni $inputs} {
            lappend found "capacitances: $pin is not an input of the discovery file"
        }
    }

    # Tables against the arcs
    set expected {}
    foreach arc [dict get $discovery arcs] {
        foreach stimulus [dict get $arc stimuli] {
            dict set expected [epsid::discovery::arc_key $arc] [dict get $stimulus output_edge] 1
        }
    }
    dict for {key edges} $expected {
        foreach edge [dict keys $edges] {
            set name "tables: [epsid::discovery::describe_key $key] $edge"
            if {![dict exists $tables $key $edge]} {
                lappend found "$name is missing"
                continue
            }
            set table [dict get $tables $key $edge]
            if {[dict get $table state] ne "done"} {
                lappend found "$name is in state [dict get $table state], not done"
                continue
            }
            set axes {}
            foreach axis {xs ys} {
                set problem [epsid::util::index_problem [dict get $table $axis]]
                if {$problem ne ""} {
                    lappend axes "$name $axis $problem"
                }
            }
            if {[llength $axes] > 0} {
                lappend found {*}$axes
                continue
            }
            foreach quantity {delays transitions} {
                set problem [epsid::util::rows_problem [dict get $table $quantity] \
                    [llength [dict get $table xs]] [llength [dict get $table ys]]]
                if {$problem ne ""} {
                    lappend found "$name $quantity $problem"
                }
            }
        }
    }
    dict for {key edges} $tables {
        foreach edge [dict keys $edges] {
            if {![dict exists $expected $key $edge]} {
                lappend found "tables: [epsid::discovery::describe_key $key] $edge is not an arc and edge of the discovery file"
            }
        }
    }
    return $found
}

# Parse a stored nldm file
proc epsid::nldm::from_json {text} {
    set stored [epsid::tables::from_json nldm $text]
    if {![dict exists $stored data capacitances]} {
        error "nldm file has no 'capacitances'"
    }
    dict create tables [dict get $stored tables] capacitances [dict get $stored data capacitances] \
        miss [dict get $stored misses] made [dict get $stored made]
}

# STAGE FILE
proc epsid::nldm::file_text {fields made} {
    to_json [dict get $made cell] [dict get $made corner] [dict get $made vdd] [dict get $fields tables] \
        [dict get $fields capacitances] [dict get $fields miss]
}

# A file that lists misses leaves its cell out, so only its misses are read
proc epsid::nldm::file_problems {fields record settings} {
    set misses [dict get $fields miss]
    if {[catch {llength $misses}]} {
        return [list "misses: not a list"]
    }
    if {[llength $misses] > 0} {
        return {}
    }
    problems [dict get $record discovery] [dict get $fields tables] [dict get $fields capacitances]
}

epsid::filekind::declare nldm {
    file nldm_TAG.json conditions run fields {tables capacitances miss} read epsid::nldm::from_json
    write epsid::nldm::file_text check epsid::nldm::file_problems needs discovery
}
