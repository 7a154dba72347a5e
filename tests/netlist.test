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

cleanupTests
