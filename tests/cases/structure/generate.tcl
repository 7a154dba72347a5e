# Writes the expected structure of kit cells from the netlist reader, for
# tests/netlist.test: tclsh tests/cases/structure/generate.tcl CELL ...
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require epsid::util
package require epsid::kit
package require epsid::netlist
package require epsid::structure

foreach cell $argv {
    set netlist [epsid::netlist::read [epsid::kit::netlist asap7] $cell]
    set structure [epsid::structure::analyse $netlist]
    set loops [dict get $structure loops]
    set directions [lmap {port direction} [dict get $netlist directions] {
        string cat [epsid::util::json_string $port] ": " [epsid::util::json_string $direction]
    }]
    set nodes [lmap loop $loops {epsid::util::json_strings [lsort [dict get $loop nodes]]}]
    set lines [list "\{" \
        "  \"generated_by\": \"tclsh tests/cases/structure/generate.tcl $cell\"," \
        "  \"ports\": [epsid::util::json_strings [dict get $netlist ports]]," \
        "  \"directions\": \{[join $directions {, }]\}," \
        "  \"rails\": \{\"power\": [epsid::util::json_string [dict get $netlist rails power]], \"ground\": [epsid::util::json_string [dict get $netlist rails ground]]\}," \
        "  \"ccc_count\": [llength [dict get $netlist cccs]]," \
        "  \"loop_count\": [llength $loops]," \
        "  \"loop_nodes\": \[[join $nodes {, }]\]," \
        "  \"clock_candidates\": [epsid::util::json_strings [dict get $structure clock_candidates]]," \
        "  \"async_candidates\": [epsid::util::json_strings [dict get $structure async_candidates]]" "\}"]
    epsid::util::write_file [file join [file dirname [info script]] $cell.json] [join $lines \n]\n
}
