package require epsid::util
package require epsid::filekind
package require epsid::kit
package provide epsid::netlist 0.1

namespace eval epsid::netlist {
    variable libraries {}
}

# LOGICAL LINES
# Joins '+' continuations, drops '*' comments and Calibre's '$' annotations.
proc epsid::netlist::logical_lines {text {first 1}} {
    set lines {}
    set number [expr {$first - 1}]
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set cut [string first " \$" " $line"]
        if {$cut >= 0} {
            set line [string trimright [string range $line 0 [expr {$cut - 1}]]]
            if {$line eq ""} { continue }
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# SUBCIRCUIT INDEX
# The .subckt lines of a file are found by one search over its text, and only
# the blocks that a cell needs are parsed. Each block runs to the next .subckt.
proc epsid::netlist::index {text} {
    set spans [regexp -all -inline -indices -line -nocase {^[ \t]*\.subckt[ \t]+([^ \t\r\n]+)} $text]
    set blocks {}
    set line 1
    set previous 0
    set count [expr {[llength $spans] / 2}]
    for {set number 0} {$number < $count} {incr number} {
        lassign [lindex $spans [expr {2 * $number}]] start
        lassign [lindex $spans [expr {2 * $number + 1}]] nameStart nameEnd
        incr line [regexp -all {\n} [string range $text $previous [expr {$start - 1}]]]
        set previous $start
        if {$number + 1 < $count} {
            set end [expr {[lindex $spans [expr {2 * $number + 2}] 0] - 1}]
        } else {
            set end [expr {[string length $text] - 1}]
        }
        set name [string range $text $nameStart $nameEnd]
        dict set blocks [string tolower $name] [dict create name $name start $start end $end line $line \
            last [expr {$number + 1 == $count}]]
    }
    list $text $blocks
}

# Ports and body lines of one block
proc epsid::netlist::parse_block {text block} {
    set lines [logical_lines [string range $text [dict get $block start] [dict get $block end]] [dict get $block line]]
    set name [dict get $block name]
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0 1]] 2 end]
    set body {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq ".ends"} {
            return [dict create name $name ports $ports body $body line [dict get $block line]]
        }
        lappend body $entry
    }
    if {[dict get $block last]} {
        error "subcircuit $name is truncated: no .ends"
    }
    set next [expr {[dict get $block line] + [regexp -all {\n} [string range $text [dict get $block start] [dict get $block end]]]}]
    error "line $next: .subckt inside $name, which has no .ends"
}

# The kit netlist is read and indexed once a run
proc epsid::netlist::library {path} {
    variable libraries
    if {![dict exists $libraries $path]} {
        dict set libraries $path [index [epsid::util::read_file $path]]
    }
    dict get $libraries $path
}

# Cells of a list that the file does not hold
proc epsid::netlist::absent {path cells} {
    lassign [library $path] text blocks
    lmap cell $cells {
        expr {[dict exists $blocks [string tolower $cell]] ? [continue] : $cell}
    }
}

# The cell and its PM_ blocks: name as written in the file, and the blocks
proc epsid::netlist::blocks {path cell} {
    lassign [library $path] text index
    set wanted [string tolower $cell]
    if {![dict exists $index $wanted]} {
        error "cell $cell not found in the netlist"
    }
    set blocks [dict create $wanted [parse_block $text [dict get $index $wanted]]]
    foreach name [dict keys $index "pm_${wanted}%*"] {
        dict set blocks $name [parse_block $text [dict get $index $name]]
    }
    list $wanted $blocks
}

proc epsid::netlist::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])[a-z]*$} $lower -> mantissa unit]} {
        return [expr {$mantissa * [dict get $scale $unit]}]
    }
    error "not a number: '$text'"
}

# FLATTENING
# Expands PM_ instances into the cell. Internal nodes of an instance are named
# SUFFIX__LOCAL after the net the instance belongs to.
proc epsid::netlist::flatten {blocks key} {
    set cell [dict get $blocks $key name]
    set devices {}
    set resistors {}
    set capacitors {}
    foreach entry [dict get $blocks $key body] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            m {
                lappend devices [device $number $words]
            }
            c {
                lassign $words name a b value
                if {$value eq ""} { error "line $number: capacitor without value: $line" }
                lappend capacitors [list $name $a $b [number $value]]
            }
            r {
                lassign $words name a b value
                if {$value eq ""} { error "line $number: resistor without value: $line" }
                lappend resistors [list $name $a $b [number $value]]
            }
            x {
                set master [lindex $words end]
                set actuals [lrange $words 1 end-1]
                set block [string tolower $master]
                if {![dict exists $blocks $block]} {
                    error "line $number: instance $name of unknown subcircuit $master"
                }
                set formals [dict get $blocks $block ports]
                if {[llength $formals] != [llength $actuals]} {
                    error "line $number: $name has [llength $actuals] nodes, $master has [llength $formals] ports"
                }
                set suffix [string range $master [expr {[string first % $master] + 1}] end]
                regsub -all {[^A-Za-z0-9_]} $suffix _ suffix
                set map {}
                foreach formal $formals actual $actuals {
                    dict set map [string tolower $formal] $actual
                }
                foreach inner [dict get $blocks $block body] {
                    lassign $inner innerNumber innerLine
                    set innerWords [regexp -all -inline {\S+} $innerLine]
                    lassign $innerWords element a b value
                    set kind [string tolower [string index $element 0]]
                    if {$kind ni {r c} || $value eq ""} {
                        error "line $innerNumber: unexpected element in $master: $innerLine"
                    }
                    set nodes {}
                    foreach node [list $a $b] {
                        if {[dict exists $map [string tolower $node]]} {
                            lappend nodes [dict get $map [string tolower $node]]
                        } else {
                            lappend nodes "${suffix}__$node"
                        }
                    }
                    set item [list "${element}_$suffix" {*}$nodes [number $value]]
                    if {$kind eq "r"} { lappend resistors $item } else { lappend capacitors $item }
                }
            }
            default {
                error "line $number: unknown device line in $cell: $line"
            }
        }
    }
    return [list $devices $resistors $capacitors]
}

proc epsid::netlist::device {number words} {
    lassign $words name d g s b model
    if {$model eq ""} {
        error "line $number: transistor with too few nodes: [join $words]"
    }
    set lowerModel [string tolower $model]
    if {[string match nmos* $lowerModel]} {
        set type n
    } elseif {[string match pmos* $lowerModel]} {
        set type p
    } else {
        error "line $number: transistor $name has unknown model $model"
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "line $number: cannot read parameter '$word'"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {l nfin} {
        if {![dict exists $params $key]} {
            error "line $number: transistor $name has no $key"
        }
    }
    return [dict create name $name type $type model $model d $d g $g s $s b $b \
        l [dict get $params l] nfin [dict get $params nfin]]
}

# TOPOLOGY
# Union-find over resistor terminals. Nodes are compared without case, as ngspice does.
proc epsid::netlist::find {parentVar node} {
    upvar $parentVar parent
    set root $node
    while {[dict exists $parent $root] && [dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {$node ne $root} {
        set next [dict get $parent $node]
        dict set parent $node $root
        set node $next
    }
    return $root
}

proc epsid::netlist::read {path cell} {
    lassign [blocks $path $cell] key blocks
    set cell [dict get $blocks $key name]
    set ports [dict get $blocks $key ports]
    lassign [flatten $blocks $key] devices resistors capacitors
    if {[llength $devices] == 0} {
        error "cell $cell has no transistors"
    }

    # all nodes, lower case
    set parent {}
    set display {}
    foreach port $ports {
        dict set parent [string tolower $port] [string tolower $port]
        dict set display [string tolower $port] $port
    }
    foreach device $devices {
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            set key [string tolower $node]
            dict set parent $key $key
            if {![dict exists $display $key]} { dict set display $key $node }
        }
    }
    foreach element [concat $resistors $capacitors] {
        foreach node [lrange $element 1 2] {
            set key [string tolower $node]
            if {![dict exists $parent $key]} { dict set parent $key $key }
            if {![dict exists $display $key]} { dict set display $key $node }
        }
    }
    foreach resistor $resistors {
        set a [find parent [string tolower [lindex $resistor 1]]]
        set b [find parent [string tolower [lindex $resistor 2]]]
        if {$a ne $b} { dict set parent $a $b }
    }

    # merged net names: the port it holds, else its first top-level name
    set members {}
    foreach key [lsort [dict keys $parent]] {
        dict lappend members [find parent $key] $key
    }
    set netOf {}
    set netNodes {}
    dict for {root keys} $members {
        set portsHere [lmap port $ports {
            expr {[string tolower $port] in $keys ? $port : [continue]}
        }]
        if {[llength $portsHere] > 1} {
            error "ports [join $portsHere {, }] of $cell are joined by resistors"
        }
        if {[llength $portsHere] == 1} {
            set name [lindex $portsHere 0]
        } else {
            set top [lsearch -all -inline -not -glob $keys *__*]
            if {[llength $top] == 0} { set top $keys }
            set name [dict get $display [lindex [lsort $top] 0]]
        }
        foreach key $keys {
            dict set netOf $key $name
            dict lappend netNodes $name [dict get $display $key]
        }
    }

    set merged {}
    foreach device $devices {
        foreach terminal {d g s b} {
            dict set device net_$terminal [dict get $netOf [string tolower [dict get $device $terminal]]]
        }
        lappend merged $device
    }

    set result [dict create cell $cell ports $ports devices $merged \
        resistors $resistors capacitors $capacitors net_nodes $netNodes source $path]
    dict set result rails [rails $merged $ports]
    dict set result directions [directions $merged $ports [dict get $result rails]]
    dict set result cccs [cccs $merged $ports [dict get $result rails]]
    return $result
}

# SUPPLIES AND PORT DIRECTIONS
proc epsid::netlist::rails {devices ports} {
    set bulks {n {} p {}}
    foreach device $devices {
        set bulk [dict get $device net_b]
        set type [dict get $device type]
        if {$bulk ni [dict get $bulks $type]} {
            dict lappend bulks $type $bulk
        }
    }
    foreach type {n p} {
        if {[llength [dict get $bulks $type]] != 1} {
            error "[string toupper $type]MOS bulks are on [llength [dict get $bulks $type]] nets ([join [dict get $bulks $type] {, }]), expected one rail"
        }
    }
    set power [lindex [dict get $bulks p] 0]
    set ground [lindex [dict get $bulks n] 0]
    foreach rail [list $power $ground] {
        if {$rail ni $ports} {
            error "bulk net $rail is not a port"
        }
    }
    if {$power eq $ground} {
        error "power and ground are the same net $power"
    }
    return [dict create power $power ground $ground]
}

proc epsid::netlist::directions {devices ports rails} {
    set railNets [dict values $rails]
    set directions {}
    foreach port $ports {
        if {$port in $railNets} { continue }
        set gate 0
        set channel 0
        foreach device $devices {
            if {[dict get $device net_g] eq $port} { set gate 1 }
            if {[dict get $device net_d] eq $port || [dict get $device net_s] eq $port} { set channel 1 }
        }
        if {$gate && $channel} {
            dict set directions $port inout
        } elseif {$gate} {
            dict set directions $port input
        } elseif {$channel} {
            dict set directions $port output
        } else {
            error "port $port reaches no transistor"
        }
    }
    return $directions
}

# CHANNEL-CONNECTED COMPONENTS
proc epsid::netlist::cccs {devices ports rails} {
    set railNets [dict values $rails]
    set parent {}
    foreach device $devices {
        set channel [lmap terminal {net_d net_s} {
            set net [dict get $device $terminal]
            expr {$net in $railNets ? [continue] : $net}
        }]
        foreach net $channel {
            if {![dict exists $parent $net]} { dict set parent $net $net }
        }
        if {[llength $channel] == 2} {
            set a [find parent [lindex $channel 0]]
            set b [find parent [lindex $channel 1]]
            if {$a ne $b} { dict set parent $a $b }
        }
    }

    set groups {}
    foreach net [lsort [dict keys $parent]] {
        dict lappend groups [find parent $net] $net
    }
    set components {}
    set index 0
    set componentOf {}
    dict for {root nets} $groups {
        foreach net $nets { dict set componentOf $net $index }
        lappend components [dict create nets $nets devices {} inputs {} outputs {}]
        incr index
    }
    foreach device $devices {
        set net [dict get $device net_d]
        if {$net in $railNets} { set net [dict get $device net_s] }
        if {$net in $railNets} { continue }
        set which [dict get $componentOf $net]
        set component [lindex $components $which]
        dict lappend component devices [dict get $device name]
        set gate [dict get $device net_g]
        if {$gate ni [dict get $component inputs]} {
            dict lappend component inputs $gate
        }
        lset components $which $component
    }

    # outputs: nets reaching another component's gate or a port
    set result {}
    foreach component $components {
        set outputs {}
        foreach net [dict get $component nets] {
            set reaches [expr {$net in $ports}]
            foreach peer $components {
                if {$peer ne $component && $net in [dict get $peer inputs]} {
                    set reaches 1
                }
            }
            if {$reaches} { lappend outputs $net }
        }
        dict set component outputs $outputs
        dict set component inputs [lsort [dict get $component inputs]]
        lappend result $component
    }
    return $result
}

# JSON
proc epsid::netlist::to_json {netlist} {
    set devices [lmap device [dict get $netlist devices] {
        set pairs {}
        foreach key {name type model d g s b l nfin net_d net_g net_s net_b} {
            lappend pairs $key [epsid::util::json_string [dict get $device $key]]
        }
        epsid::util::json_object {*}$pairs
    }]
    set elements {}
    foreach kind {resistors capacitors} {
        lappend elements $kind [epsid::util::json_array [lmap element [dict get $netlist $kind] {
            lassign $element name a b value
            epsid::util::json_array [list [epsid::util::json_string $name] [epsid::util::json_string $a] \
                [epsid::util::json_string $b] [epsid::util::json_number $value]]
        }]]
    }
    set nodes {}
    dict for {net members} [dict get $netlist net_nodes] {
        lappend nodes $net [epsid::util::json_strings $members]
    }
    set cccs [lmap ccc [dict get $netlist cccs] {
        set pairs {}
        foreach key {nets devices inputs outputs} {
            lappend pairs $key [epsid::util::json_strings [dict get $ccc $key]]
        }
        epsid::util::json_object {*}$pairs
    }]
    epsid::util::json_object cell [epsid::util::json_string [dict get $netlist cell]] \
        source [epsid::util::json_string [dict get $netlist source]] \
        ports [epsid::util::json_strings [dict get $netlist ports]] \
        rails [epsid::util::json_string_dict [dict get $netlist rails]] \
        directions [epsid::util::json_string_dict [dict get $netlist directions]] \
        devices [epsid::util::json_array $devices] {*}$elements \
        net_nodes [epsid::util::json_object {*}$nodes] cccs [epsid::util::json_array $cccs]
}

# Netlist of a netlist.json, with its fields in the order read gives them
proc epsid::netlist::from_json {text} {
    set data [json::json2dict $text]
    set result {}
    foreach name {cell ports devices resistors capacitors net_nodes source rails directions cccs} {
        if {![dict exists $data $name]} {
            error "netlist file has no '$name'"
        }
        dict set result $name [dict get $data $name]
    }
    return $result
}

# STAGE FILE
proc epsid::netlist::file_fields {text} {
    set netlist [from_json $text]
    dict create netlist $netlist made [dict create cell [dict get $netlist cell]]
}

proc epsid::netlist::file_text {fields made} {
    to_json [dict get $fields netlist]
}

proc epsid::netlist::file_problems {fields record settings} {
    problems [dict get $fields netlist] \
        [epsid::kit::device_models [dict get $settings kit] [dict get $settings corner]]
}

epsid::filekind::declare netlist {
    file netlist.json conditions cell fields netlist read epsid::netlist::file_fields
    write epsid::netlist::file_text check epsid::netlist::file_problems
}
