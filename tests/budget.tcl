# Budget lines of tests/ci_budget.txt as a dict: step -> {seconds basis}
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
        if {![regexp {^(\S+)\s+(\d+)\s+(\S.*)$} $line -> step seconds basis] || [dict exists $lines $step]} {
            error "$path line $number is garbled: $line"
        }
        dict set lines $step [list $seconds $basis]
    }
    if {[dict size $lines] == 0} {
        error "$path holds no budget line"
    }
    return $lines
}

# Rows of step, wall seconds or "-", line and basis, then the totals. A step
# timed without a line is listed after the lines.
proc budget_rows {lines times} {
    set rows {}
    set spent 0
    set planned 0
    dict for {step line} $lines {
        lassign $line seconds basis
        set wall -
        if {[dict exists $times $step]} {
            set wall [dict get $times $step]
            incr spent $wall
        }
        incr planned $seconds
        lappend rows [list $step $wall $seconds $basis]
    }
    dict for {step seconds} $times {
        if {![dict exists $lines $step]} {
            lappend rows [list $step $seconds - "no line"]
            incr spent $seconds
        }
    }
    lappend rows [list total $spent $planned ""]
}
