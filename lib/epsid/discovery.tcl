package require epsid::util
package require epsid::deck
package require epsid::runner
package require epsid::structure
package require epsid::logic
package require epsid::trip
package require epsid::timing
package require epsid::filekind
package provide epsid::discovery 0.1

namespace eval epsid::discovery {
    # Nominal-supply seconds, scaled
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

# First pin is the MSB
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
    if {$value >= [epsid::trip::volts upper $vdd]} { return 1 }
    if {$value <= [epsid::trip::volts lower $vdd]} { return 0 }
    error "discovery: $what is unsettled at [format %.3f $value] V in $deck"
}

# Distinct loop states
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

# Switch-level net levels
proc epsid::discovery::settled {context vector seeds} {
    epsid::structure::defined_levels [dict get $context netlist] [dict get $context structure] $vector $seeds
}

# SEQUENCE DECKS
# Inputs move at the start of a step, and outputs are sampled just before the
# next one.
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

    # Input ramps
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

    # Weak probe on each output
    set loads {}
    set target [expr {$probe eq "up" ? [dict get $rails power] : [dict get $rails ground]}]
    foreach pin $outputs {
        lappend loads "rprobe_$pin $pin $target $probe_resistance"
    }

    # Output samples
    set measures {}
    set expect {}
    set samples {}
    for {set step 0} {$step < [llength $steps]} {incr step} {
        set time [expr {$settle + $step * $period - $ramp}]
        lappend samples $time
        foreach pin $outputs {
            set name s${step}_[string tolower $pin]
            lappend measures "meas tran $name find v($pin) at=[epsid::util::format_number $time 9]"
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
        STEP [epsid::util::format_number [expr {$stop / 50.0}] 6] STOP [epsid::util::format_number $stop 9] \
        MEASURES [join $measures \n]]]
    return [dict create deck $deck expect $expect label $title steps $steps outputs $outputs]
}

# Output levels per step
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
    set values [epsid::runner::values $stage [epsid::runner::batch $stage $jobs]]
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

# Gray order, twice each way
proc epsid::discovery::passes {count} {
    set forward [gray $count]
    set backward [lreverse $forward]
    concat $forward $forward $backward $backward
}

# Output rows seen per vector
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

# ASYNCHRONOUS PINS
# Each assignment of the candidates is held while the other inputs run through
# every vector, and one under which no output moves forces the state. Returns
# pins (pin -> active level and forced row), inactive (pin -> level) and both
# (row with every pin asserted), all empty when no pin forces the state.
proc epsid::discovery::async_roles {context candidates} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set none [dict create pins {} inactive {} both {}]
    if {[llength $candidates] == 0} {
        return $none
    }
    set free [others $inputs $candidates]
    set indices [passes [llength $free]]
    set sequences {}
    set assignments {}
    for {set index 0} {$index < (1 << [llength $candidates])} {incr index} {
        set held [assign $candidates $index]
        set steps [lmap vector $indices {dict merge [assign $free $vector] $held}]
        set seeds [dict get [lindex [variants $context [lindex $steps 0]] 0] seeds]
        lappend sequences [list $steps $seeds "[epsid::deck::describe_side $held] held"]
        lappend assignments $held
    }
    set behaviour {}
    foreach held $assignments rows [run_sequences $context discover $sequences] {
        set distinct [lsort -unique $rows]
        dict set behaviour $held [expr {[llength $distinct] == 1 ? [lindex $distinct 0] : "free"}]
    }
    set inactive ""
    foreach held $assignments {
        if {[dict get $behaviour $held] eq "free"} {
            set inactive $held
            break
        }
    }
    if {$inactive eq ""} {
        error "discovery: every level of [join $candidates {, }] holds the outputs, so no clock can act"
    }
    set found {}
    foreach pin $candidates {
        set asserted [dict replace $inactive $pin [expr {![dict get $inactive $pin]}]]
        set row [dict get $behaviour $asserted]
        if {$row ne "free"} {
            dict set found $pin [dict create level [dict get $asserted $pin] forced $row]
        }
    }
    if {[dict size $found] == 0} {
        return $none
    }
    set levels {}
    set all $inactive
    dict for {pin record} $found {
        dict set levels $pin [dict get $inactive $pin]
        dict set all $pin [dict get $record level]
    }
    set both [dict get $behaviour $all]
    dict create pins $found inactive $levels both [expr {$both eq "free" ? "" : $both}]
}

# CLOCK, EDGE AND NEXT STATE
proc epsid::discovery::clock_role {context clock {fixed {}}} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set outputs [pins $netlist output]
    set data [others $inputs [concat [list $clock] [dict keys $fixed]]]
    set indices [passes [llength $data]]

    # Clock held low, then high
    set sequences {}
    foreach clockLevel {0 1} {
        set steps [lmap index $indices {dict merge [assign $data $index] $fixed [list $clock $clockLevel]}]
        set seeds [dict get [lindex [variants $context [lindex $steps 0]] 0] seeds]
        lappend sequences [list $steps $seeds "$clock held at $clockLevel"]
    }

    # Clock pulse after each vector
    set edgeSteps {}
    foreach index $indices {
        set vector [dict merge [assign $data $index] $fixed]
        foreach clockLevel {0 1 0} {
            lappend edgeSteps [dict replace $vector $clock $clockLevel]
        }
    }
    set seeds [dict get [lindex [variants $context [lindex $edgeSteps 0]] 0] seeds]
    lappend sequences [list $edgeSteps $seeds "$clock pulsed after each data vector"]

    lassign [run_sequences $context discover $sequences] lowRows highRows edgeRows

    # Behaviour at each clock level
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

    # Latch by level
    set common [dict create pin $clock data $data fixed $fixed]
    set low [dict get $behaviour 0]
    set high [dict get $behaviour 1]
    if {$low eq "hold" && $high eq "transparent"} {
        return [dict merge $common [dict create kind latch level 1 table [dict get $behaviour table1]]]
    }
    if {$low eq "transparent" && $high eq "hold"} {
        return [dict merge $common [dict create kind latch level 0 table [dict get $behaviour table0]]]
    }
    if {$low ne "hold" || $high ne "hold"} {
        return [dict create kind none pin $clock]
    }

    # Flip-flop, else clock gate
    set edge [edge_role $indices $edgeRows]
    if {$edge ne ""} {
        lassign $edge level table
        return [dict merge $common [dict create kind ff level $level table $table]]
    }
    set gated [gating_role $indices $edgeRows $outputs]
    if {$gated ne ""} {
        return [dict merge $common [dict create kind clock_gating level 0 table $gated]]
    }
    return [dict create kind none pin $clock]
}

# A gated output is 0 while the clock is low and shows the value taken while it
# was low once it is high. Returns the table of that value, or empty.
proc epsid::discovery::gating_role {indices edgeRows outputs} {
    check_triples $indices $edgeRows
    set zero {}
    foreach output $outputs {
        dict set zero $output 0
    }
    set risen {}
    foreach {before after fallen} $edgeRows {
        if {$before ne $zero || $fallen ne $zero} {
            return {}
        }
        lappend risen $after
    }
    set seen [tabulate $indices $risen]
    if {![single $seen] || [llength [lsort -unique $risen]] < 2} {
        return {}
    }
    return $seen
}

# Three rows per pulsed vector
proc epsid::discovery::check_triples {indices edgeRows} {
    if {[llength $edgeRows] != 3 * [llength $indices]} {
        error "discovery: [llength $edgeRows] rows sampled for [llength $indices] pulsed vectors, not three each"
    }
}

# Capturing edge as {level table}, or empty when neither edge alone captures
# or a vector is captured two ways
proc epsid::discovery::edge_role {indices edgeRows} {
    check_triples $indices $edgeRows
    set afterRise {}
    set afterFall {}
    set riseMoves 0
    set fallMoves 0
    foreach {before risen fallen} $edgeRows {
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

# Truth bits of one output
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
# IQ is chosen so that next_state or data_in has the fewest negations.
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
    set values [epsid::runner::values discover [epsid::runner::batch discover $jobs]]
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
                input_edge $inputEdge output_edge $outputEdge initial $from \
                kept [expr {[dict get $back $output] == $to}]]]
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

# when condition of the sides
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

proc epsid::discovery::edge_pairs {events} {
    concat {*}[lmap event $events {list [dict get $event input_edge] [dict get $event output_edge]}]
}

# Side states are grouped by sense, one combinational arc a group. Where some
# sides cause only one output edge, that edge also gets its own arc over every
# side that causes it (ICGx1's CLK to GCLK fall from a stored 1 while ENA and
# SE are low).
proc epsid::discovery::combinational_groups {events variables} {
    set bySide {}
    foreach event $events {
        dict lappend bySide [project [dict get $event side] $variables] $event
    }
    set bySense {}
    dict for {key group} $bySide {
        dict lappend bySense [sense_of [edge_pairs $group]] $key
    }
    set groups {}
    dict for {sense keys} $bySense {
        set members {}
        set only {rise 0 fall 0}
        foreach key $keys {
            set group [dict get $bySide $key]
            lappend members {*}$group
            set edges [lsort -unique [lmap event $group {dict get $event output_edge}]]
            if {[llength $edges] == 1} {
                dict set only $edges 1
            }
        }
        set edges [lsort -unique [lmap event $members {dict get $event output_edge}]]
        if {[llength $edges] == 1} {
            lappend groups [list combinational_$edges $sense $members]
            continue
        }
        lappend groups [list combinational $sense $members]
        foreach edge {rise fall} {
            if {[dict get $only $edge]} {
                set one [lmap event $members {expr {[dict get $event output_edge] eq $edge ? $event : [continue]}}]
                lappend groups [list combinational_$edge $sense $one]
            }
        }
    }
    return $groups
}

# A pin is a preset where it drives the output up and a clear where it drives
# it down, and can be both (DFFASRHQNx1's SETN).
proc epsid::discovery::async_groups {events} {
    set groups {}
    foreach edge {rise fall} type {preset clear} {
        set members [lmap event $events {expr {[dict get $event output_edge] eq $edge ? $event : [continue]}}]
        if {[llength $members] > 0} {
            lappend groups [list $type [sense_of [edge_pairs $members]] $members]
        }
    }
    return $groups
}

proc epsid::discovery::async_pins {role} {
    if {![dict exists $role async]} {
        return {}
    }
    dict keys [dict get $role async pins]
}

proc epsid::discovery::arcs {context role events} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    set asyncPins [async_pins $role]
    set clockPin [expr {[dict get $role kind] in {ff latch} ? [dict get $role pin] : ""}]
    set arcs {}
    foreach output [pins $netlist output] {
        foreach input $inputs {
            set mine [lmap event $events {
                expr {[dict get $event output] eq $output && [dict get $event input] eq $input ? $event : [continue]}
            }]
            if {[llength $mine] == 0} { continue }

            set variables [lsearch -all -inline -not -exact $inputs $input]
            if {$input eq $clockPin} {
                # Async pins override the clock
                set variables [lmap pin $variables {expr {$pin in $asyncPins ? [continue] : $pin}}]
                set edges [lsort -unique [lmap event $mine {dict get $event input_edge}]]
                if {[llength $edges] != 1} {
                    error "discovery: $output of [dict get $netlist cell] changes at both edges of $input"
                }
                set type [expr {$edges eq "rise" ? "rising_edge" : "falling_edge"}]
                set groups [list [list $type [sense_of [edge_pairs $mine]] $mine]]
            } elseif {$input in $asyncPins} {
                set groups [async_groups $mine]
            } else {
                # Drop the latch enable
                if {[dict get $role kind] eq "latch"} {
                    set variables [lsearch -all -inline -not -exact $variables $clockPin]
                }
                set groups [combinational_groups $mine $variables]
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

# One per side and edge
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

# CONSTRAINT ARCS
# Each is found from a sequence whose two compared rows differ exactly when the
# pin matters under that side state. The sequence is kept as the stimulus.
proc epsid::discovery::closing_levels {role} {
    set level [dict get $role level]
    switch -- [dict get $role kind] {
        ff { return [list [expr {!$level}] $level] }
        latch - clock_gating { return [list $level [expr {!$level}]] }
    }
    error "discovery: no closing edge for a [dict get $role kind] role"
}

proc epsid::discovery::edge_name {level} {
    expr {$level ? "rising" : "falling"}
}

# All side states, one deck
proc epsid::discovery::block_search {context name blocks} {
    if {[llength $blocks] == 0} {
        return {}
    }
    set steps {}
    foreach block $blocks {
        lappend steps {*}[dict get $block steps]
    }
    set seeds [dict get [lindex [variants $context [lindex $steps 0]] 0] seeds]
    set rows [lindex [run_sequences $context discover [list [list $steps $seeds $name]]] 0]
    set found {}
    set offset 0
    foreach block $blocks {
        lassign [dict get $block compare] first second
        set a [lindex $rows [expr {$offset + $first}]]
        set b [lindex $rows [expr {$offset + $second}]]
        if {$a ne $b} {
            set blockSeeds [dict get [lindex [variants $context [lindex [dict get $block steps] 0]] 0] seeds]
            lappend found [dict create side [dict get $block side] steps [dict get $block steps] \
                seeds $blockSeeds compare [dict get $block compare]]
        }
        incr offset [llength [dict get $block steps]]
    }
    return $found
}

proc epsid::discovery::side_assignments {variables} {
    set result {}
    for {set index 0} {$index < (1 << [llength $variables])} {incr index} {
        lappend result [assign $variables $index]
    }
    return $result
}

proc epsid::discovery::others {inputs excluded} {
    lmap pin $inputs {expr {$pin in $excluded ? [continue] : $pin}}
}

# One arc per type
proc epsid::discovery::constraint_arcs {pin related types found variables} {
    if {[llength $found] == 0} {
        return {}
    }
    lmap type $types {constraint_arc $pin $related $type $found $variables}
}

proc epsid::discovery::constraint_arc {pin related type found variables} {
    set sides [lmap item $found {project [dict get $item side] $variables}]
    dict create pin $pin related_pin $related timing_type $type timing_sense "" \
        when [condition $sides $variables] \
        stimuli [lmap item $found {dict remove $item side}]
}

proc epsid::discovery::constraints {context role events} {
    set netlist [dict get $context netlist]
    set inputs [pins $netlist input]
    if {[dict get $role kind] ni {ff latch clock_gating}} {
        return {}
    }
    set clock [dict get $role pin]
    set asyncPins [async_pins $role]
    lassign [closing_levels $role] open close
    set edge [edge_name $close]
    set result {}

    # Setup and hold
    foreach pin $inputs {
        if {$pin eq $clock || $pin in $asyncPins} { continue }
        set variables [others $inputs [list $pin $clock]]
        set blocks {}
        foreach side [side_assignments $variables] {
            set steps {}
            foreach level {0 1} {
                lappend steps [dict merge $side [list $pin $level $clock $open]]
                lappend steps [dict merge $side [list $pin $level $clock $close]]
            }
            lappend blocks [dict create side $side steps $steps compare {1 3}]
        }
        set found [block_search $context "$pin captured at the $edge edge of $clock" $blocks]
        lappend result {*}[constraint_arcs $pin $clock [list setup_$edge hold_$edge] $found $variables]
    }

    # Recovery and removal
    foreach pin $asyncPins {
        set active [dict get $role async pins $pin level]
        set variables [others $inputs [list $pin $clock]]
        set blocks {}
        foreach side [side_assignments $variables] {
            set steps [list [dict merge $side [list $pin $active $clock $open]] \
                [dict merge $side [list $pin [expr {!$active}] $clock $open]] \
                [dict merge $side [list $pin [expr {!$active}] $clock $close]]]
            lappend blocks [dict create side $side steps $steps compare {1 2}]
        }
        set found [block_search $context "$pin released before the $edge edge of $clock" $blocks]
        lappend result {*}[constraint_arcs $pin $clock [list recovery_$edge removal_$edge] $found $variables]
    }

    # Set against reset
    foreach first $asyncPins {
        foreach second $asyncPins {
            if {[string compare $first $second] >= 0} { continue }
            set firstActive [dict get $role async pins $first level]
            set secondActive [dict get $role async pins $second level]
            set variables [others $inputs [list $first $second]]
            set blocks {}
            foreach side [side_assignments $variables] {
                set both [dict merge $side [list $first $firstActive $second $secondActive]]
                set neither [dict merge $side [list $first [expr {!$firstActive}] $second [expr {!$secondActive}]]]
                set steps [list $both [dict replace $both $first [expr {!$firstActive}]] $neither \
                    $both [dict replace $both $second [expr {!$secondActive}]] $neither]
                lappend blocks [dict create side $side steps $steps compare {2 5}]
            }
            set found [block_search $context "$first and $second released in both orders" $blocks]
            foreach {pin related active} [list $first $second $secondActive $second $first $firstActive] {
                set release [edge_name [expr {!$active}]]
                lappend result {*}[constraint_arcs $pin $related [list non_seq_setup_$release non_seq_hold_$release] $found $variables]
            }
        }
    }

    # Pulse width. An asynchronous pin counts only where its pulse leaves the
    # state it forced.
    foreach pin [concat [list $clock] $asyncPins] {
        set mine [lmap event $events {
            expr {[dict get $event input] eq $pin ? $event : [continue]}
        }]
        if {$pin ne $clock} {
            set active [dict get $role async pins $pin level]
            set mine [lmap event $mine {
                expr {[dict get $event start] != $active && [dict get $event kept] ? $event : [continue]}
            }]
        }
        if {[llength $mine] == 0} { continue }
        set variables [lsearch -all -inline -not -exact $inputs $pin]
        set found {}
        set seen {}
        foreach event $mine {
            set key [list [dict get $event side] [dict get $event start]]
            if {$key in $seen} { continue }
            lappend seen $key
            set first [dict replace [dict get $event side] $pin [dict get $event start]]
            set toggled [dict replace [dict get $event side] $pin [expr {![dict get $event start]}]]
            lappend found [dict create side [dict get $event side] steps [list $first $toggled $first] \
                seeds [dict get $event seeds] compare {0 1}]
        }
        lappend result [constraint_arc $pin $pin min_pulse_width $found $variables]
    }
    return $result
}

# STATE GROUPS
proc epsid::discovery::level_expression {pin level} {
    expr {$level ? $pin : "!$pin"}
}

# clear, preset and clear_preset_var
proc epsid::discovery::async_state {async functions} {
    set state {}
    dict for {pin record} [dict get $async pins] {
        set stored [stored_value [dict get $record forced] $functions]
        dict set state [expr {$stored ? "preset" : "clear"}] [level_expression $pin [dict get $record level]]
    }
    if {[dict size $state] == 2 && [dict get $async both] ne ""} {
        set stored [stored_value [dict get $async both] $functions]
        dict set state clear_preset_var1 [expr {$stored ? "H" : "L"}]
        dict set state clear_preset_var2 [expr {$stored ? "L" : "H"}]
    }
    return $state
}

# IQ from an output row
proc epsid::discovery::stored_value {row functions} {
    dict for {output function} $functions {
        if {$function eq "IQ"} { return [dict get $row $output] }
        if {$function eq "IQN"} { return [expr {![dict get $row $output]}] }
    }
    error "discovery: no output shows the stored state"
}

# The test input of a precontrol gate ORs into the enable just as the enable
# does. Simulation cannot tell the two apart, and the scan name decides.
proc epsid::discovery::gating_state {role outputs} {
    set data [dict get $role data]
    set clock [dict get $role pin]
    set bits [bits [dict get $role table] [llength $data] [lindex $outputs 0]]
    foreach output $outputs {
        if {[bits [dict get $role table] [llength $data] $output] ne $bits} {
            error "discovery: gated outputs [join $outputs {, }] differ"
        }
    }
    set expression [epsid::logic::from_truth $bits $data]
    set literals [lmap term [split $expression |] {string trim $term}]
    foreach literal $literals {
        if {$literal ni $data} {
            error "discovery: the gate enable '$expression' is not an OR of inputs"
        }
    }
    set state [dict create enable [level_expression $clock 0] data_in $expression \
        clock_pin $clock out_pin [lindex $outputs 0]]
    switch -- [llength $literals] {
        1 {
            dict set state gating latch_posedge
            dict set state enable_pin [lindex $literals 0]
        }
        2 {
            set tests [lmap literal $literals {expr {[regexp {^(SE|TE|SCE|TEST)$} $literal] ? $literal : [continue]}}]
            if {[llength $tests] != 1} {
                error "discovery: the gate enable '$expression' has no single scan-enable name to take as its test pin"
            }
            dict set state gating latch_posedge_precontrol
            dict set state test_pin [lindex $tests 0]
            dict set state enable_pin [lsearch -inline -not -exact $literals [lindex $tests 0]]
        }
        default {
            error "discovery: the gate enable '$expression' has more than two inputs"
        }
    }
    return $state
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

    set result [dict create cell $cell corner [dict get $context corner] vdd [dict get $context vdd] \
        inputs $inputs outputs $outputs power [dict get $netlist rails power] ground [dict get $netlist rails ground]]

    # A cell with a storage loop gets the role search even when its truth table
    # looks static. A clock that is the first pin of the Gray order falls only
    # twice in that deck, and SDFLx1 captured 0 both times.
    set table [truth_table $context]
    set role [dict create kind none]
    if {[dict get $table sequential] || [llength [dict get $structure loops]] > 0} {
        set async [async_roles $context [dict get $structure async_candidates]]
        foreach candidate [dict get $structure clock_candidates] {
            if {[dict exists $async pins $candidate]} { continue }
            set role [clock_role $context $candidate [dict get $async inactive]]
            if {[dict get $role kind] ne "none"} { break }
        }
        if {[dict get $role kind] eq "none" && [dict get $table sequential]} {
            error "discovery: $cell is sequential but no clock candidate ([join [dict get $structure clock_candidates] {, }]) acts as a clock or enable"
        }
    }
    if {[dict get $role kind] eq "none"} {
        set functions {}
        foreach output $outputs {
            dict set functions $output [epsid::logic::from_truth [bits [dict get $table seen] [llength $inputs] $output] $inputs]
        }
        dict set result kind combinational
        dict set result functions $functions
        dict set result clock_pins {}
    } else {
        dict set role async $async
        set pin [dict get $role pin]
        dict set result kind [dict get $role kind]
        switch -- [dict get $role kind] {
            ff {
                lassign [state_functions $role $outputs] expression functions
                set state [dict merge [dict create clocked_on [level_expression $pin [dict get $role level]] \
                    next_state $expression] [async_state $async $functions]]
            }
            latch {
                lassign [state_functions $role $outputs] expression functions
                set state [dict merge [dict create enable [level_expression $pin [dict get $role level]] \
                    data_in $expression] [async_state $async $functions]]
            }
            clock_gating {
                set clocked [lmap loop [dict get $structure loops] {
                    expr {[llength [dict get $loop pass_gates]] > 0 ? $loop : [continue]}
                }]
                if {[llength $clocked] != 1} {
                    error "discovery: $cell gates its clock through [llength $clocked] clocked storage loops, where a gating latch has one"
                }
                set state [gating_state $role $outputs]
                set functions {}
                foreach output $outputs {
                    dict set functions $output "$pin & IQ"
                }
            }
        }
        dict set result functions $functions
        dict set result clock_pins [list $pin]
        dict set result state $state
    }

    # Delay and constraint arcs
    set events [events $context]
    dict set result arcs [arcs $context $role $events]
    dict set result constraints [constraints $context $role $events]
    return $result
}

# ARC KEY
proc epsid::discovery::arc_key {arc} {
    list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] \
        [dict get $arc timing_sense] [dict get $arc when]
}

proc epsid::discovery::describe_key {key} {
    lassign $key related pin type sense when
    set text "$related->$pin $type"
    if {$sense ne ""} {
        append text " $sense"
    }
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

# JSON FILES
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
        corner [epsid::util::json_string [dict get $result corner]] \
        vdd [epsid::util::json_number [dict get $result vdd]] \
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
    set constraints {}
    foreach arc [dict get $result constraints] {
        set stimuli {}
        foreach stimulus [dict get $arc stimuli] {
            lappend stimuli [epsid::util::json_object \
                steps [epsid::util::json_array [lmap step [dict get $stimulus steps] {epsid::util::json_number_dict $step}]] \
                seeds [epsid::util::json_number_dict [dict get $stimulus seeds]] \
                compare [epsid::util::json_numbers [dict get $stimulus compare]]]
        }
        set pairs {}
        foreach name {pin related_pin timing_type when} {
            lappend pairs $name [epsid::util::json_string [dict get $arc $name]]
        }
        lappend constraints [epsid::util::json_object {*}$pairs stimuli [epsid::util::json_array $stimuli]]
    }
    lappend fields constraints [epsid::util::json_array $constraints]
    epsid::util::json_object {*}$fields
}

# FILE CHECK
namespace eval epsid::discovery {
    variable name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
    variable kinds {combinational ff latch clock_gating}
    variable delay_types {combinational combinational_rise combinational_fall rising_edge falling_edge preset clear}
    variable senses {positive_unate negative_unate non_unate}
    variable preset_values {L H N T X}
    variable one_edge {combinational_rise rise combinational_fall fall preset rise clear fall}
}

proc epsid::discovery::is_name {value} {
    variable name_pattern
    regexp $name_pattern $value
}

# Problems of a discovery result against the netlist of its cell. No field is
# trusted to have its type, and an error inside the check comes back as a
# problem rather than a pass.
proc epsid::discovery::problems {result netlist} {
    if {[catch {check_result $result $netlist} found]} {
        return [list "discovery check stopped: $found"]
    }
    return $found
}

proc epsid::discovery::check_result {result netlist} {
    variable kinds
    if {![epsid::util::is_dict $result]} {
        return [list "the discovery result '$result' is not a set of fields"]
    }
    if {![epsid::util::is_dict $netlist]} {
        return [list "netlist: '$netlist' is not a set of fields"]
    }
    foreach name {cell rails directions net_nodes} {
        if {![dict exists $netlist $name]} {
            return [list "netlist: no '$name' to check the discovery result against"]
        }
    }
    set missing [epsid::util::missing_keys $result {cell corner vdd kind inputs outputs power ground functions clock_pins arcs constraints}]
    if {[llength $missing] > 0} {
        return [lmap name $missing {string cat "$name: missing"}]
    }
    set inputs [pins $netlist input]
    set outputs [pins $netlist output]
    set found {}

    # Cell and supplies
    foreach {name expected what} [list cell [dict get $netlist cell] cell \
        power [dict get $netlist rails power] "power rail" ground [dict get $netlist rails ground] "ground rail"] {
        set value [dict get $result $name]
        if {![is_name $value]} {
            lappend found "$name: '$value' is not a name"
        } elseif {$value ne $expected} {
            lappend found "$name: '$value' is not $expected, the netlist's $what"
        }
    }

    # The loader compares these with the run
    set corner [dict get $result corner]
    if {![is_name $corner]} {
        lappend found "corner: '$corner' is not a name"
    }
    set vdd [dict get $result vdd]
    if {[catch {epsid::util::decimal $vdd} message]} {
        lappend found "vdd: $message"
    } elseif {$vdd <= 0} {
        lappend found "vdd: '$vdd' is not above 0"
    }

    # Ports
    lappend found {*}[check_pins inputs [dict get $result inputs] $inputs input 1]
    lappend found {*}[check_pins outputs [dict get $result outputs] $outputs output 1]

    # Kind and clock
    set kind [dict get $result kind]
    if {$kind ni $kinds} {
        lappend found "kind: '$kind' is not one of [join $kinds {, }]"
        set kind ""
    }
    set clocks [dict get $result clock_pins]
    set clockProblems [check_pins clock_pins $clocks $inputs input 0]
    lappend found {*}$clockProblems
    set clock ""
    if {$kind ne "" && [llength $clockProblems] == 0} {
        set wanted [expr {$kind eq "combinational" ? 0 : 1}]
        if {[llength $clocks] != $wanted} {
            lappend found "clock_pins: holds [llength $clocks] pins, where a $kind cell has $wanted"
        } else {
            set clock [lindex $clocks 0]
        }
    }

    # Functions and state
    lassign [check_functions [dict get $result functions] $inputs $outputs $kind] problems functions
    lappend found {*}$problems
    lassign [check_state $result $kind $inputs $outputs $clock] problems model
    lappend found {*}$problems

    # Edge of a flop's clock or a latch's opening
    set edge ""
    foreach name {clocked_on enable} {
        if {$kind in {ff latch} && $clock ne "" && [dict exists $result state] \
                && [epsid::util::is_dict [dict get $result state]] && [dict exists $result state $name]} {
            switch -- [string map {" " ""} [dict get $result state $name]] \
                $clock { set edge rising_edge } "!$clock" { set edge falling_edge }
        }
    }

    # Arcs
    set context [dict create inputs $inputs outputs $outputs clock $clock edge $edge \
        nets [dict keys [dict get $netlist net_nodes]] functions $functions model $model]
    foreach group {arcs constraints} {
        set arcs [dict get $result $group]
        if {[catch {llength $arcs}]} {
            lappend found "$group: '$arcs' is not a list"
            continue
        }
        set seen {}
        set number 0
        foreach arc $arcs {
            incr number
            set problems [check_arc $group $number $arc $context]
            lappend found {*}$problems
            if {[llength $problems] > 0} { continue }
            set key [arc_key $arc]
            if {[dict exists $seen $key]} {
                lappend found "$group: two arcs [describe_key $key]"
            }
            dict set seen $key 1
        }
    }

    # Every stimulus of an arc can repeat a problem
    set unique {}
    foreach problem $found {
        if {$problem ni $unique} {
            lappend unique $problem
        }
    }
    return $unique
}

# Names of a pin list. With all set, the list holds exactly the expected pins.
proc epsid::discovery::check_pins {name value expected direction all} {
    if {[catch {llength $value}]} {
        return [list "$name: '$value' is not a list"]
    }
    set found {}
    set seen {}
    foreach item $value {
        if {![is_name $item]} {
            lappend found "$name: '$item' is not a name"
        } elseif {$item in $seen} {
            lappend found "$name: $item is listed twice"
        } elseif {$item ni $expected} {
            lappend found "$name: $item is no $direction of the netlist"
        }
        lappend seen $item
    }
    if {$all} {
        foreach pin $expected {
            if {$pin ni $value} {
                lappend found "$name: the netlist's $direction $pin is missing"
            }
        }
    }
    return $found
}

proc epsid::discovery::state_variables {kind} {
    switch -- $kind {
        combinational { return {} }
        clock_gating { return {IQ} }
        default { return {IQ IQN} }
    }
}

# Parsed expression, or a problem. The expression may use the variables
# given and none of the excluded ones.
proc epsid::discovery::expression {label text variables {excluded {}} {what ""}} {
    if {[catch {epsid::logic::parse $text} ast]} {
        return [list 0 "$label is '$text', which does not parse: $ast"]
    }
    set used [epsid::logic::vars $ast]
    set unknown [lmap name $used {expr {$name in $variables ? [continue] : $name}}]
    if {[llength $unknown] > 0} {
        if {$what eq ""} {
            set what [join $variables {, }]
        }
        return [list 0 "$label is '$text', which uses [join $unknown {, }], not among $what"]
    }
    set own [lmap name $used {expr {$name in $excluded ? $name : [continue]}}]
    if {[llength $own] > 0} {
        return [list 0 "$label is '$text', which uses its own [join $own {, }]"]
    }
    list 1 $ast
}

# Parsed function of each output
proc epsid::discovery::check_functions {functions inputs outputs kind} {
    if {![epsid::util::is_dict $functions]} {
        return [list [list "functions: '$functions' is not a set of output functions"] {}]
    }
    set states [state_variables [expr {$kind eq "" ? "ff" : $kind}]]
    set variables [concat $inputs $states]
    set what "the inputs ([join $inputs {, }])"
    if {$kind eq "combinational"} {
        append what " of a combinational cell"
    } elseif {$kind ne ""} {
        append what " and the state variables of a $kind cell ([join $states {, }])"
    }
    set found {}
    set parsed {}
    dict for {output text} $functions {
        if {$output ni $outputs} {
            lappend found "functions: '$output' is no output of the netlist"
            continue
        }
        lassign [expression "functions: $output" $text $variables {} $what] ok value
        if {$ok} {
            dict set parsed $output $value
        } else {
            lappend found $value
        }
    }
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            lappend found "functions: the output $output has none"
        }
    }
    list $found $parsed
}

# STATE GROUP
# Fields a kind may hold as {required optional}
proc epsid::discovery::state_layout {kind} {
    set async {clear preset clear_preset_var1 clear_preset_var2}
    switch -- $kind {
        ff { return [list {clocked_on next_state} $async] }
        latch { return [list {enable data_in} $async] }
        clock_gating { return {{enable data_in clock_pin out_pin gating enable_pin} {test_pin}} }
    }
}

# Problems and the stored-state model of the sense check. The model is empty
# where the state cannot be used.
proc epsid::discovery::check_state {result kind inputs outputs clock} {
    variable preset_values
    set model [dict create clear "" preset "" both "" enable "" data_in ""]
    set exists [dict exists $result state]
    if {$kind eq ""} {
        return [list {} ""]
    }
    if {$kind eq "combinational"} {
        if {$exists} {
            return [list [list "state: a combinational cell has no state group"] ""]
        }
        return [list {} $model]
    }
    if {!$exists} {
        return [list [list "state: missing, where a $kind cell has one"] ""]
    }
    set state [dict get $result state]
    if {![epsid::util::is_dict $state]} {
        return [list [list "state: '$state' is not a set of fields"] ""]
    }

    # Field names
    lassign [state_layout $kind] required optional
    set found {}
    dict for {name value} $state {
        if {$name ni [concat $required $optional]} {
            lappend found "state: '$name' is not a field of a $kind cell"
        }
    }
    foreach name $required {
        if {![dict exists $state $name]} {
            lappend found "state: $name is missing"
        }
    }
    if {$kind eq "clock_gating" && [dict exists $state gating]} {
        set gating [dict get $state gating]
        if {$gating ni {latch_posedge latch_posedge_precontrol}} {
            lappend found "state: gating is '$gating', not latch_posedge or latch_posedge_precontrol"
        } elseif {($gating eq "latch_posedge_precontrol") != [dict exists $state test_pin]} {
            lappend found "state: a $gating gate [expr {[dict exists $state test_pin] ? {has no} : {needs a}}] test_pin"
        }
    }
    set both [expr {[dict exists $state clear] && [dict exists $state preset]}]
    foreach name {clear_preset_var1 clear_preset_var2} {
        if {![dict exists $state $name]} { continue }
        if {!$both} {
            lappend found "state: $name without both clear and preset"
        } elseif {[dict get $state $name] ni $preset_values} {
            lappend found "state: $name is '[dict get $state $name]', not one of [join $preset_values {, }]"
        }
    }
    if {[dict exists $state clear_preset_var1] != [dict exists $state clear_preset_var2]} {
        lappend found "state: clear_preset_var1 and clear_preset_var2 come together"
    }
    if {[llength $found] > 0} {
        return [list $found ""]
    }

    # Expressions over the inputs
    foreach name {clocked_on next_state enable data_in clear preset} {
        if {![dict exists $state $name]} { continue }
        set text [dict get $state $name]
        lassign [expression "state: $name" $text $inputs] ok ast
        if {!$ok} {
            lappend found $ast
            continue
        }
        if {$name in {clocked_on enable} && $clock ne "" && [epsid::logic::vars $ast] ne [list $clock]} {
            lappend found "state: $name is '$text', which is not over the clock pin $clock alone"
        }
        if {$name in {enable data_in clear preset}} {
            dict set model $name $ast
        }
    }

    # Pins of a gate
    if {$kind eq "clock_gating"} {
        foreach {name expected what} [list clock_pin [list $clock] "the clock pin" out_pin $outputs "an output" \
            enable_pin $inputs "an input" test_pin $inputs "an input"] {
            if {![dict exists $state $name]} { continue }
            if {[dict get $state $name] ni $expected} {
                lappend found "state: $name is '[dict get $state $name]', which is not $what"
            }
        }
    }
    if {[dict exists $state clear_preset_var1]} {
        dict set model both [dict get $state clear_preset_var1]
    }
    if {[llength $found] > 0} {
        return [list $found ""]
    }
    list {} $model
}

# ARCS
proc epsid::discovery::check_arc {group number arc context} {
    variable delay_types
    variable senses
    variable one_edge
    set inputs [dict get $context inputs]
    set outputs [dict get $context outputs]
    if {![epsid::util::is_dict $arc]} {
        return [list "$group: item $number is '$arc', not a set of fields"]
    }
    set missing [epsid::util::missing_keys $arc {pin related_pin timing_type timing_sense when stimuli}]
    if {[llength $missing] > 0} {
        return [list "$group: item $number has no [join $missing {, }]"]
    }
    set name "$group: [describe_key [arc_key $arc]]"
    set pin [dict get $arc pin]
    set related [dict get $arc related_pin]
    set type [dict get $arc timing_type]
    set sense [dict get $arc timing_sense]
    set delay [expr {$group eq "arcs"}]
    set found {}

    # Type and sense
    set kind [expr {$delay ? "delay" : "check"}]
    if {![epsid::timing::known $type] || [epsid::timing::kind $type] ne $kind} {
        lappend found "$name has the timing type '$type', which is no $kind type"
    } elseif {$delay && $type ni $delay_types} {
        lappend found "$name has the timing type '$type', which discovery never writes"
    }
    if {$delay && $sense ni $senses} {
        lappend found "$name has the timing sense '$sense', not one of [join $senses {, }]"
    } elseif {!$delay && $sense ne ""} {
        lappend found "$name has the timing sense '$sense', where a constraint has none"
    }

    # Pins
    foreach field {pin related_pin} value [list $pin $related] {
        set wanted [expr {$delay && $field eq "pin" ? "output" : "input"}]
        if {$value ni [concat $inputs $outputs]} {
            lappend found "$name has the $field '$value', which is no pin of the cell"
        } elseif {$value ni [expr {$wanted eq "input" ? $inputs : $outputs}]} {
            lappend found "$name has the $field '$value', which is no $wanted of the cell"
        }
    }

    # when
    set when [dict get $arc when]
    set condition ""
    if {$when ne ""} {
        lassign [expression "$name: when" $when $inputs [list $pin $related]] ok condition
        if {!$ok} {
            lappend found $condition
            set condition "invalid"
        } elseif {1 ni [epsid::logic::truth $when [epsid::logic::vars $condition]]} {
            lappend found "$name: when is '$when', which is never true"
            set condition "invalid"
        }
    }

    # Stimuli
    set stimuli [dict get $arc stimuli]
    if {[catch {llength $stimuli}]} {
        lappend found "$name has the stimuli '$stimuli', which is not a list"
    } elseif {[llength $stimuli] == 0} {
        lappend found "$name has no stimulus"
    } else {
        foreach stimulus $stimuli {
            if {$delay} {
                lappend found {*}[check_toggle $name $stimulus $arc $condition $context]
            } else {
                lappend found {*}[check_sequence $name $stimulus $context]
            }
        }
    }
    if {!$delay || [llength $found] > 0} {
        return $found
    }

    # Edge arcs stand apart from the function
    if {$type in {rising_edge falling_edge}} {
        if {$sense ne "non_unate"} {
            lappend found "$name has the timing sense '$sense', where an edge arc is non_unate"
        }
        if {$related ne [dict get $context clock]} {
            lappend found "$name is an edge arc from $related, which is not the clock pin"
        } elseif {[dict get $context edge] ni [list "" $type]} {
            lappend found "$name is a $type arc, where the state group's clock gives [dict get $context edge]"
        }
        return $found
    }

    # Sense from the function
    set model [dict get $context model]
    if {$model eq "" || ![dict exists $context functions $pin]} {
        return $found
    }
    set only [expr {[dict exists $one_edge $type] ? [dict get $one_edge $type] : ""}]
    set computed [function_sense [dict get $context functions $pin] $model $related $inputs $condition $only]
    if {$computed eq ""} {
        lappend found "$name: the function of $pin never [expr {$only eq "" ? "moves" : "${only}s"}] with $related where its when holds"
    } elseif {$computed ne $sense} {
        lappend found "$name has the timing sense '$sense', but the function of $pin makes it $computed"
    }
    return $found
}

# Levels of a dict of pins or nodes, keyed by the names given
proc epsid::discovery::check_levels {name what levels names {exact 1}} {
    if {![epsid::util::is_dict $levels]} {
        return [list "$name has a stimulus whose $what is '$levels', not a set of levels"]
    }
    set found {}
    dict for {node level} $levels {
        if {$node ni $names} {
            lappend found "$name has a stimulus whose $what sets '$node', which is not [expr {$exact ? "another input" : "a net of the netlist"}]"
        } elseif {$level ni {0 1}} {
            lappend found "$name has a stimulus that sets $node to '$level', not 0 or 1"
        }
    }
    if {$exact} {
        foreach node $names {
            if {![dict exists $levels $node]} {
                lappend found "$name has a stimulus whose $what leaves $node unset"
            }
        }
    }
    return $found
}

# A delay stimulus toggles the related pin once from a full side state
proc epsid::discovery::check_toggle {name stimulus arc condition context} {
    variable one_edge
    if {![epsid::util::is_dict $stimulus]} {
        return [list "$name has a stimulus '$stimulus' that is not a set of fields"]
    }
    set missing [epsid::util::missing_keys $stimulus {input start side seeds input_edge output_edge}]
    if {[llength $missing] > 0} {
        return [list "$name has a stimulus without [join $missing {, }]"]
    }
    set related [dict get $arc related_pin]
    set inputs [dict get $context inputs]
    set found {}
    if {$related in $inputs && [dict get $stimulus input] ne $related} {
        lappend found "$name has a stimulus that toggles '[dict get $stimulus input]', not its related_pin"
    }
    set start [dict get $stimulus start]
    if {$start ni {0 1}} {
        lappend found "$name has a stimulus that sets start to '$start', not 0 or 1"
    }
    foreach field {input_edge output_edge} {
        if {[dict get $stimulus $field] ni {rise fall}} {
            lappend found "$name has a stimulus whose $field is '[dict get $stimulus $field]'"
        }
    }
    if {$start in {0 1} && [dict get $stimulus input_edge] ne [expr {$start ? "fall" : "rise"}]} {
        lappend found "$name has a stimulus whose input_edge '[dict get $stimulus input_edge]' does not start at $start"
    }
    set type [dict get $arc timing_type]
    if {[dict exists $one_edge $type] && [dict get $stimulus output_edge] ne [dict get $one_edge $type]} {
        lappend found "$name has a stimulus whose output_edge is '[dict get $stimulus output_edge]', where a $type arc has [dict get $one_edge $type] only"
    }
    set side [dict get $stimulus side]
    set sideProblems {}
    if {$related in $inputs} {
        set sideProblems [check_levels $name side $side [others $inputs [list $related]]]
    }
    lappend found {*}$sideProblems
    lappend found {*}[check_levels $name seeds [dict get $stimulus seeds] [dict get $context nets] 0]
    if {$related in $inputs && [llength $sideProblems] == 0 && $condition ni {"" invalid}
        && ![epsid::logic::evaluate $condition $side]} {
        lappend found "$name has a stimulus whose side [epsid::deck::describe_side $side] is outside its when"
    }
    return $found
}

# A constraint stimulus is a sequence of full input vectors, two of them compared
proc epsid::discovery::check_sequence {name stimulus context} {
    if {![epsid::util::is_dict $stimulus]} {
        return [list "$name has a stimulus '$stimulus' that is not a set of fields"]
    }
    set missing [epsid::util::missing_keys $stimulus {steps seeds compare}]
    if {[llength $missing] > 0} {
        return [list "$name has a stimulus without [join $missing {, }]"]
    }
    set found {}
    set steps [dict get $stimulus steps]
    if {[catch {llength $steps}]} {
        return [list "$name has a stimulus whose steps '$steps' are not a list"]
    }
    foreach step $steps {
        lappend found {*}[check_levels $name step $step [dict get $context inputs]]
    }
    lappend found {*}[check_levels $name seeds [dict get $stimulus seeds] [dict get $context nets] 0]
    set compare [dict get $stimulus compare]
    if {[catch {llength $compare}] || [llength $compare] != 2} {
        lappend found "$name has a stimulus that compares [expr {[catch {llength $compare} count] ? "'$compare'" : $count}] steps, not two"
        return $found
    }
    set outside [lmap index $compare {
        expr {[string is digit -strict $index] && $index < [llength $steps] ? [continue] : $index}
    }]
    if {[llength $outside] > 0} {
        lappend found "$name has a stimulus that compares step '[lindex $outside 0]' of [llength $steps]"
    } elseif {[lindex $compare 0] >= [lindex $compare 1]} {
        lappend found "$name has a stimulus that compares step [lindex $compare 0] with the step [lindex $compare 1] before or at it"
    }
    return $found
}

# SENSE OF A FUNCTION
# Every vector of the other inputs where when holds is taken with the related
# pin rising and falling, from either stored value. The stored value follows
# clear, preset and an open latch, and is held otherwise (a flop's edge is not
# modelled). The arc is positive_unate where the output only moves with the
# pin, negative_unate where it only moves against it and non_unate where it
# does both. Only output edges of the given direction count when one is given.
# Empty where the output never moves.
proc epsid::discovery::function_sense {function model related inputs condition only} {
    set others [others $inputs [list $related]]
    set pairs {}
    foreach side [side_assignments $others] {
        if {$condition ne "" && ![epsid::logic::evaluate $condition $side]} { continue }
        foreach start {0 1} {
            set before [dict replace $side $related $start]
            set after [dict replace $side $related [expr {!$start}]]
            foreach previous {0 1} {
                foreach first [stored_values $model $before $previous] {
                    foreach second [stored_values $model $after $first] {
                        set from [output_value $function $before $first]
                        set to [output_value $function $after $second]
                        if {$from == $to} { continue }
                        set edge [expr {$to ? "rise" : "fall"}]
                        if {$only ne "" && $edge ne $only} { continue }
                        lappend pairs [expr {$start ? "fall" : "rise"}] $edge
                    }
                }
            }
        }
    }
    if {[llength $pairs] == 0} {
        return ""
    }
    sense_of $pairs
}

proc epsid::discovery::asserted {model name vector} {
    expr {[dict get $model $name] ne "" && [epsid::logic::evaluate [dict get $model $name] $vector]}
}

# Stored values possible under a vector after the previous one. T and X with
# clear and preset both asserted can leave either value.
proc epsid::discovery::stored_values {model vector previous} {
    set clear [asserted $model clear $vector]
    set preset [asserted $model preset $vector]
    if {$clear && $preset} {
        switch -- [dict get $model both] {
            L { return 0 }
            H { return 1 }
            N { return $previous }
            default { return {0 1} }
        }
    }
    if {$clear} { return 0 }
    if {$preset} { return 1 }
    if {[asserted $model enable $vector]} {
        return [epsid::logic::evaluate [dict get $model data_in] $vector]
    }
    return $previous
}

proc epsid::discovery::output_value {function vector stored} {
    epsid::logic::evaluate $function [dict merge $vector [list IQ $stored IQN [expr {!$stored}]]]
}

# JSON READER
# Fields in discover's order. Only a missing top-level field fails here, and
# an arc or stimulus of another shape is kept as it is for problems to name.
proc epsid::discovery::from_json {text} {
    set data [json::json2dict $text]
    set result {}
    foreach name {cell corner vdd inputs outputs power ground kind functions clock_pins arcs constraints} {
        if {![dict exists $data $name]} {
            error "discovery file has no '$name'"
        }
        if {$name ni {arcs constraints}} {
            dict set result $name [dict get $data $name]
        }
    }
    if {[dict exists $data state]} {
        dict set result state [dict get $data state]
    }
    dict set result arcs [records [dict get $data arcs] {input start side seeds input_edge output_edge} 0]
    dict set result constraints [records [dict get $data constraints] {steps seeds compare} 1]
    return $result
}

# A constraint arc has no sense in the file and an empty one in the result
proc epsid::discovery::records {items stimulusFields constraint} {
    if {[catch {llength $items}]} {
        return $items
    }
    lmap item $items {
        if {![epsid::util::is_dict $item]} {
            set item
        } else {
            if {$constraint} {
                dict set item timing_sense ""
            }
            set record [pick $item {pin related_pin timing_type timing_sense when}]
            if {[dict exists $item stimuli]} {
                set stimuli [dict get $item stimuli]
                if {![catch {llength $stimuli}]} {
                    set stimuli [lmap stimulus $stimuli {pick $stimulus $stimulusFields}]
                }
                dict set record stimuli $stimuli
            }
            set record
        }
    }
}

proc epsid::discovery::pick {item names} {
    if {![epsid::util::is_dict $item]} {
        return $item
    }
    set record {}
    foreach name $names {
        if {[dict exists $item $name]} {
            dict set record $name [dict get $item $name]
        }
    }
    return $record
}

# STAGE FILE
proc epsid::discovery::file_fields {text} {
    set discovery [from_json $text]
    set made {}
    foreach name {cell corner vdd} {
        dict set made $name [dict get $discovery $name]
    }
    dict create discovery $discovery made $made
}

proc epsid::discovery::file_text {fields made} {
    to_json [dict merge [dict get $fields discovery] $made]
}

proc epsid::discovery::file_problems {fields record settings} {
    problems [dict get $fields discovery] [dict get $record netlist]
}

epsid::filekind::declare discovery {
    file discovery.json conditions nominal fields discovery read epsid::discovery::file_fields
    write epsid::discovery::file_text check epsid::discovery::file_problems needs netlist
}
