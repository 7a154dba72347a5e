package provide epsid::trip 0.1

# TRIP POINTS
# Shares of the supply, for the decks and the Liberty header alike. An output
# has settled once it is inside the band of its rail.
namespace eval epsid::trip {
    variable shares {middle 0.5 lower 0.1 upper 0.9 band 0.1}
}

proc epsid::trip::share {name} {
    variable shares
    if {![dict exists $shares $name]} {
        error "unknown trip point '$name'"
    }
    dict get $shares $name
}

proc epsid::trip::volts {name vdd} {
    expr {[share $name] * $vdd}
}

# Liberty percent (10, 50, 90)
proc epsid::trip::percent {name} {
    format %g [expr {[share $name] * 100}]
}

# Full ramp length of SLEW
proc epsid::trip::ramp {slew} {
    expr {$slew / ([share upper] - [share lower])}
}
