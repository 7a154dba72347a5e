package provide epsid::pending 0.1

namespace eval epsid::pending {
    namespace export *

    # signoff checks that compare Liberty figures against ngspice or the kit
    variable accuracy_checks {reference arcs}
    variable accuracy_phrases {
        {kit('s)?[\s_-]+median}
        {median[\s_-]+error}
        {unseen[\s_-]+(\w+[\s_-]+)?points}
        {between[\s_-]+(\w+[\s_-]+)?points}
        {timed[\s_-]+paths}
    }
}

# CHECK of a key NAME:CHECK or NAME:CHECK:ITEM, or "" for the project's own keys
proc epsid::pending::check_of {key} {
    if {[regexp {^[A-Za-z0-9_.*-]+:([A-Za-z_]+)(:\S+)?$} $key -> check]} {
        return [string tolower $check]
    }
    return ""
}

proc epsid::pending::accuracy {key reason} {
    variable accuracy_checks
    variable accuracy_phrases
    if {[check_of $key] in $accuracy_checks} {
        return "names the accuracy check [check_of $key]"
    }
    foreach phrase $accuracy_phrases {
        if {[regexp -nocase -- $phrase "$key $reason" found]} {
            return "mentions '$found'"
        }
    }
    return ""
}

# Problems with a pending file, one message each; an empty list passes
proc epsid::pending::problems {path} {
    if {[catch {open $path r} channel]} {
        return [list "cannot read $path: $channel"]
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        return [list "cannot read $path: $text"]
    }

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend found "$path line $number is not KEY REASON: $line"
            continue
        }
        set why [accuracy $key $reason]
        if {$why ne ""} {
            lappend found "$path line $number: $key $why"
        }
    }
    return $found
}

# CONSTRAINT ARCS LEFT OUT
# A constraint arc that signoff finds wrong stands in the pending list under a
# key without NAME, CELL/CORNER/KIND/RELATED-PIN, with @WHEN (spaces dropped)
# where the arc has one, as signoff names its items. The Liberty writer leaves
# every arc so listed out of the library. Returns key -> reason.
proc epsid::pending::constraint_key {cell tag arc} {
    set type [dict get $arc timing_type]
    if {$type eq "min_pulse_width"} {
        set kind pulse
    } elseif {![regexp {^(setup|hold|recovery|removal|non_seq_setup|non_seq_hold)_(rising|falling)$} $type -> kind]} {
        error "no pending key for a $type arc"
    }
    set key "$cell/$tag/$kind/[dict get $arc related_pin]-[dict get $arc pin]"
    if {[dict get $arc when] ne ""} {
        append key @[string map {" " ""} [dict get $arc when]]
    }
    return $key
}

proc epsid::pending::left_out {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^([A-Za-z0-9_]+/[A-Za-z0-9_.]+/(?:setup|hold|recovery|removal|non_seq_setup|non_seq_hold|pulse)/[A-Za-z0-9_]+-\S+)\s+(\S.*)$} $line -> key reason]} {
            dict set result $key $reason
        }
    }
    return $result
}
