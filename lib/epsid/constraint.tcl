package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::history
package require epsid::discovery
package require epsid::nldm
package require epsid::tables
package require epsid::trip
package require epsid::timing
package require epsid::filekind
package require epsid::reference
package require epsid::liberty
package provide epsid::constraint 0.1

# CONSTRAINT ARCS
# A search bisects the offset between two input edges, or a pulse length,
# inside one ngspice process (templates/constraint.sp.tpl).
namespace eval epsid::constraint {
    # constrained (index_1) by related (index_2), at TT and the nominal
    # supply, and scaled like the NLDM slew index elsewhere
    variable slews {5 40 320}

    # Nominal-supply times, scaled
    variable unit 100e-12               ;# search range and tail
    variable settle 50e-12

    # The resolution is 1% of the delay, at least 0.5 ps. A search whose output
    # stays still has no delay of its own and takes DFFHQNx2's clock to QN delay
    # at the smallest load instead (50 ps at the nominal supply, scaled).
    variable floor 0.5e-12
    variable still_reference 50e-12
    variable trials 40
    # Largest step of every trial, as a share of the unit. A coarser one
    # moves the push-out, and with it the limit (doc/method.md).
    variable step_share 0.01
    # After the relaxed trial, the tail as a share of its delay
    variable delay_tail_share 3.0
}

# SCENARIOS
# A scenario is one stimulus of an arc for one constrained edge. Its two events
# are in their relaxed order, and the offset x runs from the first to the
# second. Returns "" where the stimulus cannot measure the edge (a clock pulse
# that moves no output).
proc epsid::constraint::scenario {model discovery arc stimulus edge} {
    set type [dict get $arc timing_type]
    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set first [lindex [dict get $stimulus steps] 0]
    foreach name [list $pin $related] {
        if {![dict exists $first $name]} {
            error "the stimulus of $type $related->$pin has no level for $name"
        }
    }
    set side [dict remove $first $pin $related]
    set rising [expr {$edge eq "rise"}]
    set pulse 0
    set check [epsid::timing::check $type]
    set closing [expr {[epsid::timing::edge $type] eq "rising"}]
    switch -- [list $check [epsid::timing::event $type]] {
        {setup data} - {hold data} {
            set start [dict merge $side [dict create $pin [expr {!$rising}] $related [expr {!$closing}]]]
            set clockEvent [list $related $closing]
            set events [expr {$check eq "setup" ? [list [list $pin $rising] $clockEvent] : [list $clockEvent [list $pin $rising]]}]
        }
        {setup release} - {hold release} {
            set active [dict get $first $pin]
            if {$rising != !$active} { return "" }
            set start [dict merge $side [dict create $pin $active $related [expr {!$closing}]]]
            set clockEvent [list $related $closing]
            set release [list $pin [expr {!$active}]]
            set events [expr {$check eq "setup" ? [list $release $clockEvent] : [list $clockEvent $release]}]
        }
        {non_seq_setup release} - {non_seq_hold release} {
            set active [dict get $first $pin]
            set relatedActive [dict get $first $related]
            if {$rising != !$active} { return "" }
            if {$closing != !$relatedActive} {
                error "$type $related->$pin: the stimulus releases $related on the other edge"
            }
            set start $first
            set mine [list $pin [expr {!$active}]]
            set theirs [list $related [expr {!$relatedActive}]]
            set events [expr {$check eq "non_seq_setup" ? [list $mine $theirs] : [list $theirs $mine]}]
        }
        {pulse_width pulse} {
            set level [expr {!$rising}]
            if {$pin ni [dict get $discovery clock_pins] && [dict get $first $pin] != $level} {
                return ""
            }
            set start [dict merge $side [dict create $pin $level]]
            set events [list [list $pin [expr {!$level}]] [list $pin $level]]
            set pulse 1
        }
        default {
            error "no trial for timing type '$type'"
        }
    }

    # Judge the first output that moves. Where none does, the first output is
    # judged to stay still.
    set chosen ""
    foreach candidate {{0 1} {1 0}} {
        lassign [epsid::history::trace $model $start $events $candidate] rows
        set initial [epsid::history::step $model $start $start $candidate]
        foreach output [dict get $model outputs] {
            set levels [lmap row $rows {dict get $row $output}]
            if {[llength [lsort -unique $levels]] > 1} {
                set chosen [list $initial $output $levels]
                break
            }
        }
        if {$chosen ne ""} { break }
    }
    if {$chosen eq ""} {
        if {$pulse} { return "" }
        set initial [epsid::history::step $model $start $start {0 1}]
        set output [lindex [dict get $model outputs] 0]
        lassign [epsid::history::trace $model $start $events $initial] rows
        set chosen [list $initial $output [lmap row $rows {dict get $row $output}]]
    }
    lassign $chosen initial output levels
    lassign $levels l0 l1 l2
    set transitions {}
    if {$l1 != $l0} { lappend transitions [list 1 $l1] }
    if {$l2 != $l1} { lappend transitions [list 2 $l2] }
    dict create type $type pin $pin related $related edge $edge start $start events $events \
        pulse $pulse stored $initial output $output level0 $l0 transitions $transitions \
        seeds [dict get $stimulus seeds]
}

# Seeds showing the stored state
proc epsid::constraint::seeds_for {context model scenario} {
    set start [dict get $scenario start]
    set wanted [epsid::history::outputs $model $start [dict get $scenario stored]]
    foreach variant [epsid::discovery::variants $context $start] {
        set levels [epsid::discovery::settled $context $start [dict get $variant seeds]]
        set shown 1
        dict for {output level} $wanted {
            if {![dict exists $levels $output] || [dict get $levels $output] != $level} {
                set shown 0
                break
            }
        }
        if {$shown} {
            return [dict get $variant seeds]
        }
    }
    error "no storage state of [dict get $context netlist cell] under [epsid::deck::describe_side $start] shows [epsid::deck::describe_side $wanted]"
}

# A search starts from the state that a history leaves at the start vector,
# with the output loaded as in the search
proc epsid::constraint::history_request {context model scenario} {
    set load [expr {[lindex [epsid::nldm::load_index [dict get $context netlist cell]] 0] * 1e-15}]
    epsid::history::request $context $model [dict get $scenario start] [dict get $scenario stored] \
        [dict get $scenario seeds] $load
}

# SEARCH DECKS
proc epsid::constraint::timing {context scenario slews} {
    variable unit
    variable settle
    set scale [dict get $context scale]
    set scaledUnit [expr {$unit * $scale}]
    lassign $slews first second
    set half1 [expr {[epsid::trip::ramp [expr {$first * 1e-12}]] * [epsid::trip::share middle]}]
    set half2 [expr {[epsid::trip::ramp [expr {$second * 1e-12}]] * [epsid::trip::share middle]}]
    set base [expr {$settle * $scale + max($half1, $half2)}]
    if {[dict get $scenario pulse]} {
        set xmin 0.0
        set xmax [expr {2 * $scaledUnit + 2 * $half1}]
    } else {
        set xmax [expr {$scaledUnit + $half1 + $half2}]
        set xmin [expr {-$xmax}]
    }
    dict create unit $scaledUnit half1 $half1 half2 $half2 base $base xmin $xmin xmax $xmax \
        tail [expr {2 * $scaledUnit}] settle [expr {0.5 * $settle * $scale}]
}

# Slew of each event
proc epsid::constraint::event_slews {scenario constrained related} {
    if {[dict get $scenario pulse]} {
        return [list $constrained $constrained]
    }
    lmap event [dict get $scenario events] {
        expr {[lindex $event 0] eq [dict get $scenario pin] ? $constrained : $related}
    }
}

# The deck parameter xoff moves the 50% points of the event ramps. A pulse has
# both edges on one pin and is xoff wide at 50%.
proc epsid::constraint::sources {inputs scenario times vdd} {
    set start [dict get $scenario start]
    set base [epsid::util::format_number [dict get $times base] 9]
    set lines {}
    if {[dict get $scenario pulse]} {
        set pin [lindex [dict get $scenario events] 0 0]
        set from [expr {[dict get $start $pin] * $vdd}]
        set to [expr {(1 - [dict get $start $pin]) * $vdd}]
        set ramp [epsid::util::format_number [expr {2 * [dict get $times half1]}] 9]
        set begin "($base-[epsid::util::format_number [dict get $times half1] 9])"
        # Below a full ramp the pulse is a triangle of the same 50% width.
        set rise "min($ramp,($ramp+xoff)/2)"
        set fall "max(xoff,$rise+1e-15)"
        set peak "($from+($to-$from)*min(1,($ramp+xoff)/(2*$ramp)))"
        set pulseLine "vin_$pin $pin 0 pwl(0 $from {$begin} $from {$begin+$rise} {$peak} {$begin+$fall} {$peak} {$begin+xoff+$ramp} $from)"
    }
    foreach pin $inputs {
        if {[dict get $scenario pulse] && $pin eq [lindex [dict get $scenario events] 0 0]} {
            lappend lines $pulseLine
            continue
        }
        set position [lsearch -exact -index 0 [dict get $scenario events] $pin]
        set level [dict get $start $pin]
        if {$position < 0} {
            lappend lines "vin_$pin $pin 0 [expr {$level * $vdd}]"
            continue
        }
        set to [lindex [dict get $scenario events] $position 1]
        set half [epsid::util::format_number [dict get $times half[expr {$position + 1}]] 9]
        set centre [expr {$position == 0 ? "($base+max(0,-xoff))" : "($base+max(0,xoff))"}]
        lappend lines "vin_$pin $pin 0 pwl(0 [expr {$level * $vdd}] {$centre-$half} [expr {$level * $vdd}] {$centre+$half} [expr {$to * $vdd}])"
    }
    join $lines \n
}

# Search block placeholders
proc epsid::constraint::search_values {scenario times vdd guess step} {
    variable floor
    variable still_reference
    variable trials
    variable step_share
    variable delay_tail_share
    set transitions [dict get $scenario transitions]
    set levels [list [dict get $scenario level0] 0 0]
    set triggers {1 1}
    set index 0
    foreach transition $transitions {
        lassign $transition trigger level
        lset levels [expr {$index + 1}] $level
        lset triggers $index $trigger
        incr index
    }
    set xmin [dict get $times xmin]
    set xmax [dict get $times xmax]
    set scale [expr {[dict get $times unit] / $epsid::constraint::unit}]
    dict create VDD $vdd BASE [epsid::util::format_number [dict get $times base] 9] PULSE [dict get $scenario pulse] \
        HALF1 [epsid::util::format_number [dict get $times half1] 9] HALF2 [epsid::util::format_number [dict get $times half2] 9] \
        LEVEL0 [lindex $levels 0] LEVEL1 [lindex $levels 1] LEVEL2 [lindex $levels 2] \
        COUNT [llength $transitions] TRIGGER1 [lindex $triggers 0] TRIGGER2 [lindex $triggers 1] \
        XMIN [epsid::util::format_number $xmin 9] XMAX [epsid::util::format_number $xmax 9] \
        GUESS [epsid::util::format_number [expr {min(max($guess, $xmin), $xmax)}] 9] STEP0 [epsid::util::format_number $step 9] \
        FLOOR [epsid::util::format_number $floor 6] STILL_REFERENCE [epsid::util::format_number [expr {$still_reference * $scale}] 6] \
        TAIL [epsid::util::format_number [dict get $times tail] 9] SETTLE [epsid::util::format_number [dict get $times settle] 9] \
        LIMIT $trials LARGEST_STEP [epsid::util::format_number [expr {$step_share * [dict get $times unit]}] 6] \
        TAIL_SHARE $delay_tail_share \
        MIDDLE [epsid::trip::share middle] BAND [epsid::trip::share band]
}

# Also rendered by tests
proc epsid::constraint::render {header sources output load ic values} {
    epsid::deck::render [epsid::deck::template constraint] [dict merge $values [dict create \
        HEADER $header SOURCES $sources OUTPUT $output LOAD $load IC $ic]]
}

# Guess and step in seconds
proc epsid::constraint::search_job {context scenario constrained related guess step} {
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set times [timing $context $scenario [event_slews $scenario $constrained $related]]
    set load [lindex [epsid::nldm::load_index [dict get $netlist cell]] 0]
    set label "[dict get $netlist cell] [dict get $scenario type] [dict get $scenario related]->[dict get $scenario pin] [dict get $scenario edge] [epsid::deck::describe_side [dict get $scenario start]] slews $constrained $related ps"
    if {![dict exists $scenario state]} {
        error "the history of [dict get $scenario history label] has not run: $label"
    }
    set deck [render [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        [sources [dict get $context inputs] $scenario $times $vdd] [dict get $scenario output] \
        [epsid::util::format_number [expr {$load * 1e-15}] 8] [epsid::history::initial [dict get $scenario state]] \
        [search_values $scenario $times $vdd $guess $step]]
    dict create deck $deck expect {status lower upper resolution reference1 reference2 trials} label $label \
        xmin [dict get $times xmin] xmax [dict get $times xmax]
}

# Smallest passing offset in ps
proc epsid::constraint::search_value {job values {path ""}} {
    set status [dict get $values status]
    set where [dict get $job label]
    if {$path ne ""} {
        append where " ($path)"
    }
    switch -- [expr {int($status)}] {
        0 {}
        1 { error "the trial at the relaxed offset [format %.1f [expr {[dict get $job xmax] * 1e12}]] ps fails, so no offset passes: $where" }
        2 { error "the trial at the smallest offset of the range, [format %.1f [expr {[dict get $job xmin] * 1e12}]] ps, passes, so the limit lies outside the range: $where" }
        3 { error "the search stopped at its limit of [expr {int([dict get $values trials])}] trials: $where" }
        default { error "the search ended with status $status: $where" }
    }
    set lower [dict get $values lower]
    set upper [dict get $values upper]
    set resolution [dict get $values resolution]
    if {!($lower < $upper) || $upper - $lower > $resolution * 1.001 || $resolution <= 0} {
        error "the search returned the interval $lower to $upper s at resolution $resolution s: $where"
    }
    expr {$upper * 1e12}
}

# TABLES
# xs is the constrained pin's slew and ys the related pin's, {0} for a pulse
# width. The middle point is searched first to give the others a guess.
epsid::tables::kind constraint {
    quantities {values}
    job epsid::constraint::table_job
    accept epsid::constraint::accept
    name epsid::constraint::name
    seed 1
    fitted 0
    counters {searches trials}
}

proc epsid::constraint::new_table {context model discovery arc edge} {
    variable slews
    set index [epsid::reference::slew_index $slews [dict get $context scale] $epsid::liberty::digits]
    set scenarios {}
    foreach stimulus [dict get $arc stimuli] {
        set scenario [scenario $model $discovery $arc $stimulus $edge]
        if {$scenario eq ""} { continue }
        dict set scenario seeds [seeds_for $context $model $scenario]
        dict set scenario history [history_request $context $model $scenario]
        lappend scenarios $scenario
    }
    if {[llength $scenarios] == 0} {
        return ""
    }
    set pulse [dict get [lindex $scenarios 0] pulse]
    epsid::tables::new constraint $context [epsid::discovery::arc_key $arc] $edge $scenarios \
        $index [expr {$pulse ? {0} : $index}]
}

# Grid of one stimulus
proc epsid::constraint::scenario_grid {table index} {
    set rows {}
    foreach x [dict get $table xs] {
        set row {}
        foreach y [dict get $table ys] {
            set key [list $index $x $y]
            if {![dict exists $table values $key]} { return "" }
            lappend row [lindex [dict get $table values $key] 0]
        }
        lappend rows $row
    }
    return $rows
}

# Starting guess as {seconds how}. A line guess comes from the full grid or
# from two neighbours on one axis, a nearest guess from the closest known
# point. Returns "" when no point is known.
proc epsid::constraint::estimate {table index point} {
    lassign $point x y
    set grid [scenario_grid $table $index]
    if {$grid ne ""} {
        return [list [expr {[epsid::tables::interpolate [dict get $table xs] [dict get $table ys] $grid $x $y] * 1e-12}] line]
    }
    set known {}
    dict for {key value} [dict get $table values] {
        if {[lindex $key 0] == $index} {
            lappend known [list [lindex $key 1] [lindex $key 2] [lindex $value 0]]
        }
    }
    foreach axis {0 1} {
        set fixed [expr {1 - $axis}]
        set here [lindex $point $axis]
        set below ""
        set above ""
        foreach item $known {
            if {[lindex $item $fixed] != [lindex $point $fixed]} { continue }
            set at [lindex $item $axis]
            if {$at < $here && ($below eq "" || $at > [lindex $below $axis])} { set below $item }
            if {$at > $here && ($above eq "" || $at < [lindex $above $axis])} { set above $item }
        }
        if {$below ne "" && $above ne ""} {
            set share [expr {($here - [lindex $below $axis]) / double([lindex $above $axis] - [lindex $below $axis])}]
            return [list [expr {((1 - $share) * [lindex $below 2] + $share * [lindex $above 2]) * 1e-12}] line]
        }
    }
    set best ""
    foreach item $known {
        lassign $item knownX knownY value
        set distance [expr {abs(log(double($knownX) / $x)) + ($y > 0 ? abs(log(double($knownY) / $y)) : 0)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $value]
        }
    }
    if {$best eq ""} { return "" }
    list [expr {[lindex $best 1] * 1e-12}] nearest
}

# First step by guess quality
proc epsid::constraint::table_job {table index x y} {
    variable unit
    set context [dict get $table context]
    set scaledUnit [expr {$unit * [dict get $context scale]}]
    set scenario [lindex [dict get $table stimuli] $index]
    lassign [estimate $table $index [list $x $y]] guess how
    switch -- $how {
        line { set step [expr {$scaledUnit / 50}] }
        nearest { set step [expr {$scaledUnit / 8}] }
        default {
            set guess [expr {[dict get $scenario pulse] ? $scaledUnit / 2 + [epsid::trip::ramp [expr {$x * 1e-12}]] : 0.0}]
            set step [expr {$scaledUnit / 4}]
        }
    }
    search_job $context $scenario $x \
        [expr {[dict get $scenario pulse] ? $x : $y}] $guess $step
}

# Deck path on failure only
proc epsid::constraint::accept {table key job values} {
    if {[catch {search_value $job $values} value]} {
        error "$value ([epsid::runner::deck_path $job])"
    }
    set table [epsid::tables::store $table $key [list $value]]
    dict incr table searches
    dict incr table trials [expr {int([dict get $values trials])}]
    return $table
}

proc epsid::constraint::name {table} {
    return "[epsid::discovery::describe_key [dict get $table key]] [dict get $table edge]_constraint"
}

# Constraint tables of a cell
proc epsid::constraint::cell_tables {context discovery} {
    if {[llength [dict get $discovery constraints]] == 0} {
        return {}
    }
    set model [epsid::history::model $discovery]
    set tables {}
    foreach arc [dict get $discovery constraints] {
        foreach edge {rise fall} {
            set table [new_table $context $model $discovery $arc $edge]
            if {$table ne ""} {
                lappend tables $table
            }
        }
    }
    return $tables
}

# Problems as "FIELD problem" texts. Only a pulse width must be positive.
proc epsid::constraint::problems {table} {
    set pulse [expr {[epsid::timing::check [lindex [dict get $table key] 2]] eq "pulse_width"}]
    set found {}
    set problem [epsid::util::index_problem [dict get $table xs]]
    if {$problem ne ""} {
        lappend found "xs $problem"
    }
    if {$pulse} {
        if {[dict get $table ys] ne "0"} {
            lappend found "ys holds '[dict get $table ys]', not the 0 of a pulse width table"
        }
    } else {
        set problem [epsid::util::index_problem [dict get $table ys]]
        if {$problem ne ""} {
            lappend found "ys $problem"
        }
    }
    if {[llength $found] > 0} {
        return $found
    }
    set problem [epsid::util::rows_problem [dict get $table values] [llength [dict get $table xs]] \
        [llength [dict get $table ys]] $pulse]
    if {$problem ne ""} {
        lappend found "values $problem"
    }
    return $found
}

# STORED TABLES
# LISTED holds the keys of the arcs that the misses name
proc epsid::constraint::to_json {cell tag vdd tables misses listed} {
    set keys [lmap key $listed {epsid::util::json_strings $key}]
    epsid::tables::to_json constraint $cell $tag $vdd $tables $misses [list listed [epsid::util::json_array $keys]]
}

proc epsid::constraint::from_json {text} {
    set stored [epsid::tables::from_json constraint $text]
    if {![dict exists $stored data listed]} {
        error "constraint file has no 'listed'"
    }
    dict create constraints [dict get $stored tables] constraint_misses [dict get $stored misses] \
        constraint_listed [dict get $stored data listed] made [dict get $stored made]
}

# STAGE FILE
proc epsid::constraint::file_text {fields made} {
    to_json [dict get $made cell] [dict get $made corner] [dict get $made vdd] [dict get $fields constraints] \
        [dict get $fields constraint_misses] [dict get $fields constraint_listed]
}

proc epsid::constraint::file_problems {fields record settings} {
    set arcs {}
    foreach arc [dict get $record discovery constraints] {
        lappend arcs [epsid::discovery::arc_key $arc]
    }
    set found {}
    foreach field {constraint_misses constraint_listed} {
        if {[catch {llength [dict get $fields $field]}]} {
            lappend found "$field: not a list"
        }
    }
    if {![epsid::util::is_dict [dict get $fields constraints]]} {
        lappend found "tables: not a dictionary"
    }
    if {[llength $found] > 0} {
        return $found
    }
    foreach key [dict get $fields constraint_listed] {
        if {$key ni $arcs} {
            lappend found "listed: '$key' is not a constraint arc of the discovery file"
        }
    }
    dict for {key edges} [dict get $fields constraints] {
        if {$key ni $arcs} {
            lappend found "tables: [epsid::discovery::describe_key $key] is not a constraint arc of the discovery file"
            continue
        }
        dict for {edge table} $edges {
            if {$edge ni {rise fall}} {
                lappend found "tables: [epsid::discovery::describe_key $key] has the edge '$edge'"
                continue
            }
            if {[dict get $table state] ne "done"} { continue }
            foreach problem [problems $table] {
                lappend found "tables: [name $table] $problem"
            }
        }
    }
    return $found
}

# Only the cells of --constrain read their file, and a missing one leaves
# their constraint arcs out
proc epsid::constraint::wanted {settings cell} {
    expr {$cell in [dict get $settings constrain]}
}

proc epsid::constraint::absent {record text} {
    if {[llength [dict get $record discovery constraints]] > 0} {
        dict set record constraint_misses [list $text]
    }
    return $record
}

epsid::filekind::declare constraints {
    file constraints_TAG.json conditions run fields {constraints constraint_misses constraint_listed}
    read epsid::constraint::from_json write epsid::constraint::file_text check epsid::constraint::file_problems
    wanted epsid::constraint::wanted absent epsid::constraint::absent needs discovery
}
