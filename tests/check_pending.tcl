set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require epsid::pending

set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root signoff pending]}]

puts "== $path"
if {![catch {open $path r} channel]} {
    catch {puts -nonewline [read $channel]}
    close $channel
}

set problems [epsid::pending::problems $path]
foreach problem $problems {
    puts "pending: $problem"
}
if {[llength $problems] > 0} {
    puts "pending: FAIL"
    exit 1
}
puts "pending: PASS, no row names an accuracy check"
