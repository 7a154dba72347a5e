source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::reference
package require epsid::trip
package require epsid::nldm
package require epsid::constraint

# TRIP POINTS
test trip-points {the trip points as shares, volts, Liberty percentages and ramp lengths} -body {
    list [lmap name {lower middle upper band} {epsid::trip::share $name}] \
        [epsid::trip::volts middle 0.7] [lmap name {lower middle upper} {epsid::trip::percent $name}] \
        [format %.4g [epsid::trip::ramp 8e-12]]
} -result {{0.1 0.5 0.9 0.1} 0.35 {10 50 90} 1e-11}

test trip-unknown {a trip point that is not defined fails} -body {
    epsid::trip::share half
} -returnCodes error -result {unknown trip point 'half'}

# ACCEPTED WINDOW
# The crossing must lie in the first quarter of the window and the output
# inside the 10% band of ground at its end
proc accepted {delay final} {
    epsid::reference::accepted {vdd 0.40 window 200e-12} [dict create delay $delay final $final]
}

test reference-accepted {a delay just past a quarter of the window, or an end just outside the band, is refused} -body {
    list [accepted 50e-12 0.04] [accepted 50.01e-12 0.04] [accepted 20e-12 0.0401] [accepted 20e-12 -0.0401] \
        [accepted -1e-12 0.0]
} -result {1 0 0 0 0}

# MEASURED DELAYS
test reference-nominal {the ratio is exactly 1 at the typical corner's nominal supply} -body {
    epsid::reference::scale asap7 tt [epsid::kit::nominal_voltage asap7]
} -result 1.0

# A second simulation of the same chain with a step ten times finer
test reference-finer-step {the reference delay at 0.70 V agrees with a run at a tenth of the step within 1%} -body {
    set delay [epsid::reference::delay asap7 tt 0.70]
    set job [epsid::reference::job asap7 tt 0.70 200e-12]
    set finer [string map [list "tran 5.000000e-13 " "tran 5.000000e-14 "] [dict get $job deck]]
    if {$finer eq [dict get $job deck]} { error "the deck has no step of 5e-13" }
    set result [lindex [epsid::runner::run reference [list [dict replace $job deck $finer]]] 0]
    set second [dict get $result values delay]
    list [expr {$delay > 3e-12 && $delay < 12e-12}] [expr {abs($delay - $second) / $second < 0.01}]
} -result {1 1}

# At 0.25 V the crossing lies near 550 ps, past a quarter of the 2 ns window, so
# two windows are too few and the third (20 ns) holds it
test reference-window-limit {two windows fail at 0.25 V and three measure it} -body {
    set saved $epsid::reference::tries
    try {
        set epsid::reference::tries 2
        set failed [catch {epsid::reference::delay asap7 tt 0.25} message]
        set epsid::reference::tries 3
        set delay [epsid::reference::delay asap7 tt 0.25]
    } finally {
        set epsid::reference::tries $saved
    }
    list $failed [string match {reference delay at tt 0.25 V: no window of the 2 tried*} $message] \
        [expr {$delay > 500e-12 && $delay < 5e-9}]
} -result {1 1 1}

test reference-nokit {a kit that is not on this machine fails} -body {
    epsid::reference::delay nokit tt 0.70
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# WINDOWS FOLLOW THE SUPPLY
test reference-windows {delay windows and constraint units at 0.40 V are those at 0.70 V times the ratio} -body {
    set record [dict create netlist [dict get [sim::context INVx1_ASAP7_75t_R] netlist] \
        structure [dict get [sim::context INVx1_ASAP7_75t_R] structure]]
    set nominal [epsid::flow::context {kit asap7 corner tt vdd 0.70} $record]
    set low [epsid::flow::context {kit asap7 corner tt vdd 0.40} $record]
    set ratio [epsid::reference::scale asap7 tt 0.40]
    set scenario {pulse 0}
    list [expr {[dict get $nominal scale] == 1.0}] [expr {[dict get $low scale] == $ratio}] \
        [expr {$ratio > 2 && $ratio < 10}] \
        [format %.6f [expr {[epsid::nldm::window $low 10] / [epsid::nldm::window $nominal 10] / $ratio}]] \
        [format %.6f [expr {[dict get [epsid::constraint::timing $low $scenario {5 5}] unit] / \
            [dict get [epsid::constraint::timing $nominal $scenario {5 5}] unit] / $ratio}]]
} -result {1 1 1 1.000000 1.000000}

cleanupTests
