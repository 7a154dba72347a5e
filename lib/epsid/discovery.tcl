package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::structure
package require epsid::logic
package provide epsid::discovery 0.1

namespace eval epsid::discovery {
    # times at the reference supply, in seconds
    variable timing [dict create settle 300e-12 ramp 20e-12 period 400e-12]
    variable probe_resistance 1meg
}

proc epsid::discovery::pins {netlist kind} {
    set result {}
    dict for {port direction} [dict get $netlist directions] {
        if {$direction eq $kind} { lappend result $port }
    }
    return $result
}

proc epsid::discovery::gray {count} {
    set codes {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        lappend codes [expr {$index ^ ($index >> 1)}]
    }
    return $codes
}

# Bit assignment of an index, first pin most significant
proc epsid::discovery::assign {pinList index} {
    set count [llength $pinList]
    set result {}
    set position 0
    foreach pin $pinList {
        dict set result $pin [expr {($index >> ($count - 1 - $position)) & 1}]
        incr position
    }
    return $result
}

proc epsid::discovery::index_of {pinList assignment} {
    set index 0
    foreach pin $pinList {
        set index [expr {($index << 1) | [dict get $assignment $pin]}]
    }
    return $index
}

proc epsid::discovery::level {value vdd deck what} {
    if {$value >= 0.9 * $vdd} { return 1 }
    if {$value <= 0.1 * $vdd} { return 0 }
    error "discovery: $what is unsettled at [format %.3f $value] V in $deck"
}

# Loop states for one input vector, without duplicates
proc epsid::discovery::variants {context vector} {
    set netlist [dict get $context netlist]
    set structure [dict get $context structure]
    set nodes {}
    foreach loop [dict get $structure loops] {
        lappend nodes {*}[dict get $loop nodes]
    }
    set seen {}
    set result {}
    foreach state [epsid::structure::states $netlist $structure $vector] {
        set values [dict get $state values]
        set signature [lmap node $nodes {dict get $values $node}]
        if {$signature in $seen} { continue }
        lappend seen $signature
        lappend result $state
    }
    return $result
}

# Levels of every net for a vector and seeds, as the switch-level model settles them
proc epsid::discovery::settled {context vector seeds} {
    epsid::structure::defined_levels [dict get $context netlist] [dict get $context structure] $vector $seeds
}

# DECKS
# A step is a dict of input levels. Inputs move at the start of a step and every
# output is sampled just before the next one.
proc epsid::discovery::sequence_job {context steps seeds probe label} {
    variable timing
    variable probe_resistance
    set netlist [dict get $context netlist]
    set vdd [dict get $context vdd]
    set scale [dict get $context scale]
    set settle [expr {[dict get $timing settle] * $scale}]
    set ramp [expr {[dict get $timing ramp] * $scale}]
    set period [expr {[dict get $timing period] * $scale}]
    set inputs [pins $netlist input]
    set outputs [pins $netlist output]
    set rails [dict get $netlist rails]

    set sources {}
    foreach pin $inputs {
        set first [dict get [lindex $steps 0] $pin]
        set points [list 0 [expr {$first * $vdd}]]
        set previous $first
        for {set step 1} {$step < [llength $steps]} {incr step} {
            set value [dict get [lindex $steps $step] $pin]
            if {$value != $previous} {
                set start [expr {$settle + ($step - 1) * $period}]
                lappend points $start [expr {$previous * $vdd}] [expr {$start + $ramp}] [expr {$value * $vdd}]
            }
            set previous $value
        }
        lappend sources "vin_$pin $pin 0 [epsid::deck::pwl $points]"
    }

    set loads {}
    set target [expr {$probe eq "up" ? [dict get $rails power] : [dict get $rails ground]}]
    foreach pin $outputs {
        lappend loads "rprobe_$pin $pin $target $probe_resistance"
    }

    set measures {}
    set expect {}
    set samples {}
    for {set step 0} {$step < [llength $steps]} {incr step} {
        set time [expr {$settle + $step * $period - $ramp}]
        lappend samples $time
        foreach pin $outputs {
            set name s${step}_[string tolower $pin]
            lappend measures "meas tran $name find v($pin) at=[epsid::util::fmt $time 9]"
            lappend expect $name
        }
    }
    set stop [expr {$settle + ([llength $steps] - 1) * $period}]
    set levels [settled $context [lindex $steps 0] $seeds]
    set title "[dict get $netlist cell] discovery: $label"
    set deck [epsid::deck::render [epsid::deck::template transient] [dict create \
        HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $title] \
        SOURCES [join $sources \n] LOADS [join $loads \n] \
        IC [epsid::deck::initial $netlist $levels $vdd] \
        STEP [epsid::util::fmt [expr {$stop / 50.0}] 6] STOP [epsid::util::fmt $stop 9] \
        MEASURES [join $measures \n]]]
    return [dict create deck $deck expect $expect label $title steps $steps outputs $outputs]
}

# Sampled output levels of a finished sequence job: list of dicts output -> level
proc epsid::discovery::levels_of {context job values} {
    set vdd [dict get $context vdd]
    set result {}
    for {set step 0} {$step < [llength [dict get $job steps]]} {incr step} {
        set row {}
        foreach pin [dict get $job outputs] {
            set value [dict get $values s${step}_[string tolower $pin]]
            dict set row $pin [level $value $vdd [dict get $job label] "output $pin at step $step"]
        }
        lappend result $row
    }
    return $result
}

proc epsid::discovery::run_sequences {context stage sequences} {
    set jobs {}
    foreach sequence $sequences {
        lassign $sequence steps seeds label
        foreach probe {up down} {
            lappend jobs [sequence_job $context $steps $seeds $probe "$label, probe $probe"]
        }
    }
    set values [epsid::runner::values $stage [epsid::runner::run $stage $jobs]]
    set results {}
    foreach {up down} $jobs {upValues downValues} $values {
        set upLevels [levels_of $context $up $upValues]
        set downLevels [levels_of $context $down $downValues]
        if {$upLevels ne $downLevels} {
            error "discovery: an output follows the weak probe in '[dict get $up label]' (three-state outputs are not characterised yet)"
        }
        lappend results $upLevels
    }
    return $results
}

# Gray order forward twice, then backward twice
proc epsid::discovery::passes {count} {
    set forward [gray $count]
    set backward [lreverse $forward]
    concat $forward $forward $backward $backward
}

# Per vector index, the set of output rows seen
proc epsid::discovery::tabulate {indices rows} {
    set seen {}
    foreach index $indices row $rows {
        if {![dict exists $seen $index]} {
            dict set seen $index [list $row]
        } elseif {$row ni [dict get $seen $index]} {
            dict lappend seen $index $row
        }
    }
    return $seen
}

# TRUTH TABLE
proc epsid::discovery::truth_table {context} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set indices [passes [llength $inputs]]
    set steps [lmap index $indices {assign $inputs $index}]
    set seeds [dict get [lindex [variants $context [lindex $steps 0]] 0] seeds]
    set rows [lindex [run_sequences $context discover [list [list $steps $seeds "all vectors in two orders"]]] 0]
    set seen [tabulate $indices $rows]
    set sequential 0
    dict for {index options} $seen {
        if {[llength $options] > 1} { set sequential 1 }
    }
    return [dict create sequential $sequential seen $seen]
}

# CLOCK, EDGE AND NEXT STATE
proc epsid::discovery::clock_role {context clock} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set outputs [pins $netlist output]
    set data [lsearch -all -inline -not -exact $inputs $clock]
    set indices [passes [llength $data]]

    set sequences {}
    foreach clockLevel {0 1} {
        set steps [lmap index $indices {dict replace [assign $data $index] $clock $clockLevel}]
        set seeds [dict get [lindex [variants $context [lindex $steps 0]] 0] seeds]
        lappend sequences [list $steps $seeds "$clock held at $clockLevel"]
    }

    # data set while the clock is low, then a rising and a falling clock edge
    set edgeSteps {}
    foreach index $indices {
        set vector [assign $data $index]
        foreach clockLevel {0 1 0} {
            lappend edgeSteps [dict replace $vector $clock $clockLevel]
        }
    }
    set seeds [dict get [lindex [variants $context [lindex $edgeSteps 0]] 0] seeds]
    lappend sequences [list $edgeSteps $seeds "$clock pulsed after each data vector"]

    lassign [run_sequences $context discover $sequences] lowRows highRows edgeRows

    set behaviour {}
    foreach clockLevel {0 1} rows [list $lowRows $highRows] {
        set seen [tabulate $indices $rows]
        set consistent 1
        set distinct {}
        dict for {index options} $seen {
            if {[llength $options] > 1} { set consistent 0 }
            foreach option $options {
                if {$option ni $distinct} { lappend distinct $option }
            }
        }
        if {[llength $distinct] == 1} {
            dict set behaviour $clockLevel hold
        } elseif {$consistent} {
            dict set behaviour $clockLevel transparent
            dict set behaviour table$clockLevel $seen
        } else {
            dict set behaviour $clockLevel other
        }
    }

    set low [dict get $behaviour 0]
    set high [dict get $behaviour 1]
    if {$low eq "hold" && $high eq "transparent"} {
        return [dict create kind latch pin $clock level 1 data $data table [dict get $behaviour table1]]
    }
    if {$low eq "transparent" && $high eq "hold"} {
        return [dict create kind latch pin $clock level 0 data $data table [dict get $behaviour table0]]
    }
    if {$low ne "hold" || $high ne "hold"} {
        return [dict create kind none pin $clock]
    }

    set edge [edge_role $indices $edgeRows]
    if {$edge eq ""} {
        return [dict create kind none pin $clock]
    }
    lassign $edge level table
    return [dict create kind ff pin $clock level $level data $data table $table]
}

# Which clock edge takes the data, from rows sampled before, after the rising
# and after the falling edge of each data vector: {level table}, or empty when
# neither edge alone does, or one vector is captured two ways.
proc epsid::discovery::edge_role {indices edgeRows} {
    set afterRise {}
    set afterFall {}
    set riseMoves 0
    set fallMoves 0
    set count [llength $indices]
    for {set step 0} {$step < $count} {incr step} {
        lassign [lrange $edgeRows [expr {3 * $step}] [expr {3 * $step + 2}]] before risen fallen
        lappend afterRise $risen
        lappend afterFall $fallen
        if {$risen ne $before} { incr riseMoves }
        if {$fallen ne $risen} { incr fallMoves }
    }
    set riseSeen [tabulate $indices $afterRise]
    set fallSeen [tabulate $indices $afterFall]
    if {$riseMoves > 0 && $fallMoves == 0 && [single $riseSeen]} {
        return [list 1 $riseSeen]
    }
    if {$fallMoves > 0 && $riseMoves == 0 && [single $fallSeen]} {
        return [list 0 $fallSeen]
    }
    return {}
}

proc epsid::discovery::single {seen} {
    dict for {index options} $seen {
        if {[llength $options] != 1} { return 0 }
    }
    return 1
}

# Truth table bits of one output from a tabulation
proc epsid::discovery::bits {seen count output} {
    set result {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        if {![dict exists $seen $index]} {
            error "discovery: vector $index was never applied"
        }
        lappend result [dict get [lindex [dict get $seen $index] 0] $output]
    }
    return $result
}

proc epsid::discovery::invert {bitList} {
    lmap bit $bitList {expr {!$bit}}
}

proc epsid::discovery::negations {expression} {
    regexp -all {!} $expression
}

# STATE FUNCTION
# IQ is chosen so that next_state or data_in reads with the fewest negations.
proc epsid::discovery::state_functions {role outputs} {
    set data [dict get $role data]
    set count [llength $data]
    set reference [bits [dict get $role table] $count [lindex $outputs 0]]
    set plain [epsid::logic::from_truth $reference $data]
    set inverted [epsid::logic::from_truth [invert $reference] $data]
    if {[negations $inverted] < [negations $plain]} {
        set stored [invert $reference]
        set expression $inverted
    } else {
        set stored $reference
        set expression $plain
    }
    set functions {}
    foreach output $outputs {
        set seen [bits [dict get $role table] $count $output]
        if {$seen eq $stored} {
            dict set functions $output IQ
        } elseif {$seen eq [invert $stored]} {
            dict set functions $output IQN
        } else {
            error "discovery: output $output is neither IQ nor IQN (more than one state bit)"
        }
    }
    return [list $expression $functions]
}

# SENSITISATION SEARCH
# Every input, every side assignment, both start levels and every stored state.
# Only the first edge of a run makes an arc, because its start state is defined.
proc epsid::discovery::toggle_jobs {context} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set jobs {}
    set records {}
    foreach input $inputs {
        set side [lsearch -all -inline -not -exact $inputs $input]
        for {set index 0} {$index < (1 << [llength $side])} {incr index} {
            set sideLevels [assign $side $index]
            foreach start {0 1} {
                set first [dict replace $sideLevels $input $start]
                set toggled [dict replace $sideLevels $input [expr {!$start}]]
                set variantNumber 0
                foreach state [variants $context $first] {
                    set seeds [dict get $state seeds]
                    set label "$input from $start, [epsid::deck::describe_side $sideLevels], state $variantNumber"
                    lappend jobs [sequence_job $context [list $first $toggled $first] $seeds up $label]
                    lappend records [dict create input $input side $sideLevels start $start seeds $seeds]
                    incr variantNumber
                }
            }
        }
    }
    return [list $jobs $records]
}

proc epsid::discovery::events {context} {
    lassign [toggle_jobs $context] jobs records
    set values [epsid::runner::values discover [epsid::runner::run discover $jobs]]
    set events {}
    foreach job $jobs record $records measured $values {
        set rows [levels_of $context $job $measured]
        lassign $rows before after back
        foreach output [dict get $job outputs] {
            set from [dict get $before $output]
            set to [dict get $after $output]
            if {$from == $to} { continue }
            set inputEdge [expr {[dict get $record start] ? "fall" : "rise"}]
            set outputEdge [expr {$to ? "rise" : "fall"}]
            lappend events [dict merge $record [dict create output $output \
                input_edge $inputEdge output_edge $outputEdge initial $from]]
        }
    }
    return $events
}

proc epsid::discovery::sense_of {pairs} {
    set same 0
    set opposite 0
    foreach {inputEdge outputEdge} $pairs {
        if {$inputEdge eq $outputEdge} { incr same } else { incr opposite }
    }
    if {$same && !$opposite} { return positive_unate }
    if {$opposite && !$same} { return negative_unate }
    return non_unate
}

# Condition of a set of side assignments, by the rule for `when`
proc epsid::discovery::condition {sides variables} {
    set ones [lsort -integer -unique [lmap levels $sides {index_of $variables $levels}]]
    if {[llength $ones] == (1 << [llength $variables])} {
        return ""
    }
    epsid::logic::minimise $ones {} $variables
}

proc epsid::discovery::project {levels variables} {
    set result {}
    foreach pin $variables {
        dict set result $pin [dict get $levels $pin]
    }
    return $result
}

proc epsid::discovery::arcs {context role events} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set arcs {}
    foreach output [pins $netlist output] {
        foreach input $inputs {
            set mine [lmap event $events {
                expr {[dict get $event output] eq $output && [dict get $event input] eq $input ? $event : [continue]}
            }]
            if {[llength $mine] == 0} { continue }

            set variables [lsearch -all -inline -not -exact $inputs $input]
            set clockPin [expr {[dict get $role kind] ne "none" ? [dict get $role pin] : ""}]
            if {$input eq $clockPin} {
                set edges [lsort -unique [lmap event $mine {dict get $event input_edge}]]
                if {[llength $edges] != 1} {
                    error "discovery: $output of [dict get $netlist cell] changes at both edges of $input"
                }
                set type [expr {$edges eq "rise" ? "rising_edge" : "falling_edge"}]
                set pairs [concat {*}[lmap event $mine {list [dict get $event input_edge] [dict get $event output_edge]}]]
                set groups [list [list $type [sense_of $pairs] $mine]]
            } else {
                # a latch's own enable level is no side condition
                if {[dict get $role kind] eq "latch"} {
                    set variables [lsearch -all -inline -not -exact $variables $clockPin]
                }
                set bySide {}
                foreach event $mine {
                    set key [project [dict get $event side] $variables]
                    dict lappend bySide $key $event
                }
                set bySense {}
                dict for {key group} $bySide {
                    set pairs [concat {*}[lmap event $group {list [dict get $event input_edge] [dict get $event output_edge]}]]
                    dict lappend bySense [sense_of $pairs] {*}$group
                }
                set groups {}
                dict for {sense group} $bySense {
                    set outputEdges [lsort -unique [lmap event $group {dict get $event output_edge}]]
                    set type combinational
                    if {$outputEdges eq "rise"} { set type combinational_rise }
                    if {$outputEdges eq "fall"} { set type combinational_fall }
                    lappend groups [list $type $sense $group]
                }
            }

            foreach group $groups {
                lassign $group type sense members
                set sides [lsort -unique [lmap event $members {project [dict get $event side] $variables}]]
                set when ""
                if {[llength $groups] > 1 || [llength $sides] > 1} {
                    set when [condition $sides $variables]
                }
                lappend arcs [dict create pin $output related_pin $input timing_type $type \
                    timing_sense $sense when $when stimuli [stimuli $members]]
            }
        }
    }
    return $arcs
}

# One stimulus per full side assignment and output edge
proc epsid::discovery::stimuli {events} {
    set chosen {}
    foreach event $events {
        set key [list [dict get $event side] [dict get $event output_edge]]
        if {![dict exists $chosen $key]} {
            dict set chosen $key [dict create input [dict get $event input] start [dict get $event start] \
                side [dict get $event side] seeds [dict get $event seeds] \
                input_edge [dict get $event input_edge] output_edge [dict get $event output_edge]]
        }
    }
    dict values $chosen
}

# WHOLE CELL
proc epsid::discovery::discover {context} {
    set netlist [dict get $context netlist]
    set structure [dict get $context structure]
    set cell [dict get $netlist cell]
    set inputs [pins $netlist input]
    set outputs [pins $netlist output]
    if {[llength [pins $netlist inout]] > 0} {
        error "discovery: $cell has bidirectional pins, which are not characterised yet"
    }
    if {[llength $inputs] > 6} {
        error "discovery: $cell has [llength $inputs] inputs, more than the six the minimiser takes"
    }

    set result [dict create cell $cell inputs $inputs outputs $outputs \
        power [dict get $netlist rails power] ground [dict get $netlist rails ground]]

    set table [truth_table $context]
    if {![dict get $table sequential]} {
        set functions {}
        foreach output $outputs {
            dict set functions $output [epsid::logic::from_truth [bits [dict get $table seen] [llength $inputs] $output] $inputs]
        }
        dict set result kind combinational
        dict set result functions $functions
        dict set result clock_pins {}
        set role [dict create kind none]
    } else {
        set role [dict create kind none]
        foreach candidate [dict get $structure clock_candidates] {
            set role [clock_role $context $candidate]
            if {[dict get $role kind] ne "none"} { break }
        }
        if {[dict get $role kind] eq "none"} {
            error "discovery: $cell is sequential but no clock candidate ([join [dict get $structure clock_candidates] {, }]) acts as a clock or enable"
        }
        lassign [state_functions $role $outputs] expression functions
        set pin [dict get $role pin]
        set clockExpression [expr {[dict get $role level] ? $pin : "!$pin"}]
        dict set result kind [dict get $role kind]
        dict set result functions $functions
        dict set result clock_pins [list $pin]
        if {[dict get $role kind] eq "ff"} {
            dict set result state [dict create clocked_on $clockExpression next_state $expression]
        } else {
            dict set result state [dict create enable $clockExpression data_in $expression]
        }
    }

    dict set result arcs [arcs $context $role [events $context]]
    return $result
}

# ARC KEY
# Tables and Liberty groups find their arc by what it is, never by position
proc epsid::discovery::arc_key {arc} {
    list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] \
        [dict get $arc timing_sense] [dict get $arc when]
}

proc epsid::discovery::describe_key {key} {
    lassign $key related pin type sense when
    set text "$related->$pin $type $sense"
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

# JSON
proc epsid::discovery::to_json {result} {
    set arcs {}
    foreach arc [dict get $result arcs] {
        set stimuli {}
        foreach stimulus [dict get $arc stimuli] {
            lappend stimuli [epsid::util::json_object input [epsid::util::json_string [dict get $stimulus input]] \
                start [dict get $stimulus start] \
                side [epsid::util::json_number_dict [dict get $stimulus side]] \
                seeds [epsid::util::json_number_dict [dict get $stimulus seeds]] \
                input_edge [epsid::util::json_string [dict get $stimulus input_edge]] \
                output_edge [epsid::util::json_string [dict get $stimulus output_edge]]]
        }
        set pairs {}
        foreach name {pin related_pin timing_type timing_sense when} {
            lappend pairs $name [epsid::util::json_string [dict get $arc $name]]
        }
        lappend arcs [epsid::util::json_object {*}$pairs stimuli [epsid::util::json_array $stimuli]]
    }
    set fields [list cell [epsid::util::json_string [dict get $result cell]] \
        kind [epsid::util::json_string [dict get $result kind]] \
        inputs [epsid::util::json_strings [dict get $result inputs]] \
        outputs [epsid::util::json_strings [dict get $result outputs]] \
        power [epsid::util::json_string [dict get $result power]] \
        ground [epsid::util::json_string [dict get $result ground]] \
        functions [epsid::util::json_string_dict [dict get $result functions]] \
        clock_pins [epsid::util::json_strings [dict get $result clock_pins]]]
    if {[dict exists $result state]} {
        lappend fields state [epsid::util::json_string_dict [dict get $result state]]
    }
    lappend fields arcs [epsid::util::json_array $arcs]
    epsid::util::json_object {*}$fields
}

# Result of a discovery.json, with its fields in the order discover gives them
proc epsid::discovery::from_json {text} {
    set data [json::json2dict $text]
    set result {}
    foreach name {cell inputs outputs power ground kind functions clock_pins arcs} {
        if {![dict exists $data $name]} {
            error "discovery file has no '$name'"
        }
        if {$name ne "arcs"} {
            dict set result $name [dict get $data $name]
        }
    }
    if {[dict exists $data state]} {
        dict set result state [dict get $data state]
    }
    set arcs {}
    foreach arc [dict get $data arcs] {
        set record {}
        foreach name {pin related_pin timing_type timing_sense when} {
            if {![dict exists $arc $name]} {
                error "discovery file: an arc of [dict get $data cell] has no '$name'"
            }
            dict set record $name [dict get $arc $name]
        }
        set stimuli {}
        foreach stimulus [dict get $arc stimuli] {
            set item {}
            foreach name {input start side seeds input_edge output_edge} {
                if {![dict exists $stimulus $name]} {
                    error "discovery file: a stimulus of [dict get $data cell] has no '$name'"
                }
                dict set item $name [dict get $stimulus $name]
            }
            lappend stimuli $item
        }
        dict set record stimuli $stimuli
        lappend arcs $record
    }
    dict set result arcs $arcs
    return $result
}
