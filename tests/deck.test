source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::kit
package require epsid::netlist
package require epsid::deck
package require epsid::cache
package require epsid::runner

set inverter [epsid::netlist::read [epsid::kit::netlist asap7] INVx1_ASAP7_75t_R]

proc element_lines {text letter} {
    lsearch -all -inline -nocase -glob [split $text \n] "$letter*"
}

# Rendering

test deck-render-1 {every placeholder filled} -body {
    epsid::deck::render {tran @STEP@ @STOP@} {STEP 1p STOP 2n}
} -result {tran 1p 2n}

test deck-render-2 {a placeholder without a value} -body {
    epsid::deck::render {tran @STEP@ @STOP@} {STEP 1p}
} -returnCodes error -result {placeholder @STOP@ has no value}

test deck-render-3 {a value without a placeholder} -body {
    epsid::deck::render {tran @STEP@ @STOP@} {STEP 1p STOP 2n START 0}
} -returnCodes error -result {template has no placeholder @START@}

# Cell subcircuit

test deck-cell-1 {transistors renamed for OSDI, without W and with L and nfin} -body {
    set text [epsid::deck::cell_netlist $inverter]
    list [lmap line [element_lines $text n] {lrange $line 0 0}] \
        [regexp -nocase {\mW=} $text] \
        [lmap line [element_lines $text n] {lrange $line 6 end}]
} -result {{NM0 NM1} 0 {{L=2e-08 nfin=3} {L=2e-08 nfin=3}}}

# Two threshold shift sets on the same cell give two texts, each with its
# own shift, and the same set given again gives its text again
proc shifted {values} {
    set netlist $::inverter
    set devices {}
    foreach device [dict get $netlist devices] value $values {
        if {$value ne ""} {
            dict set device delvtrand $value
        }
        lappend devices $device
    }
    dict set netlist devices $devices
}

test deck-cell-shifts {a netlist with other threshold shifts is rendered anew} -body {
    set nominal [epsid::deck::cell_netlist $::inverter]
    set first [epsid::deck::cell_netlist [shifted {-0.03 0.01}]]
    set second [epsid::deck::cell_netlist [shifted {0.02 0.01}]]
    set again [epsid::deck::cell_netlist [shifted {-0.03 0.01}]]
    list [expr {$first ne $nominal}] [expr {$second ne $first}] [expr {$again eq $first}] \
        [lmap line [element_lines $first n] {lindex $line end}] \
        [lmap line [element_lines $second n] {lindex $line end}] \
        [lmap line [element_lines $nominal n] {lindex $line end}]
} -result {1 1 1 {delvtrand=-0.03 delvtrand=0.01} {delvtrand=0.02 delvtrand=0.01} {nfin=3 nfin=3}}

test deck-cell-2 {every resistor and capacitor of the reader is kept} -body {
    set text [epsid::deck::cell_netlist $inverter]
    set kept {}
    foreach letter {r c} kind {resistors capacitors} {
        set names [lsort [lmap line [element_lines $text $letter] {lindex $line 0}]]
        set read [lsort [lmap element [dict get $inverter $kind] {lindex $element 0}]]
        lappend kept [llength $names] [expr {$names eq $read}]
    }
    return $kept
} -result {36 1 18 1}

test deck-cell-3 {subcircuit header and end carry the ports} -body {
    set lines [split [epsid::deck::cell_netlist $inverter] \n]
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt INVx1_ASAP7_75t_R VSS VDD A Y} {.ends INVx1_ASAP7_75t_R}}

# Initial conditions

test deck-initial-1 {every node of a net gets a line, a port by its top-level name} -body {
    set lines [split [epsid::deck::initial $inverter {A 0 Y 1 VDD 1 VSS 0} 0.7] \n]
    set expected {}
    foreach {net volts} {A 0 Y 0.7} {
        foreach node [dict get $inverter net_nodes $net] {
            if {$node eq $net} {
                lappend expected ".ic v($net)=$volts"
            } else {
                lappend expected ".ic v(x1.$node)=$volts"
            }
        }
    }
    list [llength $lines] [expr {[lsort $lines] eq [lsort $expected]}] \
        [lsearch -all -inline -glob $lines {*v(A)*}] [lsearch -all -inline -glob $lines {*v(Y)*}] \
        [llength [lsearch -all -glob $lines {*V[DS][DS]*}]]
} -result {38 1 {{.ic v(A)=0}} {{.ic v(Y)=0.7}} 0}

# KIT PATHS
# The kit is linked into folders with awkward names. The model card path is
# part of every deck and so of its cache key, so these decks run in a cache
# of their own.
set kitBase [file join $::epsid_root build test deck-[pid]]
file delete -force $kitBase
set kitRoot [epsid::kit::pdk_root]

proc linked_kit {name} {
    set root [file join $::kitBase $name]
    file mkdir [file join $root asap7]
    foreach entry [glob -directory [file join $::kitRoot asap7] *] {
        file link -symbolic [file join $root asap7 [file tail $entry]] $entry
    }
    return $root
}

proc with_pdk_root {root script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $root
    try {
        uplevel 1 $script
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
    }
}

test deck-kit-space {a kit in a folder named with a space runs an inverter deck} -body {
    set root [linked_kit "kit with space"]
    with_pdk_root $root {
        set model [epsid::kit::model_card asap7 tt]
        set osdi [epsid::kit::osdi asap7]
    }
    epsid::cache::configure [file join $kitBase cache]
    epsid::runner::configure -jobs 1 -dir [file join $kitBase runs] -model $model -osdi $osdi
    set deck [epsid::deck::header $inverter $model 25 0.7 "inverter from a kit path with a space"]
    append deck "\nvin A 0 0\n.control\ntran 1p 20p\nmeas tran level find v(Y) at=10p\n.endc\n.end\n"
    set result [lindex [epsid::runner::run kit [list [dict create deck $deck expect level label inverter]]] 0]
    list [string match "$root/*" $model] [lindex [split $deck \n] 1] \
        [expr {[dict exists $result failure] ? [dict get $result failure] : ""}] \
        [format %.2f [dict get $result values level]]
} -cleanup {
    epsid::cache::configure build/cache
} -result [list 1 ".include \"$kitBase/kit with space/asap7/models/ngspice/7nm_TT.pm\"" {} 0.70]

test deck-kit-refused {a kit root with a character ngspice cannot read is refused before any path is given} -body {
    set found {}
    foreach name {"it's" {dq"x} {a$b} {a`b} "a\{b" "a\}b" "a\nb" "a\rb"} {
        set root [linked_kit $name]
        with_pdk_root $root {
            lappend found [catch {epsid::kit::check asap7} message] $message \
                [catch {epsid::kit::osdi asap7}] [catch {epsid::kit::model_card asap7 tt}]
        }
    }
    return $found
} -result [list \
    1 "PDK_ROOT holds the character ' ($kitBase/it's), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds the character \" ($kitBase/dq\"x), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds the character \$ ($kitBase/a\$b), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds the character ` ($kitBase/a`b), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds the character \{ ($kitBase/a\{b), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds the character \} ($kitBase/a\}b), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds a line break ($kitBase/a\nb), which ngspice cannot read in a file path" 1 1 \
    1 "PDK_ROOT holds a carriage return ($kitBase/a\rb), which ngspice cannot read in a file path" 1 1]

test deck-kit-taken {a kit root with a space, a tab, a backslash or other punctuation is taken} -body {
    lmap name [list "a b" "a\tb" {a\b} {a;b} {a*b} {a|b} {a(b)} {a!b} {a#b} {a~b}] {
        set root [linked_kit $name]
        with_pdk_root $root {
            expr {[epsid::kit::osdi asap7] eq "$root/asap7/models/osdi/bsimcmg.osdi"}
        }
    }
} -result {1 1 1 1 1 1 1 1 1 1}

file delete -force $kitBase

cleanupTests
