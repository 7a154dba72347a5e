package require epsid::util
package require epsid::filekind
package provide epsid::structure 0.1

namespace eval epsid::structure {}

# CCC GRAPH
# Edge from component a to b when a net of a drives a gate of b (a == b allowed).
proc epsid::structure::graph {cccs} {
    set edges {}
    set count [llength $cccs]
    for {set a 0} {$a < $count} {incr a} {
        set targets {}
        set nets [dict get [lindex $cccs $a] nets]
        for {set b 0} {$b < $count} {incr b} {
            foreach net [dict get [lindex $cccs $b] inputs] {
                if {$net in $nets} {
                    lappend targets $b
                    break
                }
            }
        }
        dict set edges $a $targets
    }
    return $edges
}

# Tarjan's strongly connected components, iterative over a dict node -> successors
proc epsid::structure::scc {edges} {
    set index 0
    set stack {}
    set order {}
    set low {}
    set onStack {}
    set components {}
    foreach root [lsort -integer [dict keys $edges]] {
        if {[dict exists $order $root]} { continue }
        set work [list [list $root 0]]
        while {[llength $work] > 0} {
            lassign [lindex $work end] node next
            if {$next == 0} {
                dict set order $node $index
                dict set low $node $index
                incr index
                lappend stack $node
                dict set onStack $node 1
            }
            set successors [dict get $edges $node]
            if {$next < [llength $successors]} {
                lset work end 1 [expr {$next + 1}]
                set peer [lindex $successors $next]
                if {![dict exists $order $peer]} {
                    lappend work [list $peer 0]
                } elseif {[dict exists $onStack $peer]} {
                    dict set low $node [expr {min([dict get $low $node], [dict get $order $peer])}]
                }
                continue
            }
            set work [lrange $work 0 end-1]
            if {[llength $work] > 0} {
                set caller [lindex $work end 0]
                dict set low $caller [expr {min([dict get $low $caller], [dict get $low $node])}]
            }
            if {[dict get $low $node] == [dict get $order $node]} {
                set component {}
                while 1 {
                    set top [lindex $stack end]
                    set stack [lrange $stack 0 end-1]
                    dict unset onStack $top
                    lappend component $top
                    if {$top == $node} { break }
                }
                lappend components [lsort -integer $component]
            }
        }
    }
    return $components
}

# STORAGE LOOPS
proc epsid::structure::loops {cccs} {
    set edges [graph $cccs]
    set loops {}
    foreach component [scc $edges] {
        set selfLoop [expr {[llength $component] == 1 && $component in [dict get $edges $component]}]
        if {[llength $component] < 2 && !$selfLoop} { continue }
        set nodes {}
        foreach a $component {
            foreach net [dict get [lindex $cccs $a] nets] {
                foreach b $component {
                    if {$net in [dict get [lindex $cccs $b] inputs] && $net ni $nodes} {
                        lappend nodes $net
                    }
                }
            }
        }
        lappend loops [dict create cccs $component nodes [lsort $nodes]]
    }
    return $loops
}

# Static inverters: a component with one gate net, one output and one pull-up and pull-down path
proc epsid::structure::inverters {netlist} {
    set byName {}
    foreach device [dict get $netlist devices] {
        dict set byName [dict get $device name] $device
    }
    set pairs {}
    foreach ccc [dict get $netlist cccs] {
        set inputs [dict get $ccc inputs]
        set outputs [dict get $ccc outputs]
        if {[llength $inputs] != 1 || [llength $outputs] != 1 || [llength [dict get $ccc nets]] != 1} {
            continue
        }
        set types [lsort -unique [lmap name [dict get $ccc devices] {dict get $byName $name type}]]
        if {$types eq {n p}} {
            dict set pairs [lindex $inputs 0] [lindex $outputs 0]
        }
    }
    return $pairs
}

# Nets reached from a net through inverters and buffers
proc epsid::structure::cone {inverters net} {
    set cone [list $net]
    set frontier [list $net]
    while {[llength $frontier] > 0} {
        set next {}
        foreach item $frontier {
            if {[dict exists $inverters $item]} {
                set out [dict get $inverters $item]
                if {$out ni $cone} {
                    lappend cone $out
                    lappend next $out
                }
            }
        }
        set frontier $next
    }
    return $cone
}

proc epsid::structure::complementary {inverters a b} {
    expr {([dict exists $inverters $a] && [dict get $inverters $a] eq $b) ||
          ([dict exists $inverters $b] && [dict get $inverters $b] eq $a)}
}

# CANDIDATES
# A pass device sits in a loop, is gated by a net that is no loop node, and has a
# device of the other type in the same component gated by that net's complement
# (transmission gates and clocked stacks). A data stack gated by one net on both
# types is no pass device.
proc epsid::structure::analyse {netlist} {
    set cccs [dict get $netlist cccs]
    set rails [dict values [dict get $netlist rails]]
    set directions [dict get $netlist directions]
    set inverters [inverters $netlist]
    set loops [loops $cccs]
    set byName {}
    foreach device [dict get $netlist devices] {
        dict set byName [dict get $device name] $device
    }

    set loopRecords {}
    foreach loop $loops {
        set nodes [dict get $loop nodes]
        set pass {}
        set pullers {}
        foreach which [dict get $loop cccs] {
            set members [dict get [lindex $cccs $which] devices]
            foreach name $members {
                set device [dict get $byName $name]
                set gate [dict get $device net_g]
                if {$gate in $nodes} { continue }
                foreach peerName $members {
                    set peer [dict get $byName $peerName]
                    if {[dict get $peer type] ne [dict get $device type] &&
                        [complementary $inverters $gate [dict get $peer net_g]]} {
                        lappend pass $name
                        break
                    }
                }
                set channel [list [dict get $device net_d] [dict get $device net_s]]
                foreach node $nodes {
                    foreach rail $rails {
                        if {[lsort $channel] eq [lsort [list $node $rail]]} {
                            lappend pullers $name
                        }
                    }
                }
            }
        }
        dict set loop pass_devices [lsort -unique $pass]
        dict set loop pull_devices [lsort -unique $pullers]
        dict set loop pass_gates [lsort -unique [lmap name $pass {dict get $byName $name net_g}]]
        dict set loop pull_gates [lsort -unique [lmap name [dict get $loop pull_devices] {dict get $byName $name net_g}]]
        lappend loopRecords $loop
    }

    set clocks {}
    set asyncs {}
    dict for {port direction} $directions {
        if {$direction ne "input"} { continue }
        set reach [cone $inverters $port]
        set clocked 0
        set missed 0
        set any 0
        foreach loop $loopRecords {
            foreach gate [dict get $loop pull_gates] {
                if {$gate in $reach} { set any 1 }
            }
            # a loop written through no pass device has no clock to find
            if {[llength [dict get $loop pass_gates]] == 0} { continue }
            incr clocked
            set hit 0
            foreach gate [dict get $loop pass_gates] {
                if {$gate in $reach} { set hit 1 }
            }
            if {!$hit} { incr missed }
        }
        if {$clocked > 0 && $missed == 0} { lappend clocks $port }
        if {$any} { lappend asyncs $port }
    }

    return [dict create loops $loopRecords clock_candidates $clocks async_candidates $asyncs \
        inverters $inverters]
}

# SWITCH-LEVEL SETTLING
# Gives every net a value from the inputs and chosen loop seeds. Used only to
# write consistent .ic lines; every role is decided by simulation.
proc epsid::structure::evaluate {netlist values} {
    set rails [dict get $netlist rails]
    set power [dict get $rails power]
    set ground [dict get $rails ground]
    dict set values $power 1
    dict set values $ground 0
    foreach ccc [dict get $netlist cccs] {
        set devices [dict get $ccc devices]
        set sure {}
        set maybe {}
        foreach device [dict get $netlist devices] {
            if {[dict get $device name] ni $devices} { continue }
            set gate X
            if {[dict exists $values [dict get $device net_g]]} {
                set gate [dict get $values [dict get $device net_g]]
            }
            set on [expr {[dict get $device type] eq "n" ? "1" : "0"}]
            set ends [list [dict get $device net_d] [dict get $device net_s]]
            if {$gate eq $on} {
                lappend sure $ends
                lappend maybe $ends
            } elseif {$gate eq "X"} {
                lappend maybe $ends
            }
        }
        set sureUp [reach $sure $power]
        set sureDown [reach $sure $ground]
        set maybeUp [reach $maybe $power]
        set maybeDown [reach $maybe $ground]
        # a net keeps a known value unless it is surely driven
        foreach net [dict get $ccc nets] {
            set known [expr {[dict exists $values $net] && [dict get $values $net] ne "X"}]
            if {$net in $sureUp && $net ni $maybeDown} {
                dict set values $net 1
            } elseif {$net in $sureDown && $net ni $maybeUp} {
                dict set values $net 0
            } elseif {!$known && ($net in $maybeUp || $net in $maybeDown)} {
                dict set values $net X
            }
        }
    }
    return $values
}

proc epsid::structure::reach {links start} {
    set seen [list $start]
    set changed 1
    while {$changed} {
        set changed 0
        foreach link $links {
            lassign $link a b
            if {$a in $seen && $b ni $seen} {
                lappend seen $b
                set changed 1
            } elseif {$b in $seen && $a ni $seen} {
                lappend seen $a
                set changed 1
            }
        }
    }
    return $seen
}

proc epsid::structure::fixpoint {netlist values} {
    for {set round 0} {$round < 100} {incr round} {
        set next [evaluate $netlist $values]
        if {$next eq $values} {
            return $values
        }
        set values $next
    }
    error "switch-level settling of [dict get $netlist cell] does not converge"
}

# Levels of every net for an input vector and loop seeds. Every loop node must
# come out at 0 or 1, because a deck must start from a defined storage state.
proc epsid::structure::defined_levels {netlist structure vector seeds} {
    set levels [stack_levels $netlist [fixpoint $netlist [dict merge $vector $seeds]]]
    foreach loop [dict get $structure loops] {
        foreach node [dict get $loop nodes] {
            if {![dict exists $levels $node] || [dict get $levels $node] ni {0 1}} {
                error "storage node $node of [dict get $netlist cell] has no defined level for [join [lmap {pin value} $vector {string cat $pin = $value}] { }]"
            }
        }
    }
    return $levels
}

# A net that the logic leaves without a level and that only the channels of
# one device type reach, gates and ports aside, is an inner node of a stack
# whose devices are all off. It takes the level of its type's rail (1 for p,
# 0 for n): devices of one type pull a node fully to their own rail only, so
# that is the level it keeps after a path to the rail was last on.
# Without it the node starts at 0 V under uic, and below threshold it stays
# near there for microseconds: DFFHQNx2's p stack node N_13_1 held 4.5 mV at
# the clock edge of a 0.20 V deck and 0.19 V after a clocked history, and the
# clock to QN fall slew read 14.34 ns against 15.06 ns with the node at the
# rail and 15.15 ns in signoff's run (doc/method.md).
proc epsid::structure::stack_levels {netlist levels} {
    set fixed [concat [dict values [dict get $netlist rails]] [dict get $netlist ports]]
    set reach {}
    set gates {}
    foreach device [dict get $netlist devices] {
        foreach terminal {net_d net_s} {
            dict lappend reach [dict get $device $terminal] [dict get $device type]
        }
        lappend gates [dict get $device net_g]
    }
    dict for {net types} $reach {
        if {$net in $fixed || $net in $gates} { continue }
        if {[dict exists $levels $net] && [dict get $levels $net] in {0 1}} { continue }
        set types [lsort -unique $types]
        if {$types eq "p"} {
            dict set levels $net 1
        } elseif {$types eq "n"} {
            dict set levels $net 0
        }
    }
    return $levels
}

# Every consistent state of the loops for one input vector. The first loop node
# left at X takes a seed of 0 and of 1 in turn, until no loop node is X.
proc epsid::structure::states {netlist structure inputs} {
    set loopNodes {}
    foreach loop [dict get $structure loops] {
        lappend loopNodes {*}[dict get $loop nodes]
    }
    set pending [list [list $inputs {}]]
    set results {}
    while {[llength $pending] > 0} {
        lassign [lindex $pending 0] values seeds
        set pending [lrange $pending 1 end]
        set values [fixpoint $netlist $values]
        set open {}
        foreach node $loopNodes {
            if {![dict exists $values $node] || [dict get $values $node] eq "X"} {
                lappend open $node
            }
        }
        if {[llength $open] == 0} {
            lappend results [dict create values $values seeds $seeds]
            continue
        }
        if {[dict size $seeds] >= 4} {
            error "loops of [dict get $netlist cell] stay undefined after seeding [join [dict keys $seeds] {, }]"
        }
        set node [lindex $open 0]
        foreach level {0 1} {
            lappend pending [list [dict replace $values $node $level] [dict replace $seeds $node $level]]
        }
    }
    return $results
}

# JSON
proc epsid::structure::to_json {cell structure} {
    set loops [lmap loop [dict get $structure loops] {
        set pairs [list cccs [epsid::util::json_numbers [dict get $loop cccs]]]
        foreach key {nodes pass_devices pull_devices pass_gates pull_gates} {
            lappend pairs $key [epsid::util::json_strings [dict get $loop $key]]
        }
        epsid::util::json_object {*}$pairs
    }]
    epsid::util::json_object cell [epsid::util::json_string $cell] loops [epsid::util::json_array $loops] \
        clock_candidates [epsid::util::json_strings [dict get $structure clock_candidates]] \
        async_candidates [epsid::util::json_strings [dict get $structure async_candidates]] \
        inverters [epsid::util::json_string_dict [dict get $structure inverters]]
}

# Structure of a stored file; its cell is checked by the reader of the file
proc epsid::structure::from_json {text} {
    set data [json::json2dict $text]
    if {![dict exists $data cell]} {
        error "structure file has no 'cell'"
    }
    set result {}
    foreach name {loops clock_candidates async_candidates inverters} {
        if {![dict exists $data $name]} {
            error "structure file has no '$name'"
        }
        dict set result $name [dict get $data $name]
    }
    return $result
}

# STORED STRUCTURE CHECK
# Problems of a structure read from its file against the netlist of the cell,
# each naming its field
proc epsid::structure::problems {structure netlist} {
    if {[catch {
        set nets [dict keys [dict get $netlist net_nodes]]
        set gates {}
        foreach device [dict get $netlist devices] {
            dict set gates [dict get $device name] [dict get $device net_g]
        }
        set inputs {}
        dict for {port direction} [dict get $netlist directions] {
            if {$direction eq "input"} { lappend inputs $port }
        }
        set cccCount [llength [dict get $netlist cccs]]
    }]} {
        return [list "netlist: cannot be read, so the structure cannot be checked against it"]
    }
    if {![epsid::util::is_dict $structure]} {
        return [list "structure: not an object"]
    }
    set found {}
    foreach field {loops clock_candidates async_candidates inverters} {
        if {![dict exists $structure $field]} {
            lappend found "$field: missing"
        }
    }
    if {[llength $found] > 0} {
        return $found
    }

    # Storage loops
    set loops [dict get $structure loops]
    if {[catch {llength $loops}]} {
        lappend found "loops: not a list"
        set loops {}
    }
    set taken {}
    set index 0
    foreach loop $loops {
        incr index
        set fields {cccs nodes pass_devices pull_devices pass_gates pull_gates}
        set lists [expr {[epsid::util::is_dict $loop] && [lsort [dict keys $loop]] eq [lsort $fields]}]
        foreach key $fields {
            if {$lists && [catch {llength [dict get $loop $key]}]} { set lists 0 }
        }
        if {!$lists} {
            lappend found "loops: loop $index is not an object of the lists [join $fields {, }]"
            continue
        }
        if {[llength [dict get $loop cccs]] == 0} {
            lappend found "loops: loop $index has no components"
        }
        foreach which [dict get $loop cccs] {
            if {![regexp {^(0|[1-9][0-9]*)$} $which] || $which >= $cccCount} {
                lappend found "loops: loop $index has the component '$which', not a whole number below $cccCount"
            } elseif {[dict exists $taken $which]} {
                lappend found "loops: component $which is in loops [dict get $taken $which] and $index"
            } else {
                dict set taken $which $index
            }
        }
        if {[llength [dict get $loop nodes]] == 0} {
            lappend found "loops: loop $index has no nodes"
        }
        foreach key {nodes pass_gates pull_gates} {
            foreach net [dict get $loop $key] {
                if {$net ni $nets} {
                    lappend found "loops: loop $index has '$net' in $key, which is no net of the netlist"
                }
            }
        }
        foreach kind {pass pull} {
            set known 1
            foreach name [dict get $loop ${kind}_devices] {
                if {![dict exists $gates $name]} {
                    lappend found "loops: loop $index has '$name' in ${kind}_devices, which is no transistor of the netlist"
                    set known 0
                }
            }
            if {$known} {
                set expected [lsort -unique [lmap name [dict get $loop ${kind}_devices] {dict get $gates $name}]]
                if {[lsort -unique [dict get $loop ${kind}_gates]] ne $expected} {
                    lappend found "loops: loop $index has ${kind}_gates [dict get $loop ${kind}_gates], but its ${kind}_devices are gated by $expected"
                }
            }
        }
    }

    # Candidates and inverters
    foreach field {clock_candidates async_candidates} {
        set candidates [dict get $structure $field]
        if {[catch {llength $candidates}]} {
            lappend found "$field: not a list"
            continue
        }
        set seen {}
        foreach pin $candidates {
            if {$pin ni $inputs} {
                lappend found "$field: '$pin' is not an input port"
            } elseif {$pin in $seen} {
                lappend found "$field: $pin is given twice"
            }
            lappend seen $pin
        }
    }
    set inverters [dict get $structure inverters]
    if {![epsid::util::is_dict $inverters]} {
        lappend found "inverters: not an object"
        set inverters {}
    }
    dict for {from to} $inverters {
        foreach net [list $from $to] {
            if {$net ni $nets} {
                lappend found "inverters: '$net' is no net of the netlist"
            }
        }
        if {$from eq $to} {
            lappend found "inverters: $from drives itself"
        }
    }

    # The file holds nothing but the analysis of the netlist, so any other
    # content is from another netlist or was edited
    if {[llength $found] > 0} {
        return $found
    }
    if {[catch {analyse $netlist} derived]} {
        return [list "netlist: cannot be analysed, so the structure cannot be compared with it: $derived"]
    }
    foreach field {loops clock_candidates async_candidates inverters} {
        if {[stored_form $field [dict get $structure $field]] ne [stored_form $field [dict get $derived $field]]} {
            lappend found "$field: not what the netlist gives ([dict get $derived $field])"
        }
    }
    return $found
}

# A field compared without order
proc epsid::structure::stored_form {field value} {
    switch -- $field {
        loops {
            lsort [lmap loop $value {
                lmap key {cccs nodes pass_devices pull_devices pass_gates pull_gates} {lsort [dict get $loop $key]}
            }]
        }
        inverters { lsort -stride 2 -index 0 $value }
        default { lsort $value }
    }
}

# STAGE FILE
proc epsid::structure::file_fields {text} {
    set structure [from_json $text]
    dict create structure $structure made [dict create cell [dict get [json::json2dict $text] cell]]
}

proc epsid::structure::file_text {fields made} {
    to_json [dict get $made cell] [dict get $fields structure]
}

proc epsid::structure::file_problems {fields record settings} {
    problems [dict get $fields structure] [dict get $record netlist]
}

epsid::filekind::declare structure {
    file structure.json conditions cell fields structure read epsid::structure::file_fields
    write epsid::structure::file_text check epsid::structure::file_problems needs netlist
}
