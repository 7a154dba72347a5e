set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::charlib
package require epsid::flow
fconfigure stdout -buffering line

set usage "usage: tclsh studies/charlib/timing.tcl ?JOBS? ?CELL?"
if {[llength $argv] > 2} {
    puts stderr $usage
    exit 2
}
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 1}]
set cell [expr {[llength $argv] > 1 ? [lindex $argv 1] : "DFFHQNx2_ASAP7_75t_R"}]
if {!([string is integer -strict $jobs] && $jobs > 0)} {
    puts stderr $usage
    exit 2
}

set cores [exec nproc]

# The grid of tests/cases/charlib/library.yml, in ps and fF
set slews {10 80}
set loads {0.72 5.76}
set out [file join $root build studies charlib]
file delete -force $out
file mkdir $out

proc seconds_since {start} {
    expr {([clock milliseconds] - $start) / 1000.0}
}

# CHARLIB
# One process, which simulates one deck at a time
epsid::charlib::environment $out
set dir [epsid::charlib::prepare $cell [file join $out charlib $cell] \
    [epsid::charlib::inputs $cell $epsid::charlib::guard]]
set command [epsid::charlib::command [file join $root build charlib-venv] $epsid::charlib::guard]
set start [clock milliseconds]
cd $dir
if {[catch {exec {*}$command << {} >& [file join $dir charlib.log]} message]} {
    puts stderr "CharLib failed on $cell: [lindex [split [string trim $message] \n] end] (log in $dir/charlib.log)"
    exit 1
}
cd $root
set charlibSeconds [seconds_since $start]
epsid::charlib::arcs [epsid::charlib::liberty_path $dir] $cell all

# EPSID
# Discovery, the grid points of every arc and output edge with each of its
# stimuli, and the pin capacitance decks, all from an empty cache
set settings [dict create kit asap7 corner tt vdd 0.7 cells [list $cell] jobs $jobs out [file join $out epsid]]
epsid::flow::configure $settings
set start [clock milliseconds]
set record [lindex [epsid::flow::read_netlists $settings [list [dict create cell $cell miss ""]]] 0]
set context [epsid::flow::context $settings $record]
set discovery [epsid::discovery::discover $context]
set discoverySeconds [seconds_since $start]

set start [clock milliseconds]
set jobList {}
set model [epsid::history::model $discovery]
foreach arc [dict get $discovery arcs] {
    foreach edge {rise fall} {
        if {$edge ni [lmap stimulus [dict get $arc stimuli] {dict get $stimulus output_edge}]} { continue }
        set table [lindex [epsid::tables::histories [list [epsid::nldm::new_table $context $arc $edge $model]]] 0]
        if {[dict get $table failure] ne ""} {
            error [dict get $table failure]
        }
        foreach stimulus [dict get $table stimuli] {
            foreach slew $slews {
                foreach load $loads {
                    lappend jobList [epsid::nldm::point_job $context [dict get $arc pin] $stimulus $slew $load]
                }
            }
        }
    }
}
set pointCount [llength $jobList]
set jobList [concat $jobList [epsid::nldm::capacitance_jobs $context]]
epsid::runner::values tables [epsid::runner::run tables $jobList]
set tableSeconds [seconds_since $start]
set epsidSeconds [expr {$discoverySeconds + $tableSeconds}]
set runs [dict get [epsid::runner::counts] runs]

# REPORT
puts "date                      [clock format [clock seconds] -format {%Y-%m-%d %H:%M}]"
puts "cell                      $cell, slews $slews ps, loads $loads fF"
puts "cores                     $cores"
puts "CharLib                   [format %.1f $charlibSeconds] s, one process"
puts "EPSID discovery           [format %.1f $discoverySeconds] s at $jobs jobs"
puts "EPSID points and pin caps [format %.1f $tableSeconds] s at $jobs jobs ($pointCount delay decks, [expr {[llength $jobList] - $pointCount}] capacitance decks)"
puts "EPSID ngspice runs        $runs"
puts "CharLib / EPSID           [format %.2f [expr {$charlibSeconds / $epsidSeconds}]] (tables alone [format %.2f [expr {$charlibSeconds / $tableSeconds}]])"
