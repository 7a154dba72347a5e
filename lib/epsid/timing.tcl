package provide epsid::timing 0.1

# TIMING TYPES
# Kind, edge, check and constrained event of each Liberty type. An edge named
# by a _rise or _fall suffix is that of the output, and one named by _rising,
# _falling or _edge is that of the related pin. The event says what the
# constrained pin does: a data edge, the release of an asynchronous pin, or a
# pulse.
namespace eval epsid::timing {
    variable table {
        combinational            {delay ""      ""            ""}
        combinational_rise       {delay rising  ""            ""}
        combinational_fall       {delay falling ""            ""}
        rising_edge              {delay rising  ""            ""}
        falling_edge             {delay falling ""            ""}
        preset                   {delay ""      ""            ""}
        clear                    {delay ""      ""            ""}
        three_state_enable       {delay ""      ""            ""}
        three_state_enable_rise  {delay rising  ""            ""}
        three_state_enable_fall  {delay falling ""            ""}
        three_state_disable      {delay ""      ""            ""}
        three_state_disable_rise {delay rising  ""            ""}
        three_state_disable_fall {delay falling ""            ""}

        setup_rising             {check rising  setup         data}
        setup_falling            {check falling setup         data}
        hold_rising              {check rising  hold          data}
        hold_falling             {check falling hold          data}
        recovery_rising          {check rising  setup         release}
        recovery_falling         {check falling setup         release}
        removal_rising           {check rising  hold          release}
        removal_falling          {check falling hold          release}
        non_seq_setup_rising     {check rising  non_seq_setup release}
        non_seq_setup_falling    {check falling non_seq_setup release}
        non_seq_hold_rising      {check rising  non_seq_hold  release}
        non_seq_hold_falling     {check falling non_seq_hold  release}
        min_pulse_width          {check ""      pulse_width   pulse}
        skew_rising              {check rising  skew          ""}
        skew_falling             {check falling skew          ""}
    }
}

proc epsid::timing::entry {type} {
    variable table
    if {![dict exists $table $type]} {
        error "unknown timing type '$type'"
    }
    dict get $table $type
}

proc epsid::timing::known {type} {
    variable table
    dict exists $table $type
}

proc epsid::timing::kind {type} {
    lindex [entry $type] 0
}

proc epsid::timing::edge {type} {
    lindex [entry $type] 1
}

# Empty for a delay type
proc epsid::timing::check {type} {
    lindex [entry $type] 2
}

proc epsid::timing::event {type} {
    lindex [entry $type] 3
}

proc epsid::timing::types {kind} {
    variable table
    if {$kind ni {delay check}} {
        error "unknown timing kind '$kind': must be delay or check"
    }
    set result {}
    dict for {type entry} $table {
        if {[lindex $entry 0] eq $kind} {
            lappend result $type
        }
    }
    return $result
}
