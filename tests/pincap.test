source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]

# INVx1 pin capacitance against a charge hand calculation: the source current
# is written out and summed by the trapezoid rule here, then divided by the swing.
proc hand_capacitance {startLevel} {
    set context [sim::context INVx1_ASAP7_75t_R]
    set path [file join $sim::out pincap-[pid]-$startLevel.txt]
    file delete -force $path
    set job [epsid::nldm::charge_job $context A {} $startLevel {} $path]
    set values [lindex [epsid::runner::values pincap [epsid::runner::run pincap [list $job]]] 0]
    set measured [epsid::nldm::capacitance_of $job $values]

    # same window as the measurement: from half the settling time to the end
    set from [expr {$epsid::nldm::settle * 0.5}]
    set charge 0.0
    set previous {}
    foreach line [split [epsid::util::read_file $path] \n] {
        if {[llength $line] < 2} { continue }
        lassign $line time current
        if {$time < $from} { continue }
        if {$previous ne ""} {
            lassign $previous lastTime lastCurrent
            set charge [expr {$charge + 0.5 * ($current + $lastCurrent) * ($time - $lastTime)}]
        }
        set previous [list $time $current]
    }
    file delete -force $path
    # the source delivers charge into the pin as negative current on a rising ramp
    set hand [expr {($startLevel ? 1.0 : -1.0) * $charge / 0.7 * 1e15}]
    list $measured $hand
}

test pincap-rise {rising ramp: measured and hand charge agree within 1%} -body {
    lassign [hand_capacitance 0] measured hand
    expr {abs($measured - $hand) / $hand < 0.01 && $measured > 0.3 && $measured < 1.2}
} -result 1

test pincap-fall {falling ramp: measured and hand charge agree within 1%} -body {
    lassign [hand_capacitance 1] measured hand
    expr {abs($measured - $hand) / $hand < 0.01 && $measured > 0.3 && $measured < 1.2}
} -result 1

cleanupTests
