set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::charlib
fconfigure stdout -buffering line

proc usage {message} {
    puts stderr "run.tcl: $message"
    puts stderr "usage: tclsh tests/charlib/run.tcl ?--jobs N? ?--out DIR? ?--venv DIR? ?--fixtures DIR? ?--guard SECONDS? ?--cells \"CELL ...\"?"
    exit 2
}

# OPTIONS
set options [dict create jobs 2 out [file join $root build charlib] \
    venv [file join $root build charlib-venv] fixtures $epsid::charlib::fixtures \
    guard $epsid::charlib::guard cells [epsid::charlib::configured_cells]]
foreach {option value} $argv {
    set key [string range $option 2 end]
    if {![string match --* $option] || ![dict exists $options $key]} {
        usage "unknown option '$option'"
    }
    if {$value eq ""} {
        usage "option $option needs a value"
    }
    dict set options $key $value
}
foreach key {jobs guard} {
    set value [dict get $options $key]
    if {!([string is integer -strict $value] && $value > 0)} {
        usage "--$key must be a positive whole number, not '$value'"
    }
}
set known [epsid::charlib::configured_cells]
foreach cell [dict get $options cells] {
    if {$cell ni $known} {
        usage "no CharLib configuration for '$cell' (configured: [join $known {, }])"
    }
}

set out [file normalize [dict get $options out]]
set fixtures [file normalize [dict get $options fixtures]]
set guard [dict get $options guard]
file mkdir $out $fixtures
if {[catch {
    epsid::charlib::environment $out
    set command [epsid::charlib::command [dict get $options venv] $guard]
    set versions [epsid::charlib::versions [dict get $options venv]]
} message]} {
    puts stderr "run.tcl: $message"
    exit 1
}

# RUNS
# CharLib's message is the last line it prints, with the first line where the
# adapter shows ngspice reporting an error or a failed measurement.
proc message_of {log status} {
    if {$status == 124} {
        return "stopped by the $::guard s guard"
    }
    set lines [lmap line [split [string trim $log] \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    set message [lindex $lines end]
    set reasons [lsearch -all -inline -regexp $lines {^ngspice: (?!Note:|Warning:).*(?:\m[Ee]rror\M|failed|too small)}]
    if {[llength $reasons] > 0} {
        append message " ([string range [lindex $reasons 0] 9 end])"
    }
    return $message
}

proc finish {cell channel} {
    global runs running
    set dir [dict get $runs $cell dir]
    dict set runs $cell log "[dict get $runs $cell log][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : 1}]
    }
    set log [dict get $runs $cell log]
    epsid::util::write_file [file join $dir charlib.log] $log
    set seconds [expr {round(([clock milliseconds] - [dict get $runs $cell started]) / 1000.0)}]
    set fields [dict create generator "make charlib (tests/charlib/run.tcl)" \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] {*}$::versions \
        outcome [expr {$status == 124 ? "guard" : "finished"}]]
    set liberty ""
    if {$status == 0 && [file exists [epsid::charlib::liberty_path $dir]]} {
        dict set fields status ok
        set liberty [epsid::util::read_file [epsid::charlib::liberty_path $dir]]
    } else {
        set folder [string map [list $::root/ ""] $dir]
        set message [expr {$status == 0 ? "exits 0 but writes no Liberty" : [message_of $log $status]}]
        dict set fields status failed
        dict set fields command "tests/charlib/charlib_shared.py run . in $folder"
        dict set fields message $message
    }
    dict set fields seconds $seconds
    lassign [epsid::charlib::fixture_paths $::fixtures $cell] libertyPath failedPath
    file delete $libertyPath $failedPath
    epsid::util::write_file [expr {$liberty ne "" ? $libertyPath : $failedPath}] \
        [epsid::charlib::fixture_text $cell $fields [dict get $runs $cell hashes] $liberty]
    if {$liberty ne ""} {
        puts [format "charlib %-26s ok in %d s" $cell $seconds]
    } else {
        puts [format "charlib %-26s failed in %d s: %s" $cell $seconds [dict get $fields message]]
    }
    incr running -1
}

proc start {cell} {
    global runs running command out
    set dir [file join $out $cell]
    set inputs [epsid::charlib::inputs $cell $::guard]
    epsid::charlib::prepare $cell $dir $inputs
    cd $dir
    set channel [open "|[list {*}$command << {} 2>@1]" r]
    cd $out
    fconfigure $channel -blocking 0
    dict set runs $cell [dict create dir $dir log "" started [clock milliseconds] \
        hashes [epsid::charlib::hashes $inputs]]
    fileevent $channel readable [list finish $cell $channel]
    incr running
}

set runs {}
set running 0
set waiting [dict get $options cells]
set started [clock milliseconds]
cd $out
while {[llength $waiting] > 0 || $running > 0} {
    while {$running < [dict get $options jobs] && [llength $waiting] > 0} {
        set waiting [lassign $waiting cell]
        if {[catch {start $cell} message]} {
            puts stderr "charlib $cell: cannot set up the run: $message"
            exit 1
        }
    }
    vwait running
}

set failed 0
foreach cell [dict keys $runs] {
    if {[dict get [epsid::charlib::fixture $fixtures $cell] fields status] ne "ok"} {
        incr failed
    }
}
puts [format "charlib: %d of %d cells written in %.0f s at %d jobs, fixtures in %s" \
    [expr {[dict size $runs] - $failed}] [dict size $runs] \
    [expr {([clock milliseconds] - $started) / 1000.0}] [dict get $options jobs] $fixtures]
