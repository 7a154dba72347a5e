source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::arcset

# Delay and constraint arcs found by simulation against the kit's shipped TT
# Liberty, tuple and condition alike. A cell whose sets differ passes only
# while signoff/pending lists it as arcset:CELL, and a listed cell that no
# longer differs fails so that its row is removed.
proc listed_misses {} {
    set rows {}
    foreach line [split [epsid::util::read_file [file join $::epsid_root signoff pending]] \n] {
        if {[regexp {^arcset:(\S+)\s+\S} $line -> cell]} {
            lappend rows $cell
        }
    }
    return $rows
}

proc kit_comparison {cell} {
    lassign [sim::discovered $cell] context result
    set ours [epsid::arcset::from_discovery $result all]
    set shipped [epsid::arcset::from_files [epsid::kit::shipped_liberties asap7 tt] $cell all]
    set differences [epsid::arcset::compare $ours $shipped]
    set listed [expr {$cell in [listed_misses]}]
    if {[llength $differences] > 0} {
        puts "$cell differs from the kit:\n[epsid::arcset::format_differences $differences epsid kit]"
        return [expr {$listed ? "listed miss" : "differs"}]
    }
    return [expr {$listed ? "listed but equal" : "equal"}]
}

foreach cell $sim::cells {
    test kit-arcs-$cell "delay and constraint arcs of $cell equal the kit's" -body {
        kit_comparison $cell
    } -match regexp -result {^(equal|listed miss)$}
}

cleanupTests
