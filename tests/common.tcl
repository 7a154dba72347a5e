package require tcltest
namespace import tcltest::*
set ::epsid_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::epsid_root lib]
configure -verbose {error}

# Exit status and output of bin/epsid. The arguments reach it through a
# script on its standard input, because exec would read a word that starts
# with |, < or > as a pipe or a redirection.
proc epsid {args} {
    set script [file join $::epsid_root bin epsid]
    set start [list set argv $args]\n[list set argc [llength $args]]\n[list set argv0 $script]\n[list source $script]\n
    if {[catch {exec [info nameofexecutable] << $start 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "bin/epsid did not run: $output"
        }
        return [list [lindex $::errorCode end] $output]
    }
    list 0 $output
}
