source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::charlib

# CharLib's arc sets, from the fixtures that 'make charlib' writes, against the
# kit's TT Liberty and against EPSID's discovery. A fixture whose inputs hash
# differently from the ones CharLib would be given today fails. Every line seen
# must stand in signoff/pending as a row charlib:CELL, and every such row must
# still be seen.
set cells {
    INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
    DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R
    ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R
}
set pending [file join $::epsid_root signoff pending]
set kit [epsid::kit::shipped_liberties asap7 tt]

# EPSID's delay arcs of a cell
proc epsid_arcs {cell} {
    if {$cell ni $sim::cells} {
        error "$cell is not discovered in tests/sim.tcl"
    }
    lassign [sim::discovered $cell] context result
    epsid::arcset::from_discovery $result delay
}

proc charlib_comparison {cell} {
    set today [epsid::charlib::hashes [epsid::charlib::inputs $cell $epsid::charlib::guard]]
    set fixture [epsid::charlib::current_fixture $epsid::charlib::fixtures $cell $today]
    set seen [epsid::charlib::seen $fixture $cell $::kit [epsid_arcs $cell]]
    foreach line $seen {
        puts "charlib:$cell  $line"
    }
    lassign [epsid::charlib::unmatched $seen [epsid::charlib::listed $::pending $cell]] unlisted stale
    set problems {}
    foreach line $unlisted {
        lappend problems "not listed in signoff/pending: $line"
    }
    foreach row $stale {
        lappend problems "listed in signoff/pending but not seen: $row"
    }
    join $problems \n
}

foreach cell $cells {
    test charlib-arcs-$cell "CharLib's arcs of $cell differ only as signoff/pending lists" -body {
        charlib_comparison $cell
    } -result ""
}

cleanupTests
