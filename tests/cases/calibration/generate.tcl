#!/usr/bin/env tclsh
# usage: tclsh tests/cases/calibration/generate.tcl BUILD
# Writes delay.sp beside this script from the stored files of DFFLQNx1 in
# BUILD, a make lib output folder at TT 0.70 V: its CLK to QN rise at 120 ps
# and 17.28 fF with the long window, the model card left as @MODEL@.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require epsid::util
package require epsid::kit
package require epsid::flow

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/calibration/generate.tcl BUILD"
    exit 1
}
set cell DFFLQNx1_ASAP7_75t_R
set settings [dict create kit asap7 corner tt vdd 0.70 out [epsid::util::absolute [lindex $argv 0]] cells [list $cell] constrain {} jobs 1]
epsid::flow::configure $settings
set record [epsid::flow::load $settings $cell {netlist structure discovery}]
if {[dict get $record miss] ne ""} {
    error [join [dict get $record miss] "; "]
}
set context [epsid::flow::context $settings $record]
set arc [lindex [dict get $record discovery arcs] 0]
set stimulus [lsearch -inline -index 1 -exact [lmap stimulus [dict get $arc stimuli] {
    list $stimulus [dict get $stimulus output_edge]
}] rise]
set job [epsid::nldm::point_job $context [dict get $arc pin] [lindex $stimulus 0] 120 17.28]
set model [epsid::kit::model_card asap7 tt]
set lines [split [string map [list $model @MODEL@] [dict get $job deck]] \n]
set text [join [linsert $lines 1 "* calibration deck, written by tests/cases/calibration/generate.tcl"] \n]
epsid::util::write_file [file join $here delay.sp] $text
puts "wrote [file join $here delay.sp]"
