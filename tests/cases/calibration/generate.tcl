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
set stimulus [lindex $stimulus 0]

# The deck keeps the form that delay decks had when it was written at
# 6818ce0, .ic levels of the logic alone with uic, so that a deck unit means
# the same in every run
set template {@HEADER@

* stimulus
@SOURCES@

* load
cload @OUTPUT@ 0 @LOAD@

* defined storage states
@IC@

.control
tran @STEP@ @STOP@ uic
meas tran delay trig v(@INPUT@) val=@HALF@ td=@START@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@HALF@ td=@START@ @OUTPUT_EDGE@=1
meas tran transition trig v(@OUTPUT@) val=@FIRST@ td=@START@ @OUTPUT_EDGE@=1 targ v(@OUTPUT@) val=@SECOND@ td=@START@ @OUTPUT_EDGE@=1
meas tran final find v(@OUTPUT@) at=@FINAL@
meas tran held find v(@OUTPUT@) at=@HOLD@
.endc
.end
}
set slew 120
set load 17.28
set vdd [dict get $context vdd]
set netlist [dict get $context netlist]
set input [dict get $stimulus input]
set output [dict get $arc pin]
set full [epsid::trip::ramp [expr {$slew * 1e-12}]]
lassign [epsid::nldm::timing $context $slew $load ""] start tail step
set stop [expr {$start + $full + $tail}]
set rising [expr {[dict get $stimulus output_edge] eq "rise"}]
set label "$cell $input->$output [dict get $stimulus output_edge] [epsid::deck::describe_side [dict get $stimulus side]] slew $slew ps load $load fF"
set deck [epsid::deck::render $template [dict create \
    HEADER [epsid::deck::header $netlist [dict get $context model] [dict get $context temp] $vdd $label] \
    SOURCES [epsid::nldm::sources [dict get $context inputs] [dict get $stimulus side] $input [dict get $stimulus start] $vdd $start $full] \
    OUTPUT $output LOAD [epsid::util::format_number [expr {$load * 1e-15}] 8] \
    IC [epsid::deck::initial $netlist [epsid::structure::fixpoint $netlist \
        [dict merge [dict replace [dict get $stimulus side] $input [dict get $stimulus start]] [dict get $stimulus seeds]]] $vdd] \
    STEP [epsid::util::format_number $step 6] STOP [epsid::util::format_number $stop 9] \
    HOLD [epsid::util::format_number [expr {$stop - $tail / 3.0}] 9] \
    FINAL [epsid::util::format_number [expr {$stop - $tail / 100.0}] 9] \
    INPUT $input HALF [epsid::trip::volts middle $vdd] START [epsid::util::format_number [expr {$start * 0.5}] 9] \
    INPUT_EDGE [dict get $stimulus input_edge] OUTPUT_EDGE [dict get $stimulus output_edge] \
    FIRST [epsid::trip::volts [expr {$rising ? "lower" : "upper"}] $vdd] \
    SECOND [epsid::trip::volts [expr {$rising ? "upper" : "lower"}] $vdd]]]
set model [epsid::kit::model_card asap7 tt]
set lines [split [string map [list $model @MODEL@] $deck] \n]
set text [join [linsert $lines 1 "* calibration deck, written by tests/cases/calibration/generate.tcl"] \n]
epsid::util::write_file [file join $here delay.sp] $text
puts "wrote [file join $here delay.sp]"
