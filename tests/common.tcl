package require tcltest
namespace import tcltest::*
set ::epsid_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::epsid_root lib]
configure -verbose {error}
