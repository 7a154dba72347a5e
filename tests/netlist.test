source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::structure

set caseDir [file join $::epsid_root tests cases]

proc case {name} {
    file join $::caseDir netlist $name.sp
}

# Expected and measured structure brought to the same form
proc expected_structure {cell} {
    set data [epsid::util::read_json [file join $::caseDir structure $cell.json]]
    dict create ports [dict get $data ports] \
        directions [lsort -stride 2 -index 0 [dict get $data directions]] \
        rails [list [dict get $data rails power] [dict get $data rails ground]] \
        ccc_count [dict get $data ccc_count] loop_count [dict get $data loop_count] \
        loop_nodes [lsort [lmap nodes [dict get $data loop_nodes] {lsort $nodes}]] \
        clock_candidates [lsort [dict get $data clock_candidates]] \
        async_candidates [lsort [dict get $data async_candidates]]
}

proc measured_structure {cell} {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    set structure [epsid::structure::analyse $netlist]
    set loops [dict get $structure loops]
    dict create ports [dict get $netlist ports] \
        directions [lsort -stride 2 -index 0 [dict get $netlist directions]] \
        rails [list [dict get $netlist rails power] [dict get $netlist rails ground]] \
        ccc_count [llength [dict get $netlist cccs]] loop_count [llength $loops] \
        loop_nodes [lsort [lmap loop $loops {lsort [dict get $loop nodes]}]] \
        clock_candidates [lsort [dict get $structure clock_candidates]] \
        async_candidates [lsort [dict get $structure async_candidates]]
}

# Kit cells

foreach cell {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
              DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R
              ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R} {
    test netlist-structure-$cell "structure of $cell matches its case file" -body {
        measured_structure $cell
    } -result [expected_structure $cell]
}

# The case files are written by the reader itself, so they are held against
# the kit's Liberty: the same pin directions, and every clock pin and every
# pin of clear and preset among the candidates (structure may propose more)
package require epsid::libread
proc shipped_roles {cell} {
    foreach path [epsid::kit::shipped_liberties asap7 tt] {
        set tree [epsid::libread::parse_file $path -cells [list $cell]]
        if {$cell ni [epsid::libread::cells $tree]} { continue }
        set group [epsid::libread::cell $tree $cell]
        set directions {}
        set clocks {}
        foreach name [epsid::libread::pins $group] {
            set pin [epsid::libread::pin $group $name]
            set direction [epsid::libread::attribute $pin direction]
            if {$direction ni {input output}} { continue }
            dict set directions $name $direction
            if {[epsid::libread::attribute $pin clock] eq "true"} {
                lappend clocks $name
            }
        }
        set asyncs {}
        foreach ff [epsid::libread::groups $group ff] {
            foreach key {clear preset} {
                if {[regexp {[A-Za-z_]\w*} [epsid::libread::attribute $ff $key] asyncPin]} {
                    lappend asyncs $asyncPin
                }
            }
        }
        return [list [lsort -stride 2 -index 0 $directions] [lsort $clocks] [lsort $asyncs]]
    }
    error "$cell is in no shipped Liberty"
}

foreach cell {DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R
              SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R} {
    test netlist-roles-$cell "directions and candidates of $cell agree with the kit's Liberty" -body {
        set expected [expected_structure $cell]
        lassign [shipped_roles $cell] directions clocks asyncs
        list [expr {$directions eq [dict get $expected directions]}] \
            [lmap pin $clocks {expr {$pin in [dict get $expected clock_candidates] ? [continue] : $pin}}] \
            [lmap pin $asyncs {expr {$pin in [dict get $expected async_candidates] ? [continue] : $pin}}] \
            [llength $clocks]
    } -result {1 {} {} 1}
}

# SEEDS
# Each keeper pair needs a seed of its own. Four seeds are the most a state
# may take, so four pairs give 16 states and five pairs fail.
test states-four-seeds {four undefined loops take one seed each} -body {
    set netlist [epsid::netlist::read [case four_keepers] KEEP4_test]
    set structure [epsid::structure::analyse $netlist]
    list [llength [dict get $structure loops]] [llength [epsid::structure::states $netlist $structure {A 0}]]
} -result {4 16}

test states-five-seeds {a fifth undefined loop fails} -body {
    set netlist [epsid::netlist::read [case five_keepers] KEEP5_test]
    epsid::structure::states $netlist [epsid::structure::analyse $netlist] {A 0}
} -returnCodes error -match glob -result {*stay undefined after seeding*}

test clock-beside-unclocked-loops {loops without pass devices do not hide the clock of ICGx4DC} -body {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] ICGx4DC_ASAP7_75t_R]
    set structure [epsid::structure::analyse $netlist]
    list [llength [dict get $structure loops]] \
        [llength [lmap loop [dict get $structure loops] {expr {[llength [dict get $loop pass_gates]] ? $loop : [continue]}}]] \
        [dict get $structure clock_candidates] [llength [epsid::structure::states $netlist $structure {CLK 1 ENA 0 SE 0}]]
} -result {3 1 CLK 8}

# Well-formed small netlist

test netlist-good-1 {continuation lines carry nfin and the instance master} -body {
    set netlist [epsid::netlist::read [case good] TWOINV_test]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device l] [dict get $device nfin]
    }
} -result {{M0 2e-08 3} {M1 2e-08 3} {M2 2e-08 1} {M3 2e-08 1}}

test netlist-good-2 {resistors of a PM_ block join two top-level nets into one} -body {
    set netlist [epsid::netlist::read [case good] TWOINV_test]
    set devices [dict get $netlist devices]
    list [lmap device $devices {dict get $device net_d}] \
        [lmap device $devices {dict get $device net_g}] \
        [lsort [dict get $netlist net_nodes N_M0_d]] \
        [lsort [dict get $netlist net_nodes A]]
} -result {{N_M0_d N_M0_d Y Y} {A A N_M0_d N_M0_d} {N_M0_d N_M1_d N_M2_g N_M3_g mid__5} {A N_M0_g N_M1_g}}

test netlist-good-3 {every resistor and capacitor is kept with its value} -body {
    set netlist [epsid::netlist::read [case good] TWOINV_test]
    list [llength [dict get $netlist resistors]] [llength [dict get $netlist capacitors]] \
        [lsort [lmap element [dict get $netlist resistors] {lindex $element 0}]] \
        [lsort [lmap element [dict get $netlist capacitors] {format %s=%.3g {*}[lmap index {0 3} {lindex $element $index}]}]]
} -result {6 4 {r1_A r1_mid r2_A r2_mid r3_mid r4_mid} {c1_A=3e-17 c1_mid=1e-17 c2_mid=2e-17 cc_1=1e-18}}

test netlist-good-4 {rails, directions and components of the small netlist} -body {
    set netlist [epsid::netlist::read [case good] TWOINV_test]
    list [dict get $netlist rails] [dict get $netlist directions] \
        [lmap ccc [dict get $netlist cccs] {dict get $ccc nets}]
} -result {{power VDD ground VSS} {A input Y output} {N_M0_d Y}}

# Garbled and missing inputs

foreach {name cell message} {
    truncated       INVx1_test      {*INVx1_test is truncated: no .ends*}
    truncated_next  INVx1_test      {*.subckt inside INVx1_test, which has no .ends*}
    unknown_device  INVx1_test      {*unknown device line in INVx1_test: L1 Y VSS 1n*}
    unknown_model   INVx1_test      {*M0 has unknown model nfet_rvt*}
    no_nfin         INVx1_test      {*M0 has no nfin*}
    undefined_pm    INVx1_test      {*x_PM_INVx1_test%Y of unknown subcircuit PM_INVx1_test%Y*}
    good            NAND2xp33_test  {cell NAND2xp33_test not found in the netlist}
    dangling_port   INVx1_test      {port EN reaches no transistor}
    split_bulk      INVx1_test      {NMOS bulks are on 2 nets (VSS, VSUB)*}
} {
    test netlist-refused-$name "$name.sp is refused for $cell" -body {
        epsid::netlist::read [case $name] $cell
    } -returnCodes error -match glob -result $message
}

test netlist-refused-missing {a missing netlist file is refused} -body {
    epsid::netlist::read [case no_such_file] INVx1_test
} -returnCodes error -match glob -result {cannot read *no_such_file.sp}

test netlist-kit-1 {an unknown kit has no netlist} -body {
    epsid::kit::netlist nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# STORED FILE CHECKS
# The JSON cases are build/cells/INVx1_ASAP7_75t_R and DHLx1_ASAP7_75t_R as the
# netlist stage of a make lib run at fcf4033 wrote them.
proc stored {cell kind} {
    epsid::${kind}::from_json [epsid::util::read_file [file join $::caseDir netlist $cell.$kind.json]]
}

set models [epsid::kit::device_models asap7 tt]
set storedInverter [stored INVx1_ASAP7_75t_R netlist]
set storedLatch [stored DHLx1_ASAP7_75t_R netlist]
set latchStructure [stored DHLx1_ASAP7_75t_R structure]

proc with_device {netlist index key value} {
    set devices [dict get $netlist devices]
    lset devices $index [dict replace [lindex $devices $index] $key $value]
    dict replace $netlist devices $devices
}

proc with_element {netlist kind index position value} {
    set elements [dict get $netlist $kind]
    lset elements $index $position $value
    dict replace $netlist $kind $elements
}

test netlist-problems-stored {stored files and every case cell read now have no problem} -body {
    set found [list [epsid::netlist::problems $storedInverter $models] [epsid::netlist::problems $storedLatch $models] \
        [epsid::structure::problems [stored INVx1_ASAP7_75t_R structure] $storedInverter] \
        [epsid::structure::problems $latchStructure $storedLatch]]
    foreach cell {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
                  DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R
                  ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R} {
        set read [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
        set netlist [epsid::netlist::from_json [epsid::netlist::to_json $read]]
        set structure [epsid::structure::from_json [epsid::structure::to_json $cell [epsid::structure::analyse $read]]]
        lappend found [epsid::netlist::problems $netlist $models] [epsid::structure::problems $structure $netlist]
    }
    lsort -unique $found
} -result {{}}

test netlist-problems-resistor {a resistor must be a positive finite number} -body {
    lmap value {10.3626 1e308 4.9e-324 -1.0 0 0.0 1e999 1e-999 1k NaN {}} {
        epsid::netlist::problems [with_element $storedInverter resistors 0 3 $value] $models
    }
} -result {{} {} {} {{resistors: r1_A has the value '-1.0', not a positive number}} {{resistors: r1_A has the value '0', not a positive number}} {{resistors: r1_A has the value '0.0', not a positive number}} {{resistors: r1_A has the value '1e999', not a positive number}} {{resistors: r1_A has the value '1e-999', not a positive number}} {{resistors: r1_A has the value '1k', not a positive number}} {{resistors: r1_A has the value 'NaN', not a positive number}} {{resistors: r1_A has the value '', not a positive number}}}

test netlist-problems-capacitor {a capacitor must be a positive finite number} -body {
    lmap value {9.31856e-18 -9.31856e-18 0 1e999} {
        epsid::netlist::problems [with_element $storedInverter capacitors 0 3 $value] $models
    }
} -result {{} {{capacitors: c1_A has the value '-9.31856e-18', not a positive number}} {{capacitors: c1_A has the value '0', not a positive number}} {{capacitors: c1_A has the value '1e999', not a positive number}}}

test netlist-problems-nfin {nfin must be a positive whole number} -body {
    lmap value {1 3 1000 0 -1 2.5 {2 x} 02 3e0 {} x} {
        epsid::netlist::problems [with_device $storedInverter 0 nfin $value] $models
    }
} -result [list {} {} {} {*}[lmap value {0 -1 2.5 {2 x} 02 3e0 {} x} {
    list "devices: M0 has nfin '$value', not a positive whole number"
}]]

test netlist-problems-length {l must be a positive finite number} -body {
    lmap value {2e-08 1e308 0 -2e-08 1e999 20n abc {2e-08 x}} {
        epsid::netlist::problems [with_device $storedInverter 1 l $value] $models
    }
} -result [list {} {} {*}[lmap value {0 -2e-08 1e999 20n abc {2e-08 x}} {
    list "devices: M1 has l '$value', not a positive number"
}]]

test netlist-problems-model {a model must be in the model card and of the transistor's type} -body {
    list [epsid::netlist::problems [with_device $storedInverter 0 model NMOS_RVT] $models] \
        [epsid::netlist::problems [with_device $storedInverter 0 model nmos_hvt] $models] \
        [epsid::netlist::problems [with_device $storedInverter 0 model pmos_rvt] $models] \
        [epsid::netlist::problems [with_device $storedInverter 0 type x] $models] \
        [epsid::netlist::problems $storedInverter {nmos_rvt}] \
        [epsid::netlist::problems $storedInverter {}]
} -result {{} {{devices: M0 has the model 'nmos_hvt', which the model card does not define}} {{devices: M0 of type n has the model pmos_rvt}} {{devices: M0 has the type 'x', not n or p}} {{devices: M1 has the model 'pmos_rvt', which the model card does not define}} {{devices: M0 has the model 'nmos_rvt', which the model card does not define} {devices: M1 has the model 'pmos_rvt', which the model card does not define}}}

# Each signal net and each transistor belongs to one component, in either
# order of the two components that claim it
test netlist-problems-cccs {a rail in a component, and a net or transistor in two components, are refused} -body {
    set one {nets Y devices {M0 M1} inputs A outputs Y}
    set other {nets Y devices M0 inputs A outputs Y}
    list [epsid::netlist::problems [dict replace $storedInverter cccs [list {nets {Y VSS} devices {M0 M1} inputs A outputs Y}]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter cccs [list $one $other]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter cccs [list $other $one]] $models]
} -result {{{cccs: component 1 holds 'VSS', which is no signal net}} {{cccs: net Y is in components 1 and 2} {cccs: transistor M0 is in components 1 and 2}} {{cccs: net Y is in components 1 and 2} {cccs: transistor M0 is in components 1 and 2}}}

test netlist-problems-names {device, node, element, port and net names must be names} -body {
    set renamedNet [dict replace $storedInverter net_nodes [dict replace [dict get $storedInverter net_nodes] {A;x} {}]]
    list [epsid::netlist::problems [with_device $storedInverter 0 name {M 0}] $models] \
        [epsid::netlist::problems [with_device $storedInverter 1 name M0] $models] \
        [epsid::netlist::problems [with_device $storedInverter 0 g {N_M0_g;}] $models] \
        [epsid::netlist::problems [with_element $storedInverter resistors 0 1 0] $models] \
        [epsid::netlist::problems [with_element $storedInverter capacitors 0 0 {c1 A}] $models] \
        [epsid::netlist::problems [with_element $storedInverter resistors 1 0 r1_A] $models] \
        [epsid::netlist::problems [dict replace $storedInverter cell {INV x}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter source asap7sc7p5t_28_R.sp] $models] \
        [epsid::netlist::problems $renamedNet $models]
} -result {{{devices: transistor 1 has the name 'M 0'} {cccs: component 1 holds 'M0', which is no transistor}} {{devices: M0 is given twice} {cccs: component 1 holds 'M1', which is no transistor}} {{devices: M0 has the g node 'N_M0_g;'}} {{resistors: r1_A has the node '0'}} {{capacitors: element 1 has the name 'c1 A'}} {{resistors: r1_A is given twice}} {{cell: 'INV x' is not a cell name}} {{source: 'asap7sc7p5t_28_R.sp' is not an absolute path}} {{net_nodes: 'A;x' is not a net name}}}

test netlist-problems-nets {terminals, elements and components must agree with the nets} -body {
    set nodes [dict get $storedInverter net_nodes]
    set twice [dict replace $nodes Y [linsert [dict get $nodes Y] end A__6]]
    set ccc [lindex [dict get $storedInverter cccs] 0]
    list [epsid::netlist::problems [with_device $storedInverter 0 net_d A] $models] \
        [epsid::netlist::problems [with_device $storedInverter 0 net_g B] $models] \
        [epsid::netlist::problems [with_element $storedInverter resistors 0 1 Y] $models] \
        [epsid::netlist::problems [with_element $storedInverter capacitors 0 1 N_nowhere] $models] \
        [epsid::netlist::problems [dict replace $storedInverter net_nodes $twice] $models] \
        [epsid::netlist::problems [dict replace $storedInverter cccs [list [dict replace $ccc outputs A]]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter cccs [list [dict replace $ccc devices M0]]] $models]
} -result {{{devices: M0 has the d node N_M0_d, which is not a node of net_d A}} {{devices: M0 has net_g 'B', which is no net}} {{resistors: r1_A joins the nets Y and A}} {{capacitors: c1_A has the node N_nowhere, which is in no net}} {{net_nodes: node A__6 is in Y and in A}} {{cccs: component 1 has the output 'A', which is none of its nets}} {{cccs: not the components of the transistors}}}

test netlist-problems-ports {rails are two ports, and every other port has the direction its transistors give it} -body {
    set directions [dict get $storedInverter directions]
    list [epsid::netlist::problems [dict replace $storedInverter ports {VSS VDD A Y A}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter rails {power VDD ground VDD}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter rails {power VDD}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter rails {power VDD ground VSS2}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter rails {power VSS ground VDD}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter directions {A input}] $models] \
        [epsid::netlist::problems [dict replace $storedInverter directions [dict replace $directions Y sideways]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter directions [dict replace $directions VDD input]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter directions [dict replace $directions A output]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter directions [dict replace $directions Y input]] $models]
} -result {{{ports: A is given twice}} {{rails: power and ground are the same net VDD}} {{rails: not an object of power and ground}} {{rails: ground 'VSS2' is not a port}} {{rails: power VSS and ground VDD are not the bulk nets VDD and VSS}} {{directions: port Y has none}} {{directions: Y is 'sideways', not input, output or inout}} {{directions: 'VDD' is not a signal port}} {{directions: A is output, but the transistors make it input}} {{directions: Y is input, but the transistors make it output}}}

test netlist-problems-garbled {garbled types give problems and never an error} -body {
    set devices [dict get $storedInverter devices]
    set variants [list "\{" {} [dict remove $storedInverter cccs] \
        [dict replace $storedInverter devices "\{"] [dict replace $storedInverter devices {}] \
        [dict replace $storedInverter devices [list x [lindex $devices 1]]] \
        [dict replace $storedInverter devices [list {name M0} [lindex $devices 1]]] \
        [dict replace $storedInverter resistors "\{"] [dict replace $storedInverter resistors {{r1 a b}}] \
        [dict replace $storedInverter capacitors [list "\{ x"]] \
        [dict replace $storedInverter net_nodes {A B C}] [dict replace $storedInverter net_nodes "\{"] \
        [dict replace $storedInverter ports "\{"] [dict replace $storedInverter ports {}] \
        [dict replace $storedInverter rails "\{"] [dict replace $storedInverter directions {A}] \
        [dict replace $storedInverter cccs "\{"] [dict replace $storedInverter cccs {{nets}}] \
        [dict replace $storedInverter cccs {{nets "\{" devices {} inputs {} outputs {}}}]]
    lmap netlist $variants {
        set problems [epsid::netlist::problems $netlist $models]
        list [expr {[llength $problems] > 0}] [lindex [split [lindex $problems 0] :] 0]
    }
} -result {{1 netlist} {1 cell} {1 cccs} {1 devices} {1 devices} {1 devices} {1 devices} {1 resistors} {1 resistors} {1 capacitors} {1 net_nodes} {1 net_nodes} {1 ports} {1 ports} {1 rails} {1 directions} {1 cccs} {1 cccs} {1 cccs}}

# Structure against its netlist
proc with_loop {structure key value} {
    dict replace $structure loops [list [dict replace [lindex [dict get $structure loops] 0] $key $value]]
}

test structure-problems-loops {loop components are whole numbers below the count, nets and devices are the netlist's} -body {
    list [epsid::structure::problems [with_loop $latchStructure cccs {0 4}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure cccs {0 5}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure cccs {0 -1}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure cccs {0 1.5}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure cccs {0 03}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure cccs {}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure nodes {N_7_1 N_99_1}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure nodes {}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure pass_devices {M11 M12 M3 M99}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure pass_gates {N_4_1}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure pull_gates {CLK}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure loops [lrepeat 2 [lindex [dict get $latchStructure loops] 0]]] $storedLatch]
} -result {{{loops: not what the netlist gives ({cccs {0 3} nodes {N_7_1 N_8_1} pass_devices {M11 M12 M3 M4} pull_devices {} pass_gates {N_4_1 N_6_1} pull_gates {}})}} {{loops: loop 1 has the component '5', not a whole number below 5}} {{loops: loop 1 has the component '-1', not a whole number below 5}} {{loops: loop 1 has the component '1.5', not a whole number below 5}} {{loops: loop 1 has the component '03', not a whole number below 5}} {{loops: loop 1 has no components}} {{loops: loop 1 has 'N_99_1' in nodes, which is no net of the netlist}} {{loops: loop 1 has no nodes}} {{loops: loop 1 has 'M99' in pass_devices, which is no transistor of the netlist}} {{loops: loop 1 has pass_gates N_4_1, but its pass_devices are gated by N_4_1 N_6_1}} {{loops: loop 1 has pull_gates CLK, but its pull_devices are gated by }} {{loops: component 0 is in loops 1 and 2} {loops: component 3 is in loops 1 and 2}}}

test structure-problems-candidates {candidates are input ports named once, and inverters join nets} -body {
    list [epsid::structure::problems [dict replace $latchStructure clock_candidates {CLK D}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure clock_candidates {Q}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure clock_candidates {N_4_1}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure async_candidates {VDD}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure async_candidates {D D}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure inverters {CLK N_99_1}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure inverters {Q Q}] $storedLatch]
} -result {{{clock_candidates: not what the netlist gives (CLK)}} {{clock_candidates: 'Q' is not an input port}} {{clock_candidates: 'N_4_1' is not an input port}} {{async_candidates: 'VDD' is not an input port}} {{async_candidates: D is given twice}} {{inverters: 'N_99_1' is no net of the netlist}} {{inverters: Q drives itself}}}

# A structure that passes every field check but is not the analysis of its
# netlist is from another netlist or was edited
test structure-problems-analysis {loops, candidates and inverters must be those of the netlist, in any order} -body {
    set loop [lindex [dict get $latchStructure loops] 0]
    list [epsid::structure::problems [dict replace $latchStructure loops {}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure clock_candidates {}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure async_candidates {D}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure inverters {CLK N_4_1 N_4_1 N_6_1}] $storedLatch] \
        [epsid::structure::problems [with_loop $latchStructure pass_devices {M4 M3 M12 M11}] $storedLatch] \
        [epsid::structure::problems [dict replace $latchStructure inverters {N_8_1 Q CLK N_4_1 N_4_1 N_6_1}] $storedLatch] \
        [lindex [epsid::structure::problems $latchStructure [stored INVx1_ASAP7_75t_R netlist]] 0]
} -result {{{loops: not what the netlist gives ({cccs {0 3} nodes {N_7_1 N_8_1} pass_devices {M11 M12 M3 M4} pull_devices {} pass_gates {N_4_1 N_6_1} pull_gates {}})}} {{clock_candidates: not what the netlist gives (CLK)}} {{async_candidates: not what the netlist gives ()}} {{inverters: not what the netlist gives (CLK N_4_1 N_4_1 N_6_1 N_8_1 Q)}} {} {} {loops: loop 1 has the component '3', not a whole number below 1}}

test structure-problems-no-analysis {a netlist that cannot be analysed fails the structure check rather than skipping its comparison} -body {
    epsid::structure::problems $latchStructure [dict remove $storedLatch rails]
} -match glob -result {{netlist: cannot be analysed, so the structure cannot be compared with it: *}}

test netlist-problems-joined {every net's nodes are joined by its resistors} -body {
    set resistors [dict get $storedInverter resistors]
    list [epsid::netlist::problems [dict replace $storedInverter resistors [lrange $resistors 1 end]] $models] \
        [epsid::netlist::problems [dict replace $storedInverter resistors [lreverse $resistors]] $models]
} -result {{{net_nodes: the nodes of A are not joined by resistors}} {}}

test structure-problems-garbled {garbled types give problems and never an error} -body {
    set loop [lindex [dict get $latchStructure loops] 0]
    set variants [list [list "\{" $storedLatch] [list {} $storedLatch] [list $latchStructure "\{"] \
        [list $latchStructure [dict replace $storedLatch devices x]] \
        [list [dict replace $latchStructure loops "\{"] $storedLatch] \
        [list [dict replace $latchStructure loops {{cccs}}] $storedLatch] \
        [list [dict replace $latchStructure loops [list [dict replace $loop nodes "\{"]]] $storedLatch] \
        [list [dict replace $latchStructure clock_candidates "\{"] $storedLatch] \
        [list [dict replace $latchStructure inverters {CLK}] $storedLatch] \
        [list [dict remove $latchStructure inverters] $storedLatch]]
    lmap pair $variants {
        set problems [epsid::structure::problems {*}$pair]
        list [expr {[llength $problems] > 0}] [lindex [split [lindex $problems 0] :] 0]
    }
} -result {{1 structure} {1 loops} {1 netlist} {1 netlist} {1 loops} {1 loops} {1 loops} {1 clock_candidates} {1 inverters} {1 inverters}}

# Model names of the card
test kit-device-models {the TT card defines four threshold flavours of each type} -body {
    epsid::kit::device_models asap7 tt
} -result {nmos_lvt nmos_rvt nmos_slvt nmos_sram pmos_lvt pmos_rvt pmos_slvt pmos_sram}

test kit-device-models-card {a card is read once, and a card without .model is refused} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set root [file join $::epsid_root build test netlist-[pid]]
    set cards [file join $root asap7 models ngspice]
    epsid::util::write_file [file join $cards 7nm_FF.pm] "* .model nmos_fake\n.model nmos_rvt bsimcmg_va type = 1\n  .MODEL pmos_rvt bsimcmg_va\n+ type = -1\n"
    epsid::util::write_file [file join $cards 7nm_SS.pm] "* no model\n.modelx nmos_rvt\n"
    set ::env(PDK_ROOT) $root
    try {
        set first [epsid::kit::device_models asap7 ff]
        epsid::util::write_file [file join $cards 7nm_FF.pm] "* emptied\n"
        list $first [epsid::kit::device_models asap7 ff] [catch {epsid::kit::device_models asap7 ss} message] $message
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
        file delete -force $root
    }
} -match glob -result {{nmos_rvt pmos_rvt} {nmos_rvt pmos_rvt} 1 {model card */7nm_SS.pm defines no .model}}

# STACK NODES
# A NAND2-like stack: n devices from Y through X to VSS, p devices from VDD to
# Y, and a p pair from VDD through P to Y. X and P have no level of their own.
proc stack_netlist {} {
    set devices {}
    foreach {name type d g s} {
        M0 n Y A X   M1 n X B VSS   M2 p Y A VDD   M3 p Y B VDD   M4 p P A VDD   M5 p Y B P
    } {
        lappend devices [dict create name $name type $type net_d $d net_g $g net_s $s net_b [expr {$type eq "n" ? "VSS" : "VDD"}]]
    }
    dict create cell STACK rails {power VDD ground VSS} ports {VSS VDD A B Y} devices $devices
}

test structure-stack-levels {an unset inner node of an n stack takes 0 and of a p stack 1} -body {
    epsid::structure::stack_levels [stack_netlist] {A 0 B 0 Y 1}
} -result {A 0 B 0 Y 1 X 0 P 1}

test structure-stack-levels-kept {a level the logic gives is kept, 0 and 1 on either stack} -body {
    list [epsid::structure::stack_levels [stack_netlist] {X 1 P 0}] [epsid::structure::stack_levels [stack_netlist] {P 0 X 1}]
} -result {{X 1 P 0} {P 0 X 1}}

test structure-stack-levels-open {an X level is replaced; a net of both types, a gate net or a port stays unset} -body {
    set netlist [stack_netlist]
    dict lappend netlist devices [dict create name M6 type n net_d P net_g A net_s VSS net_b VSS] \
        [dict create name M7 type n net_d G net_g A net_s VSS net_b VSS] [dict create name M8 type n net_d Y net_g G net_s VSS net_b VSS]
    epsid::structure::stack_levels $netlist {X X}
} -result {X 0}

cleanupTests
