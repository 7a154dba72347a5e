package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::structure
package require epsid::interp
package require epsid::discovery
package provide epsid::nldm 0.1

namespace eval epsid::nldm {
    variable slews {5 10 20 40 80 160 320}
    # the kit's load indices, each with 0.18 fF in front so that a fanout of one
    # smallest pin (0.32 fF on NAND2xp33) lies inside every table
    variable small_loads {0.18 0.72 1.44 2.88 5.76 11.52 23.04 46.08}
    variable large_loads {0.18 1.44 2.88 5.76 11.52 23.04 46.08 92.16}
    variable limit 12
    variable bound_percent 5.0
    variable bound_ps 2.0
    variable settle 100e-12
    variable capacitance_slew 20
    # The print step, and so the largest step, is this fraction of a delay
    # deck's window, because coarser steps move 10-90% transitions by most of
    # the 5% / 2 ps bound (measured in doc/method.md).
    variable steps_per_window 400
    variable initial {}
}

# Load index by the drive strength in the cell's name (x2 and up take the larger one)
proc epsid::nldm::load_index {cell} {
    variable small_loads
    variable large_loads
    if {[regexp {x(\d+)(?:p\d+)?(?:[A-Z]+)?_} $cell -> drive] && $drive >= 2} {
        return $large_loads
    }
    return $small_loads
}

# Input sources: side inputs constant, the related input ramps once at start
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

# The switch-level settling behind these lines is the same for every point of a
# stimulus, so it is done once per stimulus and supply.
proc epsid::nldm::initial_lines {context side input startLevel seeds} {
    variable initial
    set netlist [dict get $context netlist]
    set vector [dict replace $side $input $startLevel]
    set key [list [dict get $netlist cell] [dict get $netlist source] $vector $seeds [dict get $context vdd]]
    if {![dict exists $initial $key]} {
        set levels [epsid::structure::defined_levels $netlist [dict get $context structure] $vector $seeds]
        dict set initial $key [epsid::deck::initial $netlist $levels [dict get $context vdd]]
    }
    dict get $initial $key
}

# Window after the input ramp, long enough for the slowest point of the grid
proc epsid::nldm::window {context loadFf} {
    expr {[dict get $context scale] * (400e-12 + 40e-12 * $loadFf)}
}

proc epsid::nldm::point_job {context output stimulus slewPs loadFf} {
    variable settle
    variable steps_per_window
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set input [dict get $stimulus input]
    set full [expr {$slewPs * 1e-12 / 0.8}]
    set start [expr {$settle * [dict get $context scale]}]
    set tail [window $context $loadFf]
    set stop [expr {$start + $full + $tail}]
    set rising [expr {[dict get $stimulus output_edge] eq "rise"}]
    set label "[dict get $netlist cell] $input->$output [dict get $stimulus output_edge] [epsid::deck::describe_side [dict get $stimulus side]] slew $slewPs ps load $loadFf fF"
    set deck [epsid::deck::render [epsid::deck::template delay] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
        SOURCES [sources [dict get $context inputs] [dict get $stimulus side] $input [dict get $stimulus start] $vdd $start $full] \
        OUTPUT $output LOAD [epsid::util::fmt [expr {$loadFf * 1e-15}] 8] \
        IC [initial_lines $context [dict get $stimulus side] $input [dict get $stimulus start] [dict get $stimulus seeds]] \
        STEP [epsid::util::fmt [expr {$stop / $steps_per_window}] 6] STOP [epsid::util::fmt $stop 9] \
        HOLD [epsid::util::fmt [expr {$stop - $tail / 3.0}] 9] \
        FINAL [epsid::util::fmt [expr {$stop - $tail / 100.0}] 9] \
        INPUT $input HALF [expr {$vdd / 2.0}] START [epsid::util::fmt [expr {$start * 0.5}] 9] \
        INPUT_EDGE [dict get $stimulus input_edge] OUTPUT_EDGE [dict get $stimulus output_edge] \
        FIRST [expr {$rising ? 0.1 * $vdd : 0.9 * $vdd}] SECOND [expr {$rising ? 0.9 * $vdd : 0.1 * $vdd}]]]
    return [dict create deck $deck expect {delay transition final held} label $label \
        rising $rising vdd $vdd]
}

# Delay and transition in ps; the output must settle within 10% of its rail and stay
proc epsid::nldm::point_value {job values} {
    set vdd [dict get $job vdd]
    set target [expr {[dict get $job rising] ? $vdd : 0.0}]
    foreach name {held final} {
        if {abs([dict get $values $name] - $target) > 0.1 * $vdd} {
            error "output does not settle at its rail ($name [format %.3f [dict get $values $name]] V) in [dict get $job label]"
        }
    }
    list [expr {[dict get $values delay] * 1e12}] [expr {[dict get $values transition] * 1e12}]
}

# Slowest side state: largest delay, with its own transition. Ties keep the first.
proc epsid::nldm::slowest {pairs} {
    if {[llength $pairs] == 0} {
        error "no side state to choose from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

proc epsid::nldm::bound {value} {
    variable bound_percent
    variable bound_ps
    expr {max(abs($value) * $bound_percent / 100.0, $bound_ps)}
}

# Worst miss among centres: list {ratio i j quantity} or empty when every centre
# is within half of the bound. Ties keep the first cell.
proc epsid::nldm::worst_centre {xs ys delays transitions centres} {
    set worst {}
    set count 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            lassign [dict get $centres [list $i $j]] delay transition
            foreach quantity {delay transition} table [list $delays $transitions] simulated [list $delay $transition] {
                set estimate [epsid::interp::bilinear $xs $ys $table $x $y]
                set ratio [expr {abs($estimate - $simulated) / [bound $simulated]}]
                if {$ratio > 0.5 && ($worst eq "" || $ratio > [lindex $worst 0])} {
                    set worst [list $ratio $i $j $quantity]
                }
            }
        }
    }
    return $worst
}

proc epsid::nldm::midpoint {axis i} {
    expr {([lindex $axis $i] + [lindex $axis [expr {$i + 1}]]) / 2.0}
}

# TABLES
# One table per arc and output edge, refined in rounds shared by every table so
# that each round is one batch for the runner.
proc epsid::nldm::new_table {context arc edge} {
    set stimuli [lmap stimulus [dict get $arc stimuli] {
        expr {[dict get $stimulus output_edge] eq $edge ? $stimulus : [continue]}
    }]
    if {[llength $stimuli] == 0} {
        error "arc [dict get $arc related_pin]->[dict get $arc pin] of [dict get $context netlist cell] has no stimulus for a $edge output"
    }
    variable slews
    dict create context $context key [epsid::discovery::arc_key $arc] pin [dict get $arc pin] edge $edge \
        stimuli $stimuli xs $slews ys [load_index [dict get $context netlist cell]] values {} \
        state [expr {[llength $stimuli] > 1 ? "screen" : "fill"}] \
        probe {} worst {} failure "" fallbacks 0
}

proc epsid::nldm::grid_points {table} {
    set points {}
    foreach x [dict get $table xs] {
        foreach y [dict get $table ys] {
            lappend points [list $x $y]
        }
    }
    return $points
}

proc epsid::nldm::centre_points {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set points {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            lappend points [list [midpoint $xs $i] [midpoint $ys $j]]
        }
    }
    return $points
}

# Grid points at which every side state is simulated before the fill: the four
# corners and one inside point
proc epsid::nldm::screen_points {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set points {}
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        foreach y [list [lindex $ys 0] [lindex $ys end]] {
            lappend points [list $x $y]
        }
    }
    lappend points [list [lindex $xs [expr {[llength $xs] / 2}]] [lindex $ys [expr {[llength $ys] / 2}]]]
}

# The side state with the largest delay at each screening point, ties to the
# first. Values are {stimulus index -> point -> {delay transition}}.
proc epsid::nldm::contenders {values points count} {
    set kept {}
    foreach point $points {
        set slowest ""
        for {set index 0} {$index < $count} {incr index} {
            set delay [lindex [dict get $values $index $point] 0]
            if {$slowest eq "" || $delay > $slowest} {
                set slowest $delay
                set chosen $index
            }
        }
        if {$chosen ni $kept} {
            lappend kept $chosen
        }
    }
    lsort -integer $kept
}

proc epsid::nldm::needed {table} {
    switch -- [dict get $table state] {
        screen { set points [screen_points $table] }
        fill { set points [grid_points $table] }
        centres { set points [centre_points $table] }
        probe {
            lassign [dict get $table probe] i j
            set xs [dict get $table xs]
            set ys [dict get $table ys]
            set points [list [list [midpoint $xs $i] [lindex $ys $j]] [list [lindex $xs $i] [midpoint $ys $j]]]
        }
        default { return {} }
    }
    set requests {}
    set index 0
    foreach stimulus [dict get $table stimuli] {
        foreach point $points {
            set key [list $index {*}$point]
            if {![dict exists $table values $key]} {
                lappend requests $key
            }
        }
        incr index
    }
    return $requests
}

proc epsid::nldm::value_at {table x y} {
    set pairs {}
    for {set index 0} {$index < [llength [dict get $table stimuli]]} {incr index} {
        lappend pairs [dict get $table values [list $index $x $y]]
    }
    slowest $pairs
}

proc epsid::nldm::grids {table} {
    set delays {}
    set transitions {}
    foreach x [dict get $table xs] {
        set delayRow {}
        set transitionRow {}
        foreach y [dict get $table ys] {
            lassign [value_at $table $x $y] delay transition
            lappend delayRow $delay
            lappend transitionRow $transition
        }
        lappend delays $delayRow
        lappend transitions $transitionRow
    }
    list $delays $transitions
}

proc epsid::nldm::advance {table} {
    variable limit
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    switch -- [dict get $table state] {
        screen {
            set points [screen_points $table]
            set count [llength [dict get $table stimuli]]
            set byStimulus {}
            for {set index 0} {$index < $count} {incr index} {
                foreach point $points {
                    dict set byStimulus $index $point [dict get $table values [list $index {*}$point]]
                }
            }
            set kept [contenders $byStimulus $points $count]
            set values {}
            set position 0
            foreach index $kept {
                foreach point $points {
                    dict set values [list $position {*}$point] [dict get $byStimulus $index $point]
                }
                incr position
            }
            dict set table stimuli [lmap index $kept {lindex [dict get $table stimuli] $index}]
            dict set table values $values
            dict set table state fill
        }
        fill {
            dict set table state centres
        }
        centres {
            lassign [grids $table] delays transitions
            set centres {}
            for {set i 0} {$i < [llength $xs] - 1} {incr i} {
                for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                    dict set centres [list $i $j] [value_at $table [midpoint $xs $i] [midpoint $ys $j]]
                }
            }
            set worst [worst_centre $xs $ys $delays $transitions $centres]
            dict set table worst $worst
            if {$worst eq ""} {
                dict set table state done
            } else {
                dict set table probe [lrange $worst 1 2]
                dict set table state probe
            }
        }
        probe {
            lassign [dict get $table probe] i j
            set quantity [expr {[lindex [dict get $table worst] 3] eq "delay" ? 0 : 1}]
            set xm [midpoint $xs $i]
            set ym [midpoint $ys $j]
            set alongX [lindex [value_at $table $xm [lindex $ys $j]] $quantity]
            set alongY [lindex [value_at $table [lindex $xs $i] $ym] $quantity]
            set lineX [expr {([lindex [value_at $table [lindex $xs $i] [lindex $ys $j]] $quantity] +
                              [lindex [value_at $table [lindex $xs [expr {$i + 1}]] [lindex $ys $j]] $quantity]) / 2.0}]
            set lineY [expr {([lindex [value_at $table [lindex $xs $i] [lindex $ys $j]] $quantity] +
                              [lindex [value_at $table [lindex $xs $i] [lindex $ys [expr {$j + 1}]]] $quantity]) / 2.0}]
            set table [split_cell $table $i $j $lineX $alongX $lineY $alongY $limit]
        }
    }
    return $table
}

# A probed cell gets a new index value on the axis whose midpoint misses the
# line between its ends more, on both where neither misses by a quarter of the
# bound. Past LIMIT values an axis keeps its old index and the table fails.
proc epsid::nldm::split_cell {table i j lineX alongX lineY alongY limit} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set errorX [expr {abs($lineX - $alongX) / [bound $alongX]}]
    set errorY [expr {abs($lineY - $alongY) / [bound $alongY]}]
    set insertX [expr {$errorX >= $errorY || max($errorX, $errorY) < 0.25}]
    set insertY [expr {$errorY > $errorX || max($errorX, $errorY) < 0.25}]
    if {$insertX} { dict set table xs [lsort -real [linsert $xs end [midpoint $xs $i]]] }
    if {$insertY} { dict set table ys [lsort -real [linsert $ys end [midpoint $ys $j]]] }
    if {[llength [dict get $table xs]] > $limit || [llength [dict get $table ys]] > $limit} {
        dict set table xs $xs
        dict set table ys $ys
        dict set table state failed
    } else {
        dict set table state fill
    }
    return $table
}

# A point whose deck fails, or whose output does not settle, fails its table
# with the reason. No value is ever put in its place.
proc epsid::nldm::fill_tables {tables} {
    epsid::runner::rounds nldm $tables epsid::nldm::requests epsid::nldm::accept epsid::nldm::advance
}

proc epsid::nldm::requests {table} {
    set pairs {}
    foreach key [needed $table] {
        lassign $key index x y
        lappend pairs $key [point_job [dict get $table context] [dict get $table pin] [lindex [dict get $table stimuli] $index] $x $y]
    }
    return $pairs
}

proc epsid::nldm::accept {table key job values} {
    dict set table values $key [point_value $job $values]
}

# Text of a table that is left out, or "" for a finished one
proc epsid::nldm::miss {table} {
    set name "[epsid::discovery::describe_key [dict get $table key]] [dict get $table edge]"
    if {[dict get $table state] eq "done"} {
        return ""
    }
    if {[dict get $table failure] ne ""} {
        return "$name: [dict get $table failure]"
    }
    set worst [dict get $table worst]
    return "$name: centre misses by [format %.2f [lindex $worst 0]] of the bound after [llength [dict get $table xs]] x [llength [dict get $table ys]] points"
}

# PIN CAPACITANCE
# Charge drawn from the input source over a full ramp and the settling after it,
# divided by the swing, in every side state and stored state. The largest is kept.
proc epsid::nldm::charge_job {context pin side startLevel seeds {write ""}} {
    variable settle
    variable capacitance_slew
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set full [expr {$capacitance_slew * 1e-12 / 0.8}]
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
        STEP [epsid::util::fmt [expr {$stop / 100.0}] 6] STOP [epsid::util::fmt $stop 9] \
        START [epsid::util::fmt [expr {$start * 0.5}] 9] WRITE $writeLine]]
    dict create deck $deck expect {charge} label $label edge $edge vdd $vdd
}

# Capacitance in fF from the measured source charge. The source current is
# negative while it charges the pin, so a rising ramp gives a negative integral.
proc epsid::nldm::capacitance_of {job values} {
    set charge [dict get $values charge]
    set sign [expr {[dict get $job edge] eq "rise" ? -1.0 : 1.0}]
    set farads [expr {$sign * $charge / [dict get $job vdd]}]
    if {$farads <= 0} {
        error "pin charge has the wrong sign ($charge C) in [dict get $job label]"
    }
    expr {$farads * 1e15}
}

# Every charge deck of a cell: each pin, side state, start level and stored state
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

# Capacitances of a cell from its charge jobs and their results; a failed deck fails the cell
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

# Largest capacitance of each pin and edge over entries {pin edge fF}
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
# A finished table keeps what the Liberty writer and the report need
proc epsid::nldm::finish {table} {
    if {[catch {grids $table} found]} {
        set found {{} {}}
    }
    lassign $found delays transitions
    set worst [dict get $table worst]
    dict create key [dict get $table key] edge [dict get $table edge] state [dict get $table state] \
        xs [dict get $table xs] ys [dict get $table ys] delays $delays transitions $transitions \
        worst_ratio [expr {$worst eq "" ? 0 : [lindex $worst 0]}] \
        points [dict size [dict get $table values]] fallbacks [dict get $table fallbacks] \
        failure [dict get $table failure]
}

proc epsid::nldm::to_json {cell tag vdd tables capacitances misses} {
    set items {}
    dict for {key edges} $tables {
        dict for {edge table} $edges {
            lassign $key related pin type sense when
            set pairs {}
            foreach name {related_pin pin timing_type timing_sense when} value [list $related $pin $type $sense $when] {
                lappend pairs $name [epsid::util::json_string $value]
            }
            foreach name {edge state failure} {
                lappend pairs $name [epsid::util::json_string [dict get $table $name]]
            }
            foreach name {xs ys} {
                lappend pairs $name [epsid::util::json_numbers [dict get $table $name]]
            }
            foreach name {delays transitions} {
                lappend pairs $name [epsid::util::json_array [lmap row [dict get $table $name] {epsid::util::json_numbers $row}]]
            }
            foreach name {worst_ratio points fallbacks} {
                lappend pairs $name [epsid::util::json_number [dict get $table $name]]
            }
            lappend items [epsid::util::json_object {*}$pairs]
        }
    }
    set pins {}
    dict for {pin edges} $capacitances {
        lappend pins $pin [epsid::util::json_number_dict $edges]
    }
    epsid::util::json_object cell [epsid::util::json_string $cell] corner [epsid::util::json_string $tag] \
        vdd [epsid::util::json_number $vdd] capacitances [epsid::util::json_object {*}$pins] \
        misses [epsid::util::json_strings $misses] tables [epsid::util::json_array $items]
}

# What is wrong with the tables and capacitances of a cell that is to be
# written, as "FIELD: problem" texts. Every input has both capacitances, every
# arc and output edge with a stimulus has a finished table, and nothing else
# stands in them.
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

# Tables (arc key -> edge -> table), capacitances and misses of a stored file,
# with the cell, corner and supply that it was made for
proc epsid::nldm::from_json {text} {
    set data [json::json2dict $text]
    foreach name {cell corner vdd capacitances misses tables} {
        if {![dict exists $data $name]} {
            error "table file has no '$name'"
        }
    }
    set tables {}
    foreach item [dict get $data tables] {
        set table {}
        foreach name {related_pin pin timing_type timing_sense when edge state failure xs ys delays transitions worst_ratio points fallbacks} {
            if {![dict exists $item $name]} {
                error "a table of [dict get $data cell] has no '$name'"
            }
        }
        set key [lmap name {related_pin pin timing_type timing_sense when} {dict get $item $name}]
        dict set table key $key
        foreach name {edge state xs ys delays transitions worst_ratio points fallbacks failure} {
            dict set table $name [dict get $item $name]
        }
        dict set tables $key [dict get $item edge] $table
    }
    dict create tables $tables capacitances [dict get $data capacitances] miss [dict get $data misses] \
        made [dict create cell [dict get $data cell] corner [dict get $data corner] vdd [dict get $data vdd]]
}
