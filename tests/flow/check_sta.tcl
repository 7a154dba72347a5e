if {[llength $argv] != 3} {
    puts stderr "usage: tclsh check_sta.tcl LIBERTY LIBRARY CELLS"
    exit 2
}
lassign $argv path library cells

if {![file isfile $path] || ![file readable $path]} {
    puts "sta: FAIL, cannot read $path"
    exit 1
}

# Cells that the run left out are listed beside the library, and signoff's
# pending list must name them. Every other cell must be in the library; a
# constraint arc left out leaves its cell in.
set misses [file join [file dirname $path] misses.txt]
if {![file readable $misses]} {
    puts "sta: FAIL, cannot read $misses"
    exit 1
}
set channel [open $misses r]
set leftOut {}
foreach line [split [read $channel] \n] {
    if {[regexp {^[A-Za-z0-9_]+/\S+ constraint arc left out} $line]} {
        puts "sta: $line"
    } elseif {[regexp {^([A-Za-z0-9_]+)/} $line -> cell] && $cell ni $leftOut} {
        lappend leftOut $cell
    }
}
close $channel
foreach cell $leftOut {
    puts "sta: $cell was left out of the library"
}
set cells [lmap cell $cells {expr {$cell in $leftOut ? [continue] : $cell}}]

set ::env(EPSID_LIB) [file normalize $path]
set ::env(EPSID_LIBRARY) $library
set ::env(EPSID_CELLS) $cells
set script [file join [file dirname [file normalize [info script]]] sta_read.tcl]

set failed [catch {exec timeout 120 sta -no_init -no_splash -exit $script 2>@1} output]
regsub {\nchild process exited abnormally$} $output {} output
puts $output

set complaints [lsearch -all -inline -regexp -nocase [split $output \n] {warning|error}]
if {$failed} {
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        puts "sta: FAIL, OpenSTA exited with status [lindex $::errorCode end]"
    } else {
        puts "sta: FAIL, OpenSTA did not run: $output"
    }
    exit 1
}
if {[llength $complaints] > 0} {
    puts "sta: FAIL, [llength $complaints] lines with a warning or an error"
    exit 1
}
if {![string match "*sta_read: $library holds*" $output]} {
    puts "sta: FAIL, the read script did not finish"
    exit 1
}
puts "sta: PASS, $library read with no warning"
