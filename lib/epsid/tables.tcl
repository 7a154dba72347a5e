package require epsid::util
package require epsid::runner
package require epsid::interp
package require epsid::discovery
package require epsid::history
package provide epsid::tables 0.1

# TABLE ENGINE
# A table holds one arc and edge over two index axes, for every stimulus that
# may set them, as {stimulus index, x, y} -> quantities. A kind gives:
#   quantities  values of a point, the first one picks the stimulus
#   job         table index x y -> runner job
#   accept      table key job values -> table with the value stored
#   name        table -> text that names it in a miss
#   seed        1 to simulate the middle point before any other
#   fitted      1 where a point after screening sets its own window
#   counters    whole numbers that accept adds to and the stored table keeps
namespace eval epsid::tables {
    variable kinds {}
    variable limit 12
    variable bound_percent 5.0
    variable bound_ps 2.0
    variable index_digits 5             ;# as epsid::liberty::digits
}

proc epsid::tables::kind {name definition} {
    variable kinds
    foreach field {quantities job accept name seed fitted counters} {
        if {![dict exists $definition $field]} {
            error "table kind $name has no $field"
        }
    }
    dict set kinds $name $definition
}

proc epsid::tables::kind_field {table field} {
    variable kinds
    set kind [dict get $table kind]
    if {![dict exists $kinds $kind]} {
        error "unknown table kind '$kind'"
    }
    dict get $kinds $kind $field
}

proc epsid::tables::new {kind context key edge stimuli xs ys} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "unknown table kind '$kind'"
    }
    set table [dict create kind $kind context $context key $key edge $edge stimuli $stimuli \
        xs $xs ys $ys values {} state seed probe {} worst {} failure "" fallbacks 0 reruns 0 long {} fine {}]
    foreach counter [dict get $kinds $kind counters] {
        dict set table $counter 0
    }
    if {![dict get $kinds $kind seed]} {
        dict set table state [after_seed $table]
    }
    return $table
}

# A fitted kind screens one stimulus too, so that its corners and middle run
# first with the long window.
proc epsid::tables::after_seed {table} {
    if {[flat $table]} {
        return fill
    }
    expr {[llength [dict get $table stimuli]] > 1 || [kind_field $table fitted] ? "screen" : "fill"}
}

# REFINEMENT RULE
# A centre may miss its interpolated value by half the bound, which is 5% of
# the value and at least 2 ps.
proc epsid::tables::bound {value} {
    variable bound_percent
    variable bound_ps
    expr {max(abs($value) * $bound_percent / 100.0, $bound_ps)}
}

# Centre of an interval of an index, to the significant digits that the
# Liberty writer writes, so that the point simulated is the point written.
# Where rounding would not fall strictly inside, the centre stays unrounded.
proc epsid::tables::midpoint {axis i} {
    variable index_digits
    set low [lindex $axis $i]
    set high [lindex $axis [expr {$i + 1}]]
    set middle [expr {($low + $high) / 2.0}]
    set rounded [expr {double([format %.*g $index_digits $middle])}]
    expr {$rounded > $low && $rounded < $high ? $rounded : $middle}
}

# One y value (pulse width)
proc epsid::tables::flat {table} {
    expr {[llength [dict get $table ys]] == 1}
}

proc epsid::tables::interpolate {xs ys rows x y} {
    if {[llength $ys] == 1} {
        set column [lmap row $rows {lindex $row 0}]
        return [epsid::interp::bilinear $xs {0 1} [lmap value $column {list $value $value}] $x 0]
    }
    epsid::interp::bilinear $xs $ys $rows $x $y
}

# GRID POINTS
proc epsid::tables::grid_points {table} {
    set points {}
    foreach x [dict get $table xs] {
        foreach y [dict get $table ys] {
            lappend points [list $x $y]
        }
    }
    return $points
}

proc epsid::tables::middle_point {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    list [lindex $xs [expr {[llength $xs] / 2}]] [lindex $ys [expr {[llength $ys] / 2}]]
}

# Corners and middle
proc epsid::tables::screen_points {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set points {}
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        foreach y [list [lindex $ys 0] [lindex $ys end]] {
            lappend points [list $x $y]
        }
    }
    lappend points [middle_point $table]
}

proc epsid::tables::centre_points {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set points {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        if {[flat $table]} {
            lappend points [list [midpoint $xs $i] [lindex $ys 0]]
            continue
        }
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            lappend points [list [midpoint $xs $i] [midpoint $ys $j]]
        }
    }
    return $points
}

proc epsid::tables::probe_points {table} {
    lassign [dict get $table probe] i j
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    list [list [midpoint $xs $i] [lindex $ys $j]] [list [lindex $xs $i] [midpoint $ys $j]]
}

# Missing keys {index x y}
proc epsid::tables::needed {table} {
    switch -- [dict get $table state] {
        seed { set points [list [middle_point $table]] }
        screen { set points [screen_points $table] }
        fill { set points [grid_points $table] }
        centres { set points [centre_points $table] }
        probe { set points [probe_points $table] }
        default { return {} }
    }
    set keys {}
    for {set index 0} {$index < [llength [dict get $table stimuli]]} {incr index} {
        foreach point $points {
            set key [list $index {*}$point]
            if {![dict exists $table values $key]} {
                lappend keys $key
            }
        }
    }
    return $keys
}

# POINT WINDOWS
# Seed and screening points, and every point of a kind that does not fit its
# windows, run with the long window. So does a point whose fitted window
# missed once.
proc epsid::tables::screening {table key} {
    expr {![kind_field $table fitted] || [dict get $table state] in {seed screen}
          || [dict exists $table long $key]}
}

# Simulated coordinates at and below VALUE, nearest first, and those at and
# above it
proc epsid::tables::around {coordinates value} {
    set below [lsort -real -decreasing [lmap coordinate $coordinates {
        expr {$coordinate <= $value ? $coordinate : [continue]}
    }]]
    set above [lsort -real [lmap coordinate $coordinates {
        expr {$coordinate >= $value ? $coordinate : [continue]}
    }]]
    list $below $above
}

# A box of no width on an axis is read along the other one.
proc epsid::tables::box_value {known x0 x1 y0 y1 x y} {
    set corners {}
    foreach point [list [list $x0 $y0] [list $x0 $y1] [list $x1 $y0] [list $x1 $y1]] {
        if {![dict exists $known $point]} {
            return ""
        }
        lappend corners [dict get $known $point]
    }
    set xs [list $x0 [expr {$x1 > $x0 ? $x1 : $x0 + 1.0}]]
    set ys [list $y0 [expr {$y1 > $y0 ? $y1 : $y0 + 1.0}]]
    lassign $corners lowLow lowHigh highLow highHigh
    lmap a $lowLow b $lowHigh c $highLow d $highHigh {
        epsid::interp::bilinear $xs $ys [list [list $a $b] [list $c $d]] $x $y
    }
}

# Expected quantities of stimulus INDEX at x y: bilinear over the nearest box
# of simulated points that holds the point. A box reaches past the k-th
# nearest coordinate on no side, for the smallest k that gives one, and where
# several boxes of that reach exist each quantity takes its largest value.
# Returns "" when no simulated box holds the point.
proc epsid::tables::expected {table index x y} {
    set known {}
    dict for {key value} [dict get $table values] {
        if {[lindex $key 0] == $index} {
            dict set known [lrange $key 1 2] $value
        }
    }
    lassign [around [lsort -unique [lmap point [dict keys $known] {lindex $point 0}]] $x] lefts rights
    lassign [around [lsort -unique [lmap point [dict keys $known] {lindex $point 1}]] $y] lows highs
    set most [expr {max([llength $lefts], [llength $rights], [llength $lows], [llength $highs])}]
    for {set reach 0} {$reach < $most} {incr reach} {
        set best ""
        for {set i 0} {$i <= min($reach, [llength $lefts] - 1)} {incr i} {
            for {set j 0} {$j <= min($reach, [llength $rights] - 1)} {incr j} {
                for {set k 0} {$k <= min($reach, [llength $lows] - 1)} {incr k} {
                    for {set l 0} {$l <= min($reach, [llength $highs] - 1)} {incr l} {
                        if {max($i, $j, $k, $l) < $reach} { continue }
                        set values [box_value $known [lindex $lefts $i] [lindex $rights $j] \
                            [lindex $lows $k] [lindex $highs $l] $x $y]
                        if {$values eq ""} { continue }
                        set best [expr {$best eq "" ? $values : [lmap old $best new $values {expr {max($old, $new)}}]}]
                    }
                }
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    return ""
}

# POINT VALUES
proc epsid::tables::slowest {lists} {
    if {[llength $lists] == 0} {
        error "no stimulus to choose from"
    }
    set best [lindex $lists 0]
    foreach item [lrange $lists 1 end] {
        if {[lindex $item 0] > [lindex $best 0]} {
            set best $item
        }
    }
    return $best
}

proc epsid::tables::value_at {table x y} {
    set lists {}
    for {set index 0} {$index < [llength [dict get $table stimuli]]} {incr index} {
        if {![dict exists $table values [list $index $x $y]]} {
            error "stimulus $index has no value at $x $y"
        }
        lappend lists [dict get $table values [list $index $x $y]]
    }
    slowest $lists
}

# One grid a quantity, rows over xs
proc epsid::tables::grids {table} {
    set count [llength [kind_field $table quantities]]
    set grids [lrepeat $count {}]
    foreach x [dict get $table xs] {
        set rows [lrepeat $count {}]
        foreach y [dict get $table ys] {
            set quantity 0
            foreach value [value_at $table $x $y] {
                lset rows $quantity [linsert [lindex $rows $quantity] end $value]
                incr quantity
            }
        }
        for {set quantity 0} {$quantity < $count} {incr quantity} {
            lset grids $quantity [linsert [lindex $grids $quantity] end [lindex $rows $quantity]]
        }
    }
    return $grids
}

proc epsid::tables::store {table key values} {
    dict set table values $key $values
}

# STIMULUS SCREENING
proc epsid::tables::contenders {values points count} {
    set kept {}
    foreach point $points {
        set slowest ""
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex [dict get $values $index $point] 0]
            if {$slowest eq "" || $value > $slowest} {
                set slowest $value
                set chosen $index
            }
        }
        if {$chosen ni $kept} {
            lappend kept $chosen
        }
    }
    lsort -integer $kept
}

# Renumber the kept stimuli
proc epsid::tables::screen {table} {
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
        dict for {key value} [dict get $table values] {
            if {[lindex $key 0] == $index} {
                dict set values [lreplace $key 0 0 $position] $value
            }
        }
        incr position
    }
    dict set table stimuli [lmap index $kept {lindex [dict get $table stimuli] $index}]
    dict set table values $values
}

# CENTRES
# Worst centre as {ratio i j quantity}, the ratio being the miss over the
# bound, or "" when every centre lies within half a bound
proc epsid::tables::worst_centre {table} {
    set xs [dict get $table xs]
    set ys [dict get $table ys]
    set grids [grids $table]
    set columns [expr {[flat $table] ? 1 : [llength $ys] - 1}]
    set worst ""
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set x [midpoint $xs $i]
            set y [expr {[flat $table] ? [lindex $ys 0] : [midpoint $ys $j]}]
            set simulated [value_at $table $x $y]
            set quantity 0
            foreach grid $grids value $simulated {
                set estimate [interpolate $xs $ys $grid $x $y]
                set ratio [expr {abs($estimate - $value) / [bound $value]}]
                if {$ratio > 0.5 && ($worst eq "" || $ratio > [lindex $worst 0])} {
                    set worst [list $ratio $i $j $quantity]
                }
                incr quantity
            }
        }
    }
    return $worst
}

# A probed cell gets a new index value on the axis whose midpoint misses the
# line between its ends more, or on both where neither misses by a quarter of
# the bound. Past the limit both axes keep their old index and the table fails.
proc epsid::tables::split_cell {table i j lineX alongX lineY alongY} {
    variable limit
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

# STATES
# seed (middle point), screen (corners and middle, every stimulus), fill,
# centres, then probe and fill again until done or failed
proc epsid::tables::advance {table} {
    variable limit
    set xs [dict get $table xs]
    set ys [dict get $table ys]

    # A state moves on only once every point it asked for has its value
    if {[dict get $table state] ni {done failed} && [llength [needed $table]] > 0} {
        return $table
    }
    switch -- [dict get $table state] {
        seed {
            dict set table state [after_seed $table]
        }
        screen {
            set table [screen $table]
            dict set table state fill
        }
        fill {
            dict set table state centres
        }
        centres {
            set worst [worst_centre $table]
            dict set table worst $worst
            if {$worst eq ""} {
                dict set table state done
            } elseif {[flat $table]} {
                # Centre joins the grid
                set i [lindex $worst 1]
                if {[llength $xs] + 1 > $limit} {
                    dict set table state failed
                } else {
                    dict set table xs [lsort -real [linsert $xs end [midpoint $xs $i]]]
                    dict set table state fill
                }
            } else {
                dict set table probe [lrange $worst 1 2]
                dict set table state probe
            }
        }
        probe {
            lassign [dict get $table probe] i j
            set quantity [lindex [dict get $table worst] 3]
            set x0 [lindex $xs $i]
            set y0 [lindex $ys $j]
            set corner [lindex [value_at $table $x0 $y0] $quantity]
            set lineX [expr {($corner + [lindex [value_at $table [lindex $xs [expr {$i + 1}]] $y0] $quantity]) / 2.0}]
            set lineY [expr {($corner + [lindex [value_at $table $x0 [lindex $ys [expr {$j + 1}]]] $quantity]) / 2.0}]
            set alongX [lindex [value_at $table [midpoint $xs $i] $y0] $quantity]
            set alongY [lindex [value_at $table $x0 [midpoint $ys $j]] $quantity]
            set table [split_cell $table $i $j $lineX $alongX $lineY $alongY]
        }
    }
    return $table
}

# REFINEMENT ROUNDS
proc epsid::tables::fill {stage tables} {
    set tables [histories $tables]
    epsid::runner::rounds $stage $tables epsid::tables::requests epsid::tables::accept epsid::tables::advance
}

# A stimulus that carries a history request takes the history's end state as
# its starting state, before the first round. Histories of every table run in
# one batch. A state that its history does not reach fails the table, and no
# point of it runs.
proc epsid::tables::histories {tables} {
    set items {}
    set owners {}
    set position 0
    foreach table $tables {
        set index 0
        foreach stimulus [dict get $table stimuli] {
            if {[dict exists $stimulus history] && ![dict exists $stimulus state]} {
                lappend items [list [dict get $table context] [dict get $stimulus history]]
                lappend owners [list $position $index]
            }
            incr index
        }
        incr position
    }
    foreach owner $owners result [epsid::history::run history $items] {
        lassign $owner position index
        set table [lindex $tables $position]
        set stimuli [dict get $table stimuli]
        set stimulus [lindex $stimuli $index]
        if {[dict exists $result failure]} {
            if {[dict get $table failure] eq ""} {
                dict set table failure "the history of [dict get $stimulus history label] does not reach its state, [dict get $result failure]"
            }
            dict set table state failed
        } else {
            lset stimuli $index [dict replace $stimulus state [dict get $result state]]
            dict set table stimuli $stimuli
        }
        lset tables $position $table
    }
    return $tables
}

proc epsid::tables::requests {table} {
    set job [kind_field $table job]
    set pairs {}
    foreach key [needed $table] {
        lappend pairs $key [{*}$job $table {*}$key]
    }
    return $pairs
}

# A kind's accept throws the error code EPSID UNSETTLED for a point whose
# output did not settle or lacks a measurement. A fitted window then gets one
# more run with the long window, and a long window fails the table. The code
# EPSID COARSE STEP asks for one more run of the point with the largest step
# STEP, in the window it had.
proc epsid::tables::accept {table key job values} {
    if {![catch {{*}[kind_field $table accept] $table $key $job $values} accepted options]} {
        return $accepted
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] eq {EPSID COARSE} && [llength $code] == 3 && [finer $table $key] eq ""} {
        dict set table fine $key [lindex $code 2]
        dict incr table reruns
        return $table
    }
    if {$code ne {EPSID UNSETTLED} || [screening $table $key]} {
        return -options $options $accepted
    }
    dict set table long $key 1
    dict incr table reruns
    return $table
}

proc epsid::tables::unsettled {message} {
    return -code error -errorcode {EPSID UNSETTLED} $message
}

proc epsid::tables::coarse {step message} {
    return -code error -errorcode [list EPSID COARSE $step] $message
}

# Step a point asked for after a coarse run, else ""
proc epsid::tables::finer {table key} {
    if {[dict exists $table fine $key]} {
        return [dict get $table fine $key]
    }
    return ""
}

# FINISHED TABLES
proc epsid::tables::name {table} {
    {*}[kind_field $table name] $table
}

# Failure of a table, "" when done. A table that ran out of index values has
# no failure text of its own, so its worst centre is named instead.
proc epsid::tables::failure {table} {
    set failure [dict get $table failure]
    if {$failure ne "" || [dict get $table state] eq "done"} {
        return $failure
    }
    set worst [dict get $table worst]
    if {$worst eq ""} {
        return "left open in state [dict get $table state]"
    }
    return "centre misses by [format %.2f [lindex $worst 0]] of the bound after [llength [dict get $table xs]] x [llength [dict get $table ys]] points"
}

# Miss text of a finished table, "" when done
proc epsid::tables::miss {finished} {
    set failure [dict get $finished failure]
    if {$failure eq ""} {
        return ""
    }
    return "[name $finished]: $failure"
}

# Finished form of a table, done or failed. A failed table keeps its failure
# and counts but no grid or worst ratio, and a table whose grids cannot be
# read has failed.
proc epsid::tables::finish {table} {
    set quantities [kind_field $table quantities]
    set failure [failure $table]
    if {$failure eq "" && [catch {grids $table} grids]} {
        set failure $grids
    }
    set finished [dict create kind [dict get $table kind] key [dict get $table key] edge [dict get $table edge] \
        state [expr {$failure eq "" ? "done" : "failed"}] xs [dict get $table xs] ys [dict get $table ys]]
    if {$failure eq ""} {
        foreach quantity $quantities grid $grids {
            dict set finished $quantity $grid
        }
        set worst [dict get $table worst]
        dict set finished worst_ratio [expr {$worst eq "" ? 0 : [lindex $worst 0]}]
    }
    dict set finished points [dict size [dict get $table values]]
    foreach counter [concat fallbacks reruns [kind_field $table counters]] {
        dict set finished $counter [dict get $table $counter]
    }
    dict set finished failure $failure
}

# Problem with the fields of a stored table, "" when none. A failed table has
# its failure and no grid or worst ratio. A table in any other state has them
# all, and the readers name one that is not done.
proc epsid::tables::form_problem {definition table} {
    set figures [concat [dict get $definition quantities] worst_ratio]
    set state [dict get $table state]
    if {$state eq "failed"} {
        foreach name $figures {
            if {[dict exists $table $name]} {
                return "has failed and still has '$name'"
            }
        }
        if {[dict get $table failure] eq ""} {
            return "has failed with no failure"
        }
        return ""
    }
    foreach name $figures {
        if {![dict exists $table $name]} {
            return "is in state $state and has no '$name'"
        }
    }
    if {$state eq "done" && [dict get $table failure] ne ""} {
        return "is done and has the failure '[dict get $table failure]'"
    }
    return ""
}

# STORED FILES
proc epsid::tables::to_json {kind cell tag vdd tables misses {extra {}}} {
    variable kinds
    set definition [dict get $kinds $kind]
    set items {}
    dict for {key edges} $tables {
        dict for {edge table} $edges {
            set problem [form_problem $definition $table]
            if {$problem ne ""} {
                error "a $kind table of $cell, [epsid::discovery::describe_key $key] $edge, $problem"
            }
            set pairs {}
            foreach name {related_pin pin timing_type timing_sense when} value $key {
                lappend pairs $name [epsid::util::json_string $value]
            }
            foreach name {edge state failure} {
                lappend pairs $name [epsid::util::json_string [dict get $table $name]]
            }
            foreach name {xs ys} {
                lappend pairs $name [epsid::util::json_numbers [dict get $table $name]]
            }
            if {[dict get $table state] ne "failed"} {
                foreach name [dict get $definition quantities] {
                    lappend pairs $name [epsid::util::json_array [lmap row [dict get $table $name] {epsid::util::json_numbers $row}]]
                }
                lappend pairs worst_ratio [epsid::util::json_number [dict get $table worst_ratio]]
            }
            foreach name [concat points fallbacks reruns [dict get $definition counters]] {
                lappend pairs $name [epsid::util::json_number [dict get $table $name]]
            }
            lappend items [epsid::util::json_object {*}$pairs]
        }
    }
    epsid::util::json_object kind [epsid::util::json_string $kind] cell [epsid::util::json_string $cell] \
        corner [epsid::util::json_string $tag] vdd [epsid::util::json_number $vdd] {*}$extra \
        misses [epsid::util::json_strings $misses] tables [epsid::util::json_array $items]
}

# Parse a table file
proc epsid::tables::from_json {kind text} {
    variable kinds
    set definition [dict get $kinds $kind]
    set data [json::json2dict $text]
    foreach name {kind cell corner vdd misses tables} {
        if {![dict exists $data $name]} {
            error "$kind file has no '$name'"
        }
    }
    if {[dict get $data kind] ne $kind} {
        error "kind: the file holds '[dict get $data kind]' tables, not $kind tables"
    }
    set fields [concat {related_pin pin timing_type timing_sense when edge state failure xs ys} \
        points fallbacks reruns [dict get $definition counters]]
    set figures [concat [dict get $definition quantities] worst_ratio]
    set tables {}
    foreach item [dict get $data tables] {
        foreach name $fields {
            if {![dict exists $item $name]} {
                error "a $kind table of [dict get $data cell] has no '$name'"
            }
        }
        set key [lmap name {related_pin pin timing_type timing_sense when} {dict get $item $name}]
        set problem [form_problem $definition $item]
        if {$problem ne ""} {
            error "a $kind table of [dict get $data cell], [epsid::discovery::describe_key $key] [dict get $item edge], $problem"
        }
        set table [dict create kind $kind key $key]
        foreach name [concat {edge state xs ys} $figures points fallbacks reruns [dict get $definition counters] failure] {
            if {[dict exists $item $name]} {
                dict set table $name [dict get $item $name]
            }
        }
        dict set tables $key [dict get $item edge] $table
    }
    dict create tables $tables misses [dict get $data misses] data $data \
        made [dict create cell [dict get $data cell] corner [dict get $data corner] vdd [dict get $data vdd]]
}
