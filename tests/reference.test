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
# The chain as a deck of its own, outside the reference's deck, windows and
# memo. Its input rises and falls once, so both edges are measured.
proc chain_job {vdd} {
    set half [expr {$vdd / 2.0}]
    set lines [list "* reference chain at $vdd V, both edges" \
        ".include \"[epsid::kit::model_card asap7 tt]\"" ".temp [epsid::kit::corner_temp tt]" \
        ".option [epsid::deck::solver_options main]" "vpower supply 0 $vdd" \
        "vin in 0 pwl(0 0 10p 0 20p $vdd 300p $vdd 310p 0)"]
    set nodes {in first second third fourth}
    for {set stage 1} {$stage < [llength $nodes]} {incr stage} {
        set input [lindex $nodes [expr {$stage - 1}]]
        set output [lindex $nodes $stage]
        lappend lines "Nn$stage $output $input 0 0 nmos_rvt L=20n nfin=1" \
            "Np$stage $output $input supply supply pmos_rvt L=20n nfin=1"
    }
    lappend lines .control "tran 0.1p 600p" \
        "meas tran falling trig v(first) val=$half fall=1 targ v(third) val=$half fall=1" \
        "meas tran rising trig v(first) val=$half rise=1 targ v(third) val=$half rise=1" .endc .end
    dict create deck "[join $lines \n]\n" expect {falling rising} label "reference chain at $vdd V"
}

# The ratios of the two edges differ by more than the 1% allowed, so a swapped
# edge fails as well as a wrong supply or corner.
test reference-ratio {the ratio at 0.50 V is that of the falling edge of the chain run on its own, within 1%, and not that of the rising edge} -body {
    set ratio [epsid::reference::scale asap7 tt 0.50]
    lassign [epsid::runner::values reference [epsid::runner::run reference [list [chain_job 0.70] [chain_job 0.50]]]] nominal low
    set falling [expr {[dict get $low falling] / [dict get $nominal falling]}]
    set rising [expr {[dict get $low rising] / [dict get $nominal rising]}]
    list [expr {abs($ratio / $falling - 1) < 0.01}] [expr {abs($ratio / $rising - 1) < 0.01}]
} -result {1 0}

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

# SLEW INDEX BY SUPPLY
# The ratios are those of 0.40 V and 0.20 V at a2d7dc9 (4.1457 and 475.26)
test reference-slew-index {the slew index is the nominal one times the ratio, to five significant digits} -body {
    list [epsid::reference::slew_index {5 10 320} 1.0 5] [epsid::reference::slew_index {5 10 320} 4.145663454410674 5] \
        [epsid::reference::slew_index {5 320} 475.26143766014934 5]
} -result {{5 10 320} {20.728 41.457 1326.6} {2376.3 1.5208e+05}}

foreach {name scale} {zero 0 negative -1.5 word abc infinite 1e999} {
    test reference-slew-index-$name "a reference ratio of $scale fails" -body {
        epsid::reference::slew_index {5 10} $scale 5
    } -returnCodes error -result "slew index: the reference ratio is '$scale', not a positive number"
}

# The NLDM tables of a context take the scaled index, and at TT 0.70 V the
# nominal one unchanged
test reference-slew-tables {at 0.40 V the NLDM slew index is the nominal one times the context's ratio} -body {
    set record [dict create netlist [dict get [sim::context INVx1_ASAP7_75t_R] netlist] \
        structure [dict get [sim::context INVx1_ASAP7_75t_R] structure]]
    set low [epsid::flow::context {kit asap7 corner tt vdd 0.40} $record]
    set ratio [dict get $low scale]
    list [expr {[epsid::nldm::slew_index $low] eq [epsid::reference::slew_index $epsid::nldm::slews $ratio 5]}] \
        [lindex [epsid::nldm::slew_index $low] end] \
        [expr {[epsid::nldm::slew_index [epsid::flow::context {kit asap7 corner tt vdd 0.70} $record]] eq $epsid::nldm::slews}]
} -result {1 1326.6 1}

cleanupTests
