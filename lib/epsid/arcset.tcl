package require epsid::logic
package require epsid::libread
package require epsid::timing
package provide epsid::arcset 0.1

namespace eval epsid::arcset {
    variable describeLimit 8
}

proc epsid::arcset::CheckKinds {kinds} {
    if {$kinds ni {delay constraint all}} {
        error "unknown arc kinds '$kinds': must be delay, constraint or all"
    }
}

# An unknown type fails even when all kinds are kept, because dropping it
# would hide an arc from the comparison.
proc epsid::arcset::Selected {type kinds cell pin} {
    if {[catch {epsid::timing::kind $type} kind]} {
        error "cell $cell, pin $pin: $kind"
    }
    switch -- $kinds {
        all { return 1 }
        delay { return [expr {$kind eq "delay"}] }
        constraint { return [expr {$kind eq "check"}] }
    }
}

proc epsid::arcset::CheckWhen {when cell pin} {
    if {[catch {epsid::logic::parse $when} message]} {
        error "cell $cell, pin $pin: $message"
    }
}

# BUILDERS
# An arc set is a dict of cell, inputs (in pin order) and tuples, which maps
# {pin related_pin timing_type timing_sense} to the when expressions whose
# union is its condition (1 when unconditional).
#
# A Liberty tuple with conditional groups ignores its default group, because
# a timer falls back to it only when no condition can be evaluated.

proc epsid::arcset::from_liberty {tree cellName {kinds all}} {
    CheckKinds $kinds
    set cell [epsid::libread::cell $tree $cellName]

    set inputs {}
    foreach name [epsid::libread::pins $cell] {
        set direction [epsid::libread::attribute [epsid::libread::pin $cell $name] direction]
        if {$direction in {input inout}} {
            lappend inputs $name
        }
    }

    set conditional {}
    set plain {}
    foreach name [epsid::libread::pins $cell] {
        foreach group [epsid::libread::timing [epsid::libread::pin $cell $name]] {
            set related_pin [dict get $group related_pin]
            set timing_type [dict get $group timing_type]
            set timing_sense [dict get $group timing_sense]
            set when [dict get $group when]
            if {![Selected $timing_type $kinds $cellName $name]} continue
            if {[string trim $related_pin] eq ""} {
                error "cell $cellName, pin $name: timing group without related_pin"
            }
            foreach related $related_pin {
                set key [list $name $related $timing_type $timing_sense]
                if {$when eq ""} {
                    dict set plain $key 1
                } else {
                    CheckWhen $when $cellName $name
                    dict lappend conditional $key $when
                }
            }
        }
    }

    set tuples $conditional
    dict for {key -} $plain {
        if {![dict exists $conditional $key]} {
            dict set tuples $key 1
        }
    }
    dict create cell $cellName inputs $inputs tuples $tuples
}

# Arcs sharing a tuple joined by union
proc epsid::arcset::from_discovery {discovery {kinds all}} {
    CheckKinds $kinds
    foreach key {cell arcs} {
        if {![dict exists $discovery $key]} {
            error "discovery result has no '$key'"
        }
    }
    set cellName [dict get $discovery cell]
    set inputs {}
    if {[dict exists $discovery inputs]} {
        set inputs [dict get $discovery inputs]
    }

    set tuples {}
    set number 0
    set all [dict get $discovery arcs]
    if {[dict exists $discovery constraints]} {
        lappend all {*}[dict get $discovery constraints]
    }
    foreach arc $all {
        if {[catch {dict size $arc}] || ![dict exists $arc pin] || ![dict exists $arc related_pin]} {
            error "discovery result of $cellName: arc $number has no pin or related_pin"
        }
        set fields [dict merge {timing_type "" timing_sense "" when ""} $arc]
        set pin [dict get $fields pin]
        set related_pin [dict get $fields related_pin]
        set timing_type [dict get $fields timing_type]
        set timing_sense [dict get $fields timing_sense]
        set when [dict get $fields when]
        if {$timing_type eq ""} {
            set timing_type combinational
        }
        incr number
        if {![Selected $timing_type $kinds $cellName $pin]} continue
        if {$when eq ""} {
            set when 1
        } else {
            CheckWhen $when $cellName $pin
        }
        dict lappend tuples [list $pin $related_pin $timing_type $timing_sense] $when
    }
    dict create cell $cellName inputs $inputs tuples $tuples
}

# First file that holds the cell
proc epsid::arcset::from_files {paths cellName {kinds all}} {
    foreach path $paths {
        set tree [epsid::libread::parse_file $path -cells [list $cellName]]
        if {$cellName in [epsid::libread::cells $tree]} {
            return [from_liberty $tree $cellName $kinds]
        }
    }
    error "cell '$cellName' not found in [join $paths {, }]"
}

# CONDITIONS

proc epsid::arcset::Expression {conditions} {
    set conditions [lsort -unique $conditions]
    if {[llength $conditions] == 1} {
        return [lindex $conditions 0]
    }
    join [lmap condition $conditions {string cat ( $condition )}] " | "
}

# Condition variables, inputs first
proc epsid::arcset::Variables {conditions inputs} {
    set names {}
    foreach condition $conditions {
        lappend names {*}[epsid::logic::vars [epsid::logic::parse $condition]]
    }
    set names [lsort -unique $names]
    set ordered {}
    foreach name $inputs {
        if {$name in $names} {
            lappend ordered $name
        }
    }
    foreach name $names {
        if {$name ni $ordered} {
            lappend ordered $name
        }
    }
    return $ordered
}

# Minimised text of a condition over its support. The limit is eight
# variables because the AO333 conditions need them, and a wider condition is
# returned as read.
proc epsid::arcset::Describe {conditions inputs} {
    variable describeLimit
    set varlist [Variables $conditions $inputs]
    set expression [Expression $conditions]
    set bits [epsid::logic::truth $expression $varlist]
    set count [llength $varlist]

    # Support
    set support {}
    set shifts {}
    set shift $count
    foreach name $varlist {
        incr shift -1
        set bit [expr {1 << $shift}]
        for {set row 0} {$row < (1 << $count)} {incr row} {
            if {!($row & $bit) && [lindex $bits $row] != [lindex $bits [expr {$row | $bit}]]} {
                lappend support $name
                lappend shifts $shift
                break
            }
        }
    }
    if {[llength $support] > $describeLimit} {
        return $expression
    }

    # ON rows over the support
    set ones {}
    for {set row 0} {$row < (1 << [llength $support])} {incr row} {
        set full 0
        set position [llength $support]
        foreach shift $shifts {
            incr position -1
            if {($row >> $position) & 1} {
                set full [expr {$full | (1 << $shift)}]
            }
        }
        if {[lindex $bits $full]} {
            lappend ones $row
        }
    }
    epsid::logic::minimise $ones {} $support $describeLimit
}

proc epsid::arcset::SameCondition {first second inputs} {
    set varlist [Variables [concat $first $second] $inputs]
    epsid::logic::equal [Expression $first] [Expression $second] $varlist
}

# COMPARISON

proc epsid::arcset::TupleText {key} {
    lassign $key pin related type sense
    if {$sense eq ""} {
        return "$pin from $related ($type)"
    }
    return "$pin from $related ($type, $sense)"
}

proc epsid::arcset::DifferenceText {difference nameA nameB} {
    set tuple [TupleText [dict get $difference tuple]]
    set conditionA [dict get $difference condition_a]
    set conditionB [dict get $difference condition_b]
    switch -- [dict get $difference kind] {
        only_in_a { return "$tuple only in $nameA, when $conditionA" }
        only_in_b { return "$tuple only in $nameB, when $conditionB" }
        condition { return "$tuple when $conditionA in $nameA, when $conditionB in $nameB" }
    }
}

# Differences as dicts of tuple, kind (only_in_a, only_in_b or condition),
# condition_a, condition_b and text. The condition of a side without the
# tuple is empty.
proc epsid::arcset::compare {setA setB} {
    set tuplesA [dict get $setA tuples]
    set tuplesB [dict get $setB tuples]
    set inputs [dict get $setA inputs]
    foreach name [dict get $setB inputs] {
        if {$name ni $inputs} {
            lappend inputs $name
        }
    }

    set differences {}
    foreach key [lsort -dictionary [dict keys [dict merge $tuplesA $tuplesB]]] {
        set inA [dict exists $tuplesA $key]
        set inB [dict exists $tuplesB $key]
        if {$inA && $inB} {
            set first [dict get $tuplesA $key]
            set second [dict get $tuplesB $key]
            if {[SameCondition $first $second $inputs]} continue
            set difference [dict create tuple $key kind condition \
                condition_a [Describe $first $inputs] condition_b [Describe $second $inputs]]
        } elseif {$inA} {
            set difference [dict create tuple $key kind only_in_a \
                condition_a [Describe [dict get $tuplesA $key] $inputs] condition_b ""]
        } else {
            set difference [dict create tuple $key kind only_in_b \
                condition_a "" condition_b [Describe [dict get $tuplesB $key] $inputs]]
        }
        dict set difference text [DifferenceText $difference A B]
        lappend differences $difference
    }
    return $differences
}

# One line per difference
proc epsid::arcset::format_differences {differences nameA nameB} {
    join [lmap difference $differences {DifferenceText $difference $nameA $nameB}] \n
}
