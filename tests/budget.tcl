# Budget lines of tests/ci_budget.txt as a dict: step -> {units seconds basis}.
# A step of make test is read in wall seconds, a stage of its lib step
# (lib:nldm) in core-seconds, and units are those seconds over the
# calibration deck's time.
proc read_budget {path} {
    if {![file readable $path]} {
        error "cannot read the budget $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {![regexp {^(\S+)\s+(\d+)\s+(\d+)\s+(\S.*)$} $line -> step units seconds basis] || [dict exists $lines $step]} {
            error "$path line $number is garbled: $line"
        }
        dict set lines $step [list $units $seconds $basis]
    }
    if {[dict size $lines] == 0} {
        error "$path holds no budget line"
    }
    return $lines
}

# Stage core-seconds from the summary that bin/epsid prints in the lib step
# STEP, as STEP:STAGE
proc stage_seconds {text {step lib}} {
    set stages {}
    foreach line [split $text \n] {
        if {[regexp {^  (\S+)\s+\d+ runs\s+([0-9.]+) core-seconds$} $line -> stage seconds]} {
            dict set stages $step:$stage $seconds
        }
    }
    return $stages
}

# Rows of step, seconds or "-", units or "-", line units, line seconds and
# basis, then the totals of the steps. A measured step without a line is
# listed after the lines. Stages are not added to the totals, because their
# lib step holds them.
proc budget_rows {lines measured calibration} {
    set rows {}
    set spent 0.0
    set spentUnits 0.0
    set planned 0
    set plannedSeconds 0
    dict for {step line} $lines {
        lassign $line units seconds basis
        set stage [string match *:* $step]
        set wall -
        set used -
        if {[dict exists $measured $step]} {
            set wall [format %.0f [dict get $measured $step]]
            set used [format %.0f [expr {[dict get $measured $step] / $calibration}]]
            if {!$stage} {
                set spent [expr {$spent + [dict get $measured $step]}]
                set spentUnits [expr {$spentUnits + [dict get $measured $step] / $calibration}]
            }
        }
        if {!$stage} {
            incr planned $units
            incr plannedSeconds $seconds
        }
        lappend rows [list $step $wall $used $units $seconds $basis]
    }
    dict for {step seconds} $measured {
        if {![dict exists $lines $step]} {
            lappend rows [list $step [format %.0f $seconds] [format %.0f [expr {$seconds / $calibration}]] - - "no line"]
            if {![string match *:* $step]} {
                set spent [expr {$spent + $seconds}]
                set spentUnits [expr {$spentUnits + $seconds / $calibration}]
            }
        }
    }
    lappend rows [list total [format %.0f $spent] [format %.0f $spentUnits] $planned $plannedSeconds ""]
}
