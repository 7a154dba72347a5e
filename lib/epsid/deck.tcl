package require epsid::util
package provide epsid::deck 0.1

namespace eval epsid::deck {
    variable solvers {
        main     "klu method=gear reltol=1e-3 chgtol=1e-18 abstol=1e-10 noinit"
        fallback "klu method=gear reltol=1e-3 chgtol=1e-18 abstol=1e-10 trtol=1 ramptime=1e-12 noinit"
    }
    variable rendered {}
    variable templates {}
}

proc epsid::deck::solver_options {solver} {
    variable solvers
    if {![dict exists $solvers $solver]} {
        error "unknown solver setting '$solver'"
    }
    dict get $solvers $solver
}

# Swap the .option line
proc epsid::deck::with_options {deck options} {
    set count [regsub -all -line {^\.option .*$} $deck ".option $options" result]
    if {$count != 1} {
        error "deck has $count .option lines, not one"
    }
    return $result
}

proc epsid::deck::template {name} {
    variable templates
    if {![dict exists $templates $name]} {
        dict set templates $name [epsid::util::read_file [epsid::util::project templates $name.sp.tpl]]
    }
    dict get $templates $name
}

# Fill @NAME@ placeholders
proc epsid::deck::render {text values} {
    set map {}
    dict for {key value} $values {
        if {[string first "@$key@" $text] < 0} {
            error "template has no placeholder @$key@"
        }
        lappend map "@$key@" $value
    }
    set result [string map $map $text]
    if {[regexp {@[A-Z_]+@} $result leftover]} {
        error "placeholder $leftover has no value"
    }
    return $result
}

# Devices are renamed to start with N and lose W=. The text is cached by every
# part that enters it, because a device may carry its own threshold shift
# (delvtrand).
proc epsid::deck::cell_netlist {netlist} {
    variable rendered
    set cell [dict get $netlist cell]
    set key [lmap field {cell ports devices resistors capacitors} {dict get $netlist $field}]
    if {[dict exists $rendered $key]} {
        return [dict get $rendered $key]
    }
    set lines [list ".subckt $cell [join [dict get $netlist ports]]"]
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        if {![string match -nocase n* $name]} {
            set name N$name
        }
        set line [format "%s %s %s %s %s %s L=%s nfin=%s" $name \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device model] [dict get $device l] [dict get $device nfin]]
        if {[dict exists $device delvtrand]} {
            append line " delvtrand=[epsid::util::format_number [dict get $device delvtrand] 6]"
        }
        lappend lines $line
    }
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor name a b value
        if {![string match -nocase r* $name]} { set name R$name }
        lappend lines "$name $a $b [epsid::util::format_number $value 8]"
    }
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b value
        if {![string match -nocase c* $name]} { set name C$name }
        lappend lines "$name $a $b [epsid::util::format_number $value 8]"
    }
    lappend lines ".ends $cell"
    dict set rendered $key [join $lines \n]
    return [dict get $rendered $key]
}

proc epsid::deck::header {netlist model temp vdd title} {
    set rails [dict get $netlist rails]
    render [template header] [dict create \
        TITLE $title MODEL $model TEMP $temp OPTIONS [solver_options main] \
        NETLIST [cell_netlist $netlist] \
        POWER [dict get $rails power] GROUND [dict get $rails ground] VDD $vdd \
        PORTS [join [dict get $netlist ports]] CELL [dict get $netlist cell]]
}

# A port keeps its own name in the deck, and every other node is inside x1
proc epsid::deck::node_name {netlist node} {
    set port [lsearch -exact -inline -nocase [dict get $netlist ports] $node]
    expr {$port ne "" ? $port : "x1.$node"}
}

# .ic lines of known nets, or lines of another CARD such as .nodeset
proc epsid::deck::initial {netlist levels vdd {card .ic}} {
    set lines {}
    set rails [dict values [dict get $netlist rails]]
    dict for {net level} $levels {
        if {$level ni {0 1} || $net in $rails} { continue }
        set volts [expr {$level ? $vdd : 0}]
        foreach node [dict get $netlist net_nodes $net] {
            lappend lines "$card v([node_name $netlist $node])=$volts"
        }
    }
    join $lines \n
}

# PWL from time value pairs
proc epsid::deck::pwl {points} {
    set items {}
    foreach {time value} $points {
        lappend items "[epsid::util::format_number $time 9] [epsid::util::format_number $value 6]"
    }
    return "pwl([join $items { }])"
}

proc epsid::deck::describe_side {levels} {
    if {[dict size $levels] == 0} { return "no side inputs" }
    join [lmap {pin value} $levels {string cat $pin = $value}] " "
}
