source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::pending

set scratch [file join [temporaryDirectory] pending.[pid]]
file mkdir $scratch

proc pending_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc problems_of {text} {
    epsid::pending::problems [pending_file pending $text]
}

set clean {# Open items of signoff/epsid.toml

epsid:liberty:DHLx1_ASAP7_75t_R/tt/present   latch tables are not written yet
epsid:logic   tool: the latch bench needs a longer step
epsid:faults:*	no fault list yet
DFFHQNx2_ASAP7_75t_R/tt_0p70v/hold/CLK-D@!SE    a constraint arc left out
}

test pending-clean {comments, blank lines, tabs and project rows pass} -body {
    problems_of $clean
} -result {}

test pending-empty {a file of comments alone passes} -body {
    problems_of "# no open items\n"
} -result {}

test pending-reference {a reference row fails} -body {
    llength [problems_of "epsid:reference   some reason\n"]
} -result 1

test pending-arcs {an arcs row fails} -body {
    llength [problems_of "epsid:arcs:INVx1_ASAP7_75t_R/A/Y   retimed later\n"]
} -result 1

test pending-wildcard {an accuracy row with a wildcard name fails} -body {
    llength [problems_of "epsid-*:arcs:*   tables still coarse\n"]
} -result 1

test pending-case {an accuracy check in capitals fails} -body {
    llength [problems_of "epsid:Reference   not yet\n"]
} -result 1

foreach {name reason} {
    kit-median        {the kit median is 30% off}
    median-error      {median error above the bar}
    unseen-points     {tables miss at unseen points}
    between-points    {delays between points are 7% off}
    between-grid      {slews between grid points drift}
    kits-median       {above the kit's median}
    timed-paths       {timed paths through DFFHQNx2 disagree}
    goal-figure       {bound on kit_median_error_tt_constraints_pct}
} {
    test pending-$name "a row that mentions $name fails" -body {
        llength [problems_of "epsid:goals   $reason\n"]
    } -result 1
}

test pending-own-key {a project key mentioning an accuracy phrase still fails} -body {
    llength [problems_of "flow/sta   Median  Error is not read\n"]
} -result 1

test pending-garbled {a key without a reason fails} -body {
    llength [problems_of "epsid:logic\n"]
} -result 1

test pending-garbled-message {the garbled line is named} -body {
    lindex [problems_of "# head\nepsid:logic   fine\nepsid:liberty   \n"] 0
} -match glob -result {*line 3 is not KEY REASON*}

test pending-missing {a missing file fails} -body {
    lindex [epsid::pending::problems [file join $scratch absent]] 0
} -match glob -result {cannot read *}

test pending-directory {a directory in place of the file fails} -body {
    llength [epsid::pending::problems $scratch]
} -result 1

test pending-command {check_pending.tcl exits non-zero on an accuracy row} -body {
    set path [pending_file command "epsid:arcs   coarse grid\n"]
    catch {exec [info nameofexecutable] [file join $::epsid_root tests check_pending.tcl] $path} output
} -result 1

test pending-command-clean {check_pending.tcl exits zero on a clean file} -body {
    set path [pending_file command $clean]
    catch {exec [info nameofexecutable] [file join $::epsid_root tests check_pending.tcl] $path} output
} -result 0

# CONSTRAINT ARCS LEFT OUT

test pending-constraint-key {keys of constraint arcs name the kind, the pins and the when without spaces} -body {
    list [epsid::pending::constraint_key C tt_0p70v {timing_type hold_rising related_pin CLK pin D when !SE}] \
        [epsid::pending::constraint_key C tt_0p70v {timing_type min_pulse_width related_pin CLK pin CLK when ""}] \
        [epsid::pending::constraint_key C tt_0p70v {timing_type non_seq_setup_rising related_pin SETN pin RESETN when ""}] \
        [epsid::pending::constraint_key C tt_0p70v {timing_type hold_rising related_pin CLK pin SE when "(D & !SI) | (!D & SI)"}]
} -result {C/tt_0p70v/hold/CLK-D@!SE C/tt_0p70v/pulse/CLK-CLK C/tt_0p70v/non_seq_setup/SETN-RESETN C/tt_0p70v/hold/CLK-SE@(D&!SI)|(!D&SI)}

test pending-constraint-key-delay {a delay arc has no constraint key} -body {
    epsid::pending::constraint_key C tt_0p70v {timing_type rising_edge related_pin CLK pin QN when ""}
} -returnCodes error -result {no pending key for a rising_edge arc}

test pending-left-out {rows of constraint arcs are read with their reasons; signoff rows are not} -body {
    set path [pending_file left_out [join {
        "# comment"
        "C/tt_0p70v/hold/CLK-D@!SE        signoff still fails at 16.34 ps"
        "C/tt_0p70v/removal/CLK-SETN@!D&RESETN signoff sees QN move at 35.56 ps"
        "plan:stage:vth                   not built"
    } \n]]
    set found [epsid::pending::left_out $path]
    list [dict keys $found] [dict get $found C/tt_0p70v/hold/CLK-D@!SE]
} -result {{C/tt_0p70v/hold/CLK-D@!SE C/tt_0p70v/removal/CLK-SETN@!D&RESETN} {signoff still fails at 16.34 ps}}

# Each bad row stops the list with its line number, however many good rows
# stand around it.
set number 0
foreach {row message} {
    "C/tt_0p70v/skew/CLK-D            not a constraint kind"  {*line 3: 'C/tt_0p70v/skew/CLK-D' names the constraint kind 'skew'*}
    "C/tt_0p70v/present               a cell row"             {*line 3: 'C/tt_0p70v/present' is neither NAME:CHECK*}
    "cache/warm-start                 no form of key"          {*line 3: 'cache/warm-start' is neither NAME:CHECK*}
    "C/tt_0p70v/hold/CLK-D@!SE"                                {*line 3 is not KEY REASON: C/tt_0p70v/hold/CLK-D@!SE}
    "C/tt0p70/hold/CLK-D              no corner"               {*line 3: 'C/tt0p70/hold/CLK-D' has no corner*}
    "C/tt_0p70v/hold/CLK              one pin"                 {*line 3: 'C/tt_0p70v/hold/CLK' has no RELATED-PIN pair*}
    "C/tt_0p70v/hold/CLK-D@           empty when"              {*line 3: 'C/tt_0p70v/hold/CLK-D@' has an empty or second @WHEN*}
    "C/tt_0p70v/hold/CLK-D@!SE@SE     two whens"               {*line 3: 'C/tt_0p70v/hold/CLK-D@!SE@SE' has an empty or second @WHEN*}
} {
    incr number
    test pending-refused-$number "the row '$row' is refused with its line number" -body {
        set text [join [list "# comment" "plan:stage:vth   not built" $row "D/tt_0p70v/setup/CLK-D   fine"] \n]
        set path [pending_file refused $text]
        list [catch {epsid::pending::left_out $path} found] [string match "$path$message" $found] \
            [llength [problems_of $text]]
    } -result {1 1 1}
}

# CELLS LEFT OUT OF ONE CORNER
test pending-cells-left-out {cells are left out of the corner that their present row names, under any configuration name} -body {
    set path [pending_file cells [join {
        "epsid-0p20v:liberty:DFFHQNx2_ASAP7_75t_R/tt_0p20v/present   the slew misses signoff's run by -6.5%"
        "epsid-*:liberty:INVx1_ASAP7_75t_R/tt_0p20v/present          a table does not refine"
        "epsid:liberty:DHLx1_ASAP7_75t_R/tt_0p40v/present            another corner"
        "epsid:liberty:BUFx2_ASAP7_75t_R/tt_0p20v/area               another item"
        "epsid:arcs:NAND2xp33_ASAP7_75t_R/tt_0p20v/present           another check"
    } \n]]
    set found [epsid::pending::cells_left_out $path tt_0p20v]
    list [dict keys $found] [dict get $found DFFHQNx2_ASAP7_75t_R] [dict keys [epsid::pending::cells_left_out $path tt_0p70v]]
} -result {{DFFHQNx2_ASAP7_75t_R INVx1_ASAP7_75t_R} {the slew misses signoff's run by -6.5%} {}}

test pending-cells-left-out-missing {a missing pending list fails} -body {
    epsid::pending::cells_left_out [file join [temporaryDirectory] no_such_list] tt_0p20v
} -returnCodes error -match glob -result {cannot read *no_such_list*}

test pending-left-out-missing {a missing pending list fails} -body {
    epsid::pending::left_out [file join [temporaryDirectory] no_such_list]
} -returnCodes error -match glob -result {cannot read *no_such_list*}

file delete -force $scratch
cleanupTests
