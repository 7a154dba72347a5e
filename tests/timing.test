source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::timing
package require epsid::kit
package require epsid::libread

proc roles {types} {
    lmap type $types {
        list $type [epsid::timing::kind $type] [epsid::timing::edge $type] [epsid::timing::check $type]
    }
}

# KNOWN TYPES
test timing-delay {delay types have no check, and a suffix or edge name gives the edge} -body {
    roles {combinational combinational_fall rising_edge clear three_state_enable_rise}
} -result {{combinational delay {} {}} {combinational_fall delay falling {}} {rising_edge delay rising {}} {clear delay {} {}} {three_state_enable_rise delay rising {}}}

test timing-check {setup, hold, pulse width, non-sequential and skew checks} -body {
    roles {setup_rising hold_falling min_pulse_width non_seq_setup_falling non_seq_hold_rising skew_falling}
} -result {{setup_rising check rising setup} {hold_falling check falling hold} {min_pulse_width check {} pulse_width} {non_seq_setup_falling check falling non_seq_setup} {non_seq_hold_rising check rising non_seq_hold} {skew_falling check falling skew}}

test timing-recovery-removal {recovery is a setup and removal a hold} -body {
    roles {recovery_rising recovery_falling removal_rising removal_falling}
} -result {{recovery_rising check rising setup} {recovery_falling check falling setup} {removal_rising check rising hold} {removal_falling check falling hold}}

# KIT TYPES
# Every timing group of the kit's Liberty files at tt, as type -> kinds. A
# group with rise_constraint or fall_constraint tables is a check and one with
# cell_rise or cell_fall a delay, and a group with both or neither fails.
proc kit_kinds {} {
    set kinds {}
    foreach path [epsid::kit::shipped_liberties asap7 tt] {
        set channel [open [expr {[string match *.gz $path] ? "|[list gzip -dc $path]" : $path}] r]
        fconfigure $channel -encoding iso8859-1
        set text [read $channel]
        close $channel
        set groups 0
        foreach cell [epsid::libread::groups [epsid::libread::parse $text -source $path] cell] {
            foreach pin [epsid::libread::groups $cell pin] {
                foreach timing [epsid::libread::timing $pin] {
                    set tables [lmap group [epsid::libread::groups [dict get $timing node]] {epsid::libread::node_type $group}]
                    set check [expr {"rise_constraint" in $tables || "fall_constraint" in $tables}]
                    set delay [expr {"cell_rise" in $tables || "cell_fall" in $tables}]
                    if {$check == $delay} {
                        error "[epsid::libread::node_name $cell] [epsid::libread::node_name $pin] [dict get $timing timing_type] in $path holds the tables $tables"
                    }
                    set kind [expr {$check ? "check" : "delay"}]
                    set type [dict get $timing timing_type]
                    if {![dict exists $kinds $type] || $kind ni [dict get $kinds $type]} {
                        dict lappend kinds $type $kind
                    }
                    incr groups
                }
            }
        }
        if {$groups != [regexp -all {\mtiming\s*\(} $text]} {
            error "$path: $groups timing groups under pins, [regexp -all {\mtiming\s*\(} $text] in the text"
        }
    }
    return $kinds
}

# Read once, inside the first test that needs it, so that a missing kit fails
# the tests and not the file
proc kit {} {
    if {![info exists ::kit]} {
        set ::kit [kit_kinds]
    }
    return $::kit
}

proc kit_types {kind} {
    lsort [dict keys [dict filter [kit] value $kind]]
}

test timing-kit {the kit's timing types by the tables their groups hold} -body {
    list [kit_types delay] [kit_types check]
} -result {{clear combinational combinational_fall combinational_rise falling_edge preset rising_edge} {hold_falling hold_rising min_pulse_width non_seq_hold_rising non_seq_setup_rising recovery_rising removal_rising setup_falling setup_rising}}

test timing-kit-known {every timing type of the kit is known, of the kind its tables show} -body {
    set wrong {}
    dict for {type kinds} [kit] {
        if {![epsid::timing::known $type]} {
            lappend wrong "$type unknown"
        } elseif {[epsid::timing::kind $type] ne $kinds} {
            lappend wrong "$type is a [epsid::timing::kind $type], its tables show $kinds"
        }
    }
    return $wrong
} -result {}

# Known types are those of the kit, the other edge of each, and two families
# the kit has no cell for: three-state delays and skew checks.
proc other_edge {type} {
    foreach {from to} {_rising _falling _falling _rising _rise _fall _fall _rise rising_edge falling_edge falling_edge rising_edge} {
        if {[string match *$from $type]} {
            return [string range $type 0 end-[string length $from]]$to
        }
    }
    return ""
}

set families {
    delay {three_state_enable three_state_enable_rise three_state_enable_fall
           three_state_disable three_state_disable_rise three_state_disable_fall}
    check {skew_rising skew_falling}
}

test timing-types {every known type is one of the kit, its other edge or a family outside the kit, and the counts follow} -body {
    set found {}
    foreach kind {delay check} {
        set types [kit_types $kind]
        set twins [lsort -unique [lmap type $types {
            set twin [other_edge $type]
            expr {$twin eq "" || $twin in $types ? [continue] : $twin}
        }]]
        set family [dict get $families $kind]
        set known [epsid::timing::types $kind]
        lappend found [list [llength $types] [llength $twins] [llength $family] [llength $known]] \
            [expr {[lsort $known] eq [lsort -unique [concat $types $twins $family]]}]
    }
    return $found
} -result {{7 0 6 13} 1 {9 4 2 15} 1}

test timing-other-edge {the other edge of each naming, and none for a type without an edge} -body {
    lmap type {setup_rising hold_falling combinational_rise combinational_fall rising_edge falling_edge min_pulse_width preset} {
        other_edge $type
    }
} -result {setup_falling hold_rising combinational_fall combinational_rise falling_edge rising_edge {} {}}

test timing-event {the constrained pin moves a data edge, releases an asynchronous pin or pulses} -body {
    lmap type {setup_rising hold_falling recovery_rising removal_falling non_seq_setup_rising non_seq_hold_falling min_pulse_width skew_rising combinational} {
        epsid::timing::event $type
    }
} -result {data data release release release release pulse {} {}}

# UNKNOWN TYPES
foreach procedure {kind edge check event} {
    test timing-unknown-$procedure "$procedure of an unknown type fails" -body {
        epsid::timing::$procedure nokit_check
    } -returnCodes error -result {unknown timing type 'nokit_check'}
}

test timing-garbled {empty and garbled types fail and are not known} -body {
    list [catch {epsid::timing::kind ""} message] $message \
        [catch {epsid::timing::check "setup_rising;"} message] $message \
        [catch {epsid::timing::edge "Setup_Rising"} message] $message \
        [epsid::timing::known ""] [epsid::timing::known nokit_check]
} -result {1 {unknown timing type ''} 1 {unknown timing type 'setup_rising;'} 1 {unknown timing type 'Setup_Rising'} 0 0}

test timing-unknown-kind {types of an unknown kind fails} -body {
    epsid::timing::types constraint
} -returnCodes error -result {unknown timing kind 'constraint': must be delay or check}

cleanupTests
