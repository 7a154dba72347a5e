source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::timing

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

test timing-types {every type is of exactly one kind and known} -body {
    set delay [epsid::timing::types delay]
    set check [epsid::timing::types check]
    list [llength $delay] [llength $check] [llength [lsort -unique [concat $delay $check]]] \
        [lsort -unique [lmap type $delay {epsid::timing::kind $type}]] \
        [lsort -unique [lmap type $check {epsid::timing::kind $type}]] \
        [lsort -unique [lmap type [concat $delay $check] {epsid::timing::known $type}]]
} -result {13 15 28 delay check 1}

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
