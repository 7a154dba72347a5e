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

# Name of a cell as the file writes it, "" when the file does not hold it
proc epsid::netlist::spelling {path cell} {
    lassign [library $path] text blocks
    set key [string tolower $cell]
    if {![dict exists $blocks $key]} {
        return ""
    }
    dict get $blocks $key name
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

# STORED NETLIST CHECK
# A node named 0 would be ngspice's ground inside the subcircuit
proc epsid::netlist::is_name {text} {
    expr {[regexp {^[A-Za-z0-9_]+$} $text] && $text ne "0"}
}

proc epsid::netlist::is_list {value} {
    expr {![catch {llength $value}]}
}

# Problems of a netlist read from its file, each naming its field. MODELS are
# the device models of the kit's model card. A file may hold any type in any
# field, so every part is tested for its type before it is taken apart.
proc epsid::netlist::problems {netlist models} {
    if {![epsid::util::is_dict $netlist]} {
        return [list "netlist: not an object"]
    }
    set found {}
    foreach field {cell source ports rails directions devices resistors capacitors net_nodes cccs} {
        if {![dict exists $netlist $field]} {
            lappend found "$field: missing"
        }
    }
    if {[llength $found] > 0} {
        return $found
    }

    # Cell and source
    set cell [dict get $netlist cell]
    if {![is_name $cell]} {
        lappend found "cell: '$cell' is not a cell name"
    }
    set source [dict get $netlist source]
    if {[string index $source 0] ne "/" || [regexp {[\n\r]} $source]} {
        lappend found "source: '$source' is not an absolute path"
    }

    # Ports
    set ports [dict get $netlist ports]
    if {![is_list $ports] || [llength $ports] == 0} {
        lappend found "ports: not a list of names"
        set ports {}
    }
    set seen {}
    foreach port $ports {
        if {![is_name $port]} {
            lappend found "ports: '$port' is not a name"
        } elseif {[string tolower $port] in $seen} {
            lappend found "ports: $port is given twice"
        }
        lappend seen [string tolower $port]
    }

    # Nets and their nodes
    set nets {}
    set netOf {}
    set netNodes [dict get $netlist net_nodes]
    if {![epsid::util::is_dict $netNodes] || [dict size $netNodes] == 0} {
        lappend found "net_nodes: not an object of nets"
        set netNodes {}
    }
    dict for {net members} $netNodes {
        if {![is_name $net]} {
            lappend found "net_nodes: '$net' is not a net name"
            continue
        }
        lappend nets $net
        if {![is_list $members] || [string tolower $net] ni [lmap member $members {string tolower $member}]} {
            lappend found "net_nodes: $net is not a list of nodes that holds $net"
            continue
        }
        foreach node $members {
            set key [string tolower $node]
            if {![is_name $node]} {
                lappend found "net_nodes: $net holds '$node', which is not a node name"
            } elseif {[dict exists $netOf $key]} {
                lappend found "net_nodes: node $node is in $net and in [dict get $netOf $key]"
            } else {
                dict set netOf $key $net
            }
        }
    }
    foreach port $ports {
        if {[is_name $port] && $port ni $nets} {
            lappend found "net_nodes: port $port is no net"
        }
    }

    # Rails and directions
    set rails [dict get $netlist rails]
    set railNets {}
    set railsKnown 0
    if {![epsid::util::is_dict $rails] || [lsort [dict keys $rails]] ne {ground power}} {
        lappend found "rails: not an object of power and ground"
        set rails {}
    } else {
        set railsKnown 1
        foreach key {power ground} {
            set rail [dict get $rails $key]
            if {$rail ni $ports} {
                lappend found "rails: $key '$rail' is not a port"
                set railsKnown 0
            }
            lappend railNets $rail
        }
        if {[dict get $rails power] eq [dict get $rails ground]} {
            lappend found "rails: power and ground are the same net [dict get $rails power]"
            set railsKnown 0
        }
    }
    set directions [dict get $netlist directions]
    if {![epsid::util::is_dict $directions]} {
        lappend found "directions: not an object"
        set directions {}
    }
    dict for {port direction} $directions {
        if {$port ni $ports || $port in $railNets} {
            lappend found "directions: '$port' is not a signal port"
        } elseif {$direction ni {input output inout}} {
            lappend found "directions: $port is '$direction', not input, output or inout"
        }
    }
    # Only known rails tell which ports need a direction
    foreach port [expr {$railsKnown ? $ports : {}}] {
        if {$port ni $railNets && ![dict exists $directions $port]} {
            lappend found "directions: port $port has none"
        }
    }

    # Transistors
    set lowerModels [lmap model $models {string tolower $model}]
    set devices [dict get $netlist devices]
    if {![is_list $devices] || [llength $devices] == 0} {
        lappend found "devices: not a list of transistors"
        set devices {}
    }
    set deviceNames {}
    set index 0
    foreach device $devices {
        incr index
        if {![epsid::util::is_dict $device]} {
            lappend found "devices: transistor $index is not an object"
            continue
        }
        set missing {}
        foreach key {name type model d g s b l nfin net_d net_g net_s net_b} {
            if {![dict exists $device $key]} { lappend missing $key }
        }
        if {[llength $missing] > 0} {
            lappend found "devices: transistor $index has no [join $missing {, }]"
            continue
        }
        set name [dict get $device name]
        if {![is_name $name]} {
            lappend found "devices: transistor $index has the name '$name'"
            continue
        }
        if {[string tolower $name] in [lmap known $deviceNames {string tolower $known}]} {
            lappend found "devices: $name is given twice"
        }
        lappend deviceNames $name
        set type [dict get $device type]
        set model [dict get $device model]
        if {$type ni {n p}} {
            lappend found "devices: $name has the type '$type', not n or p"
        }
        if {[string tolower $model] ni $lowerModels} {
            lappend found "devices: $name has the model '$model', which the model card does not define"
        } elseif {$type in {n p} && ![string match -nocase ${type}mos* $model]} {
            lappend found "devices: $name of type $type has the model $model"
        }
        set l [dict get $device l]
        if {![epsid::util::is_number $l] || $l <= 0} {
            lappend found "devices: $name has l '$l', not a positive number"
        }
        set nfin [dict get $device nfin]
        if {![regexp {^[1-9][0-9]*$} $nfin]} {
            lappend found "devices: $name has nfin '$nfin', not a positive whole number"
        }
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            set net [dict get $device net_$terminal]
            if {![is_name $node]} {
                lappend found "devices: $name has the $terminal node '$node'"
            } elseif {$net ni $nets} {
                lappend found "devices: $name has net_$terminal '$net', which is no net"
            } elseif {![dict exists $netOf [string tolower $node]] || [dict get $netOf [string tolower $node]] ne $net} {
                lappend found "devices: $name has the $terminal node $node, which is not a node of net_$terminal $net"
            }
        }
    }

    # Resistors and capacitors
    foreach kind {resistors capacitors} {
        set elements [dict get $netlist $kind]
        if {![is_list $elements]} {
            lappend found "$kind: not a list"
            continue
        }
        set seen {}
        set index 0
        foreach element $elements {
            incr index
            if {![is_list $element] || [llength $element] != 4} {
                lappend found "$kind: element $index is not a name, two nodes and a value"
                continue
            }
            lassign $element name a b value
            if {![is_name $name]} {
                lappend found "$kind: element $index has the name '$name'"
                continue
            }
            if {[string tolower $name] in $seen} {
                lappend found "$kind: $name is given twice"
            }
            lappend seen [string tolower $name]
            if {![epsid::util::is_number $value] || $value <= 0} {
                lappend found "$kind: $name has the value '$value', not a positive number"
            }
            set ends {}
            foreach node [list $a $b] {
                if {![is_name $node]} {
                    lappend found "$kind: $name has the node '$node'"
                } elseif {![dict exists $netOf [string tolower $node]]} {
                    lappend found "$kind: $name has the node $node, which is in no net"
                } else {
                    lappend ends [dict get $netOf [string tolower $node]]
                }
            }
            if {$kind eq "resistors" && [llength $ends] == 2 && [lindex $ends 0] ne [lindex $ends 1]} {
                lappend found "resistors: $name joins the nets [join $ends { and }]"
            }
        }
    }

    # Channel-connected components
    set cccs [dict get $netlist cccs]
    if {![is_list $cccs]} {
        lappend found "cccs: not a list"
        set cccs {}
    }
    set signalNets [lmap net $nets {expr {$net in $railNets ? [continue] : $net}}]
    set owner {}
    set index 0
    foreach ccc $cccs {
        incr index
        set lists [expr {[epsid::util::is_dict $ccc] && [lsort [dict keys $ccc]] eq {devices inputs nets outputs}}]
        foreach key {nets devices inputs outputs} {
            if {$lists && ![is_list [dict get $ccc $key]]} { set lists 0 }
        }
        if {!$lists} {
            lappend found "cccs: component $index is not an object of the lists nets, devices, inputs and outputs"
            continue
        }
        # Each signal net and each transistor in one component
        foreach {key known what none} [list nets $signalNets net "no signal net" \
                devices $deviceNames transistor "no transistor"] {
            foreach item [dict get $ccc $key] {
                if {$item ni $known} {
                    lappend found "cccs: component $index holds '$item', which is $none"
                } elseif {[dict exists $owner $key $item]} {
                    lappend found "cccs: $what $item is in components [dict get $owner $key $item] and $index"
                } else {
                    dict set owner $key $item $index
                }
            }
        }
        foreach net [dict get $ccc inputs] {
            if {$net ni $nets} {
                lappend found "cccs: component $index has the input '$net', which is no net"
            }
        }
        foreach net [dict get $ccc outputs] {
            if {$net ni [dict get $ccc nets]} {
                lappend found "cccs: component $index has the output '$net', which is none of its nets"
            }
        }
    }

    # Derived fields against the transistors and resistors they come from
    if {[llength $found] == 0} {
        set parent {}
        foreach resistor [dict get $netlist resistors] {
            set a [find parent [string tolower [lindex $resistor 1]]]
            set b [find parent [string tolower [lindex $resistor 2]]]
            if {$a ne $b} { dict set parent $a $b }
        }
        dict for {net members} $netNodes {
            set roots [lsort -unique [lmap member $members {find parent [string tolower $member]}]]
            if {[llength $roots] > 1} {
                lappend found "net_nodes: the nodes of $net are not joined by resistors"
            }
        }

        if {[catch {rails $devices $ports} derived]} {
            lappend found "rails: $derived"
        } elseif {[dict get $derived power] ne [dict get $rails power] || [dict get $derived ground] ne [dict get $rails ground]} {
            lappend found "rails: power [dict get $rails power] and ground [dict get $rails ground] are not the bulk nets [dict get $derived power] and [dict get $derived ground]"
        } elseif {[catch {directions $devices $ports $rails} derived]} {
            lappend found "directions: $derived"
        } else {
            foreach {port direction} $derived {
                if {[dict get $directions $port] ne $direction} {
                    lappend found "directions: $port is [dict get $directions $port], but the transistors make it $direction"
                }
            }
            if {[catch {ccc_form [cccs $devices $ports $rails]} derived] || $derived ne [ccc_form $cccs]} {
                lappend found "cccs: not the components of the transistors"
            }
        }
    }
    return $found
}

# Components compared without order
proc epsid::netlist::ccc_form {cccs} {
    lsort [lmap ccc $cccs {
        lmap key {nets devices inputs outputs} {lsort [dict get $ccc $key]}
    }]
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
