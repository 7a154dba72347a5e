package require epsid::util
package require epsid::kit
package require epsid::deck
package require epsid::runner
package require epsid::trip
package provide epsid::reference 0.1

# REFERENCE DELAY
namespace eval epsid::reference {
    variable first_window 200e-12
    variable growth 10
    variable tries 6
    variable steps_per_window 400
    variable ramp 10e-12
    variable measured {}
}

# A falling edge through two inverters of one-fin devices of the kit's
# reference flavour, driven by a third and loaded by a fourth
proc epsid::reference::job {kit corner vdd window} {
    variable steps_per_window
    variable ramp
    lassign [epsid::kit::reference_devices $kit] nmos pmos length
    set nodes {in first second third fourth}
    set chain {}
    for {set stage 1} {$stage < [llength $nodes]} {incr stage} {
        set input [lindex $nodes [expr {$stage - 1}]]
        set output [lindex $nodes $stage]
        lappend chain "Nn$stage $output $input 0 0 $nmos L=$length nfin=1" \
            "Np$stage $output $input supply supply $pmos L=$length nfin=1"
    }
    set title "reference delay at $corner [epsid::util::decimal $vdd] V, window [epsid::util::format_number $window 3] s"
    set deck [epsid::deck::render [epsid::deck::template reference] [dict create \
        TITLE $title MODEL [epsid::kit::model_card $kit $corner] TEMP [epsid::kit::corner_temp $corner] \
        OPTIONS [epsid::deck::solver_options main] VDD $vdd START [epsid::util::format_number $ramp 9] \
        END [epsid::util::format_number [expr {2 * $ramp}] 9] CHAIN [join $chain \n] \
        STEP [epsid::util::format_number [expr {$window / $steps_per_window}] 6] STOP [epsid::util::format_number $window 9] \
        HALF [epsid::trip::volts middle $vdd]]]
    dict create deck $deck expect {delay final} label $title vdd $vdd window $window
}

# Crossing in the first quarter, settled at the end
proc epsid::reference::accepted {job values} {
    set delay [dict get $values delay]
    set band [epsid::trip::volts band [dict get $job vdd]]
    expr {$delay > 0 && $delay <= [dict get $job window] / 4.0 && abs([dict get $values final]) <= $band}
}

# A window too short for the crossing and its settling is tried again ten
# times longer.
proc epsid::reference::delay {kit corner vdd} {
    variable measured
    variable first_window
    variable growth
    variable tries
    set vdd [epsid::util::decimal $vdd]
    set key [list $kit $corner $vdd]
    if {[dict exists $measured $key]} {
        return [dict get $measured $key]
    }

    # The runner keys its cache by its own model card setting.
    set saved [dict get $epsid::runner::settings model]
    epsid::runner::configure -model [epsid::kit::model_card $kit $corner]
    set window $first_window
    set reasons {}
    try {
        for {set try 1} {$try <= $tries} {incr try} {
            set job [job $kit $corner $vdd $window]
            set result [lindex [epsid::runner::run reference [list $job]] 0]
            if {[dict exists $result values] && [accepted $job [dict get $result values]]} {
                dict set measured $key [dict get $result values delay]
                return [dict get $measured $key]
            }
            if {[dict exists $result failure]} {
                lappend reasons [dict get $result failure]
            } else {
                lappend reasons "window [epsid::util::format_number $window 3] s: delay [dict get $result values delay] s, final [dict get $result values final] V"
            }
            set window [expr {$window * $growth}]
        }
    } finally {
        epsid::runner::configure -model $saved
    }
    error "reference delay at $corner $vdd V: no window of the $tries tried holds the edge and its settling ([lindex $reasons end])"
}

# Reference delay over the one at tt and the nominal supply. Windows and time
# steps are set for tt at the nominal supply and scaled by this ratio.
proc epsid::reference::scale {kit corner vdd} {
    set nominal [delay $kit tt [epsid::kit::nominal_voltage $kit]]
    expr {[delay $kit $corner $vdd] / $nominal}
}

# Slew index of a corner and supply: the index at TT and the nominal supply
# times the ratio above, to the significant DIGITS that the Liberty writer
# writes, so that the slew simulated is the slew written. Loads stay in fF at
# every supply (design review R4).
proc epsid::reference::slew_index {nominal scale digits} {
    if {![epsid::util::is_number $scale] || $scale <= 0} {
        error "slew index: the reference ratio is '$scale', not a positive number"
    }
    lmap slew $nominal {format %.*g $digits [expr {$slew * $scale}]}
}
