package provide epsid::pending 0.1

namespace eval epsid::pending {
    namespace export *

    # Signoff accuracy checks
    variable accuracy_checks {reference arcs}
    variable accuracy_phrases {
        {kit('s)?[\s_-]+median}
        {median[\s_-]+error}
        {unseen[\s_-]+(\w+[\s_-]+)?points}
        {between[\s_-]+(\w+[\s_-]+)?points}
        {timed[\s_-]+paths}
    }
    variable signoff_key {^[A-Za-z0-9_.*-]+:([A-Za-z_]+)(:\S+)?$}
    variable colon_key {^[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(:\S+)?$}
    variable kinds {setup hold recovery removal non_seq_setup non_seq_hold pulse}
}

# CHECK of a signoff key
proc epsid::pending::check_of {key} {
    variable signoff_key
    if {[regexp $signoff_key $key -> check]} {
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

# ROWS
# A row is KEY REASON. KEY is signoff's NAME:CHECK[:ITEM], a project key of the
# same form (charlib:CELL) or a constraint arc key. Any other key is refused, so
# that a mistyped row never drops or keeps an arc unseen.
proc epsid::pending::key_problem {key} {
    variable kinds
    variable colon_key
    if {[regexp $colon_key $key]} {
        return ""
    }
    set head [lindex [split $key @] 0]
    set parts [split $head /]
    if {[llength $parts] != 4} {
        return "'$key' is neither NAME:CHECK\[:ITEM\] nor CELL/CORNER/KIND/RELATED-PIN of a constraint arc"
    }
    lassign $parts cell tag kind pins
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        return "'$key' has no cell name before its first /"
    }
    if {![regexp {^[a-z]+_[0-9]+p[0-9]+v$} $tag]} {
        return "'$key' has no corner such as tt_0p70v after the cell"
    }
    if {$kind ni $kinds} {
        return "'$key' names the constraint kind '$kind', which is none of [join $kinds {, }]"
    }
    if {![regexp {^[A-Za-z0-9_]+-[A-Za-z0-9_]+$} $pins]} {
        return "'$key' has no RELATED-PIN pair after its kind"
    }
    if {[string first @ $key] >= 0 && ![regexp {^[^@]+@[^@\s]+$} $key]} {
        return "'$key' has an empty or second @WHEN"
    }
    return ""
}

# {line key reason} rows, problems
proc epsid::pending::parse {path} {
    if {[catch {open $path r} channel]} {
        return [list {} [list "cannot read $path: $channel"]]
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        return [list {} [list "cannot read $path: $text"]]
    }

    # Rows of KEY REASON
    set rows {}
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend problems "$path line $number is not KEY REASON: $line"
            continue
        }
        set problem [key_problem $key]
        if {$problem ne ""} {
            lappend problems "$path line $number: $problem"
            continue
        }
        lappend rows [list $number $key $reason]
    }
    list $rows $problems
}

# Rows, or the first problem
proc epsid::pending::rows {path} {
    lassign [parse $path] rows problems
    if {[llength $problems] > 0} {
        error [lindex $problems 0]
    }
    return $rows
}

# Problems for make test
proc epsid::pending::problems {path} {
    lassign [parse $path] rows found
    foreach row $rows {
        lassign $row number key reason
        set why [accuracy $key $reason]
        if {$why ne ""} {
            lappend found "$path line $number: $key $why"
        }
    }
    return $found
}

# CONSTRAINT ARCS LEFT OUT
# A constraint arc that signoff finds wrong is listed under its item name
# CELL/CORNER/KIND/RELATED-PIN, with @WHEN (spaces dropped) where the arc has
# one and no NAME: in front. The Liberty writer leaves every arc so listed out.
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

# Arc key -> reason
proc epsid::pending::left_out {path} {
    set result {}
    variable colon_key
    foreach row [rows $path] {
        lassign $row number key reason
        if {![regexp $colon_key $key]} {
            dict set result $key $reason
        }
    }
    return $result
}

# CELLS LEFT OUT
# A cell whose model misses at one corner is listed as signoff asks for it,
# under NAME:liberty:CELL/CORNER/present, CORNER being signoff's name of the
# corner, which is the library's corner tag (tt_0p20v). The Liberty writer
# leaves every cell so listed out of that corner's library. Returns cell ->
# reason.
proc epsid::pending::cells_left_out {path tag} {
    set result {}
    foreach row [rows $path] {
        lassign $row number key reason
        if {[regexp {^[A-Za-z0-9_.*-]+:liberty:([A-Za-z0-9_]+)/([^/]+)/present$} $key -> cell corner] && $corner eq $tag} {
            dict set result $cell $reason
        }
    }
    return $result
}
