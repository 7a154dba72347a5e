source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::constraint
package require epsid::runner

# FUNCTIONAL MODEL
# Discovery records as the nine cells have them (build/cells/*/discovery.json)

set flop [dict create kind ff outputs {QN} functions {QN IQN} state {clocked_on CLK next_state D}]
set latch [dict create kind latch outputs {Q} functions {Q IQ} state {enable CLK data_in D}]
set gate [dict create kind clock_gating outputs {GCLK} functions {GCLK {CLK & IQ}} \
    state {enable !CLK data_in {ENA | SE}} clock_pins {CLK}]
set setreset [dict create kind ff outputs {QN} functions {QN IQN} \
    state {clocked_on CLK next_state D clear !RESETN preset !SETN clear_preset_var1 H clear_preset_var2 L}]

proc run_model {record start events stored} {
    set model [epsid::history::model $record]
    lassign [epsid::history::trace $model $start $events $stored] rows stored
    list [lmap row $rows {dict values $row}] $stored
}

test constraint-model-1 {a flop takes D at the rising edge only} -body {
    list [run_model $flop {D 1 CLK 0} {{CLK 1} {CLK 0}} {0 1}] \
        [run_model $flop {D 1 CLK 1} {{CLK 0} {D 0}} {0 1}]
} -result {{{1 0 0} {1 0}} {{1 1 1} {0 1}}}

test constraint-model-2 {an open latch follows D and a closed one keeps it} -body {
    list [run_model $latch {D 0 CLK 1} {{D 1} {CLK 0}} {1 0}] \
        [run_model $latch {D 1 CLK 0} {{D 0} {CLK 1}} {1 0}]
} -result {{{0 1 1} {1 0}} {{1 1 0} {0 1}}}

test constraint-model-3 {a clock gate passes the clock only with the enable taken while it was low} -body {
    list [run_model $gate {ENA 1 SE 0 CLK 0} {{CLK 1} {CLK 0}} {0 1}] \
        [run_model $gate {ENA 1 SE 0 CLK 0} {{ENA 0} {CLK 1}} {0 1}] \
        [run_model $gate {ENA 0 SE 1 CLK 0} {{CLK 1} {SE 0}} {0 1}]
} -result {{{0 1 0} {1 0}} {{0 0 0} {0 1}} {{0 1 1} {1 0}}}

test constraint-model-4 {clear and preset override the clock; both give the H and L of the variables} -body {
    list [run_model $setreset {D 1 CLK 0 RESETN 0 SETN 1} {{CLK 1} {RESETN 1}} {1 0}] \
        [run_model $setreset {D 0 CLK 0 RESETN 0 SETN 0} {{RESETN 1} {SETN 1}} {0 1}] \
        [run_model $setreset {D 0 CLK 0 RESETN 0 SETN 0} {{SETN 1} {RESETN 1}} {0 1}]
} -result {{{1 1 1} {0 1}} {{0 0 0} {1 0}} {{0 1 1} {0 1}}}

test constraint-model-5 {a variable value the model does not take fails} -body {
    run_model [dict replace $setreset state {clocked_on CLK next_state D clear !RESETN preset !SETN clear_preset_var1 X clear_preset_var2 L}] \
        {D 0 CLK 0 RESETN 0 SETN 0} {} {0 1}
} -returnCodes error -result {clear and preset together give 'X', which the functional model does not take}

test constraint-model-6 {a function that names a pin the trial does not set fails} -body {
    run_model $flop {CLK 0} {{CLK 1}} {0 1}
} -returnCodes error -result {no value assigned to 'D'}

# SCENARIOS

proc scenario_of {record arc steps edge} {
    set model [epsid::history::model $record]
    if {![dict exists $record clock_pins]} { dict set record clock_pins {CLK} }
    set result [epsid::constraint::scenario $model $record $arc [dict create steps $steps seeds {} compare {1 3}] $edge]
    if {$result eq ""} { return none }
    dict with result {}
    list $start $events $stored $output $level0 $transitions
}

set setupArc {pin D related_pin CLK timing_type setup_rising when {}}
set holdArc {pin D related_pin CLK timing_type hold_rising when {}}
set flopSteps {{D 0 CLK 0} {D 0 CLK 1} {D 1 CLK 0} {D 1 CLK 1}}

test constraint-scenario-1 {flop setup: D moves first, the clock edge moves QN, from the other stored value} -body {
    list [scenario_of $flop $setupArc $flopSteps rise] [scenario_of $flop $setupArc $flopSteps fall]
} -result {{{D 0 CLK 0} {{D 1} {CLK 1}} {0 1} QN 1 {{2 0}}} {{D 1 CLK 0} {{D 0} {CLK 1}} {1 0} QN 0 {{2 1}}}}

test constraint-scenario-2 {flop hold: the clock takes the old D, which then moves} -body {
    list [scenario_of $flop $holdArc $flopSteps rise] [scenario_of $flop $holdArc $flopSteps fall]
} -result {{{D 0 CLK 0} {{CLK 1} {D 1}} {1 0} QN 0 {{1 1}}} {{D 1 CLK 0} {{CLK 1} {D 0}} {0 1} QN 1 {{1 0}}}}

test constraint-scenario-3 {latch setup is timed from D, latch hold keeps the output still} -body {
    set steps {{D 0 CLK 1} {D 0 CLK 0} {D 1 CLK 1} {D 1 CLK 0}}
    list [scenario_of $latch {pin D related_pin CLK timing_type setup_falling when {}} $steps rise] \
        [scenario_of $latch {pin D related_pin CLK timing_type hold_falling when {}} $steps rise]
} -result {{{D 0 CLK 1} {{D 1} {CLK 0}} {0 1} Q 0 {{1 1}}} {{D 0 CLK 1} {{CLK 0} {D 1}} {0 1} Q 0 {}}}

test constraint-scenario-4 {a clock gate whose enable falls before the clock must keep GCLK low} -body {
    set steps {{SE 0 ENA 0 CLK 0} {SE 0 ENA 0 CLK 1} {SE 0 ENA 1 CLK 0} {SE 0 ENA 1 CLK 1}}
    scenario_of $gate {pin ENA related_pin CLK timing_type setup_rising when !SE} $steps fall
} -result {{SE 0 ENA 1 CLK 0} {{ENA 0} {CLK 1}} {1 0} GCLK 0 {}}

test constraint-scenario-5 {a latch clock pulse that moves nothing is not measured; the other polarity is} -body {
    set steps {{D 0 CLK 0} {D 0 CLK 1} {D 0 CLK 0}}
    set arc {pin CLK related_pin CLK timing_type min_pulse_width when {}}
    list [scenario_of $latch $arc $steps rise] [scenario_of $latch $arc $steps fall]
} -result {{{D 0 CLK 0} {{CLK 1} {CLK 0}} {1 0} Q 1 {{1 0}}} none}

test constraint-scenario-6 {recovery releases clear before the clock; removal after it, and the output stays} -body {
    set steps {{D 1 SETN 1 RESETN 0 CLK 0} {D 1 SETN 1 RESETN 1 CLK 0} {D 1 SETN 1 RESETN 1 CLK 1}}
    list [scenario_of $setreset {pin RESETN related_pin CLK timing_type recovery_rising when {D & SETN}} $steps rise] \
        [scenario_of $setreset {pin RESETN related_pin CLK timing_type removal_rising when {D & SETN}} $steps rise] \
        [scenario_of $setreset {pin RESETN related_pin CLK timing_type recovery_rising when {D & SETN}} $steps fall]
} -result {{{D 1 SETN 1 RESETN 0 CLK 0} {{RESETN 1} {CLK 1}} {0 1} QN 1 {{2 0}}} {{D 1 SETN 1 RESETN 0 CLK 0} {{CLK 1} {RESETN 1}} {0 1} QN 1 {}} none}

test constraint-scenario-7 {set against reset: the pin released last decides} -body {
    set steps {{CLK 0 D 0 RESETN 0 SETN 0} {CLK 0 D 0 RESETN 1 SETN 0}}
    list [scenario_of $setreset {pin RESETN related_pin SETN timing_type non_seq_setup_rising when {}} $steps rise] \
        [scenario_of $setreset {pin SETN related_pin RESETN timing_type non_seq_setup_rising when {}} $steps rise] \
        [scenario_of $setreset {pin RESETN related_pin SETN timing_type non_seq_hold_rising when {}} $steps rise]
} -result {{{CLK 0 D 0 RESETN 0 SETN 0} {{RESETN 1} {SETN 1}} {1 0} QN 0 {}} {{CLK 0 D 0 RESETN 0 SETN 0} {{SETN 1} {RESETN 1}} {1 0} QN 0 {{1 1}}} {{CLK 0 D 0 RESETN 0 SETN 0} {{SETN 1} {RESETN 1}} {1 0} QN 0 {{1 1}}}}

test constraint-scenario-8 {a timing type without a trial fails} -body {
    scenario_of $flop {pin D related_pin CLK timing_type skew_rising when {}} $flopSteps rise
} -returnCodes error -result {no trial for timing type 'skew_rising'}

test constraint-scenario-9 {a stimulus without the related pin fails} -body {
    scenario_of $flop $setupArc {{D 0}} rise
} -returnCodes error -result {the stimulus of setup_rising CLK->D has no level for CLK}

# SEARCH
# The search block of templates/constraint.sp.tpl run on a made-up circuit:
# the events drive two resistors and the output is a source whose waveform
# depends on the offset xoff, so that the limit is known exactly.

set workDir [file join [temporaryDirectory] constraint_test]
file delete -force $workDir
file mkdir $workDir

# A setup scenario of a flop: the output rises after the second event
set moving [dict create type setup_rising pin D related CLK edge rise start {D 0 CLK 0} \
    events {{D 1} {CLK 1}} pulse 0 stored {0 1} output Q level0 0 transitions {{2 1}} seeds {}]
set still [dict replace $moving transitions {} level0 0]
set pulse [dict create type min_pulse_width pin CLK related CLK edge rise start {CLK 0} \
    events {{CLK 1} {CLK 0}} pulse 1 stored {0 1} output Q level0 0 transitions {{1 1} {2 0}} seeds {}]

# Output source: OUTPUT is a list of time value pairs, each an expression in
# xoff, T1 and T2 (the 50% points of the two events)
proc search {scenario output {guess 0} {step 25e-12} {name deck}} {
    set times [epsid::constraint::timing [dict create scale 1.0] $scenario {5 5}]
    set base [dict get $times base]
    if {[dict get $scenario pulse]} {
        set map [list T1 "($base)" T2 "($base+xoff)"]
    } else {
        set map [list T1 "($base+max(0,-xoff))" T2 "($base+max(0,xoff))"]
    }
    set points {}
    foreach {time value} $output {
        lappend points "{[string map $map $time]}" "{[string map $map $value]}"
    }
    set sources [epsid::constraint::sources [dict keys [dict get $scenario start]] $scenario $times 0.7]
    append sources "\nvq Q 0 pwl(0 0 [join $points] 1 [lindex $points end])"
    set values [epsid::constraint::search_values $scenario $times 0.7 $guess $step]
    set deck [epsid::constraint::render "* made-up constraint search" $sources Q 1e-16 "" $values]
    set path [file join $::workDir $name.sp]
    epsid::util::write_file $path $deck
    set text [exec ngspice -b $path 2>@1]
    set ::searchText $text
    lassign [epsid::runner::parse $text {status lower upper resolution reference1 reference2 trials}] values problems
    if {[llength $problems] > 0} {
        error "ngspice: [join $problems {; }]"
    }
    set job [dict create label made-up xmin [dict get $times xmin] xmax [dict get $times xmax]]
    format %.2f [epsid::constraint::search_value $job $values $path]
}

# 1 when a found limit lies at the true one or less than the 0.5 ps resolution above it
proc near {value limit} {
    expr {$value >= $limit && $value <= $limit + 0.5}
}

# Output rises 30 ps after the clock, 1.2 times later below the limit LIMIT
proc pushed {limit factor {final 0.7}} {
    set delay "(xoff >= $limit ? 30p : [expr {30 * $factor}]p)"
    list "T2+$delay-1p" 0 "T2+$delay+1p" "(xoff >= $limit ? 0.7 : $final)"
}

test constraint-search-1 {the limit is found from a guess below it and from one above it} -body {
    list [near [search $moving [pushed 12e-12 1.2] 0] 12] [near [search $moving [pushed 12e-12 1.2] 40e-12] 12] \
        [near [search $moving [pushed -30e-12 1.2] 0] -30] [near [search $moving [pushed -30e-12 1.2] -60e-12] -30]
} -result {1 1 1 1}

test constraint-search-2 {a limit on a grid guess is found in its first step} -body {
    search $moving [pushed 12e-12 1.2] 12e-12 2e-12
} -result {12.00}

test constraint-search-3 {a push-out just past 10% fails the trial, one just inside passes everywhere} -body {
    list [near [search $moving [pushed 20e-12 1.102] 0] 20] \
        [catch {search $moving [pushed 20e-12 1.098] 0} message] [string range $message 0 63]
} -result {1 1 {the trial at the smallest offset of the range, -106.3 ps, passes}}

test constraint-search-4 {an output that stops just outside 10% of its rail fails, one just inside passes} -body {
    list [near [search $moving [pushed 20e-12 1.0 0.629] 0] 20] [catch {search $moving [pushed 20e-12 1.0 0.631] 0}]
} -result {1 1}

test constraint-search-5 {a runt pulse just past 10% of the swing fails an output that must stay still} -body {
    set runt {(xoff >= 15p ? 0 : 0.071)}
    set output [list "T2+20p" 0 "T2+25p" $runt "T2+30p" 0]
    set below {(xoff >= 15p ? 0 : 0.069)}
    list [near [search $still $output 0] 15] [catch {search $still [list "T2+20p" 0 "T2+25p" $below "T2+30p" 0] 0}]
} -result {1 1}

test constraint-search-6 {an output that settles and then dips past 10% of its rail does not hold} -body {
    set dip {(xoff >= 8p ? 0.7 : 0.629)}
    set output [list "T2+29p" 0 "T2+31p" 0.7 "T2+60p" 0.7 "T2+65p" $dip "T2+70p" 0.7]
    near [search $moving $output 0] 8
} -result 1

# Largest step and tail in ps of each trial of the last search
proc trial_times {} {
    lmap {whole step tail} [regexp -all -inline -line {^trial \d+: .* step (\S+) tail (\S+)$} $::searchText] {
        list [format %.3f [expr {$step * 1e12}]] [format %.3f [expr {$tail * 1e12}]]
    }
}

# Output rises DELAY ps after the clock, 1.2 times later below 12 ps
proc delayed {delay} {
    set late [expr {1.2 * $delay}]
    list "T2+(xoff >= 12p ? ${delay}p : ${late}p)-1p" 0 "T2+(xoff >= 12p ? ${delay}p : ${late}p)+1p" 0.7
}

test constraint-search-times {every trial takes the relaxed trial's step, and after it the tail is three times its delay, within the old one} -body {
    set found {}
    foreach delay {19 21 66.6 66.7} {
        search $moving [delayed $delay] 12e-12 2e-12
        set times [trial_times]
        lappend found [lindex $times 0] [lsort -unique [lrange $times 1 end]]
    }
    return $found
} -result {{1.000 200.000} {{1.000 57.000}} {1.000 200.000} {{1.000 63.000}} {1.000 200.000} {{1.000 199.800}} {1.000 200.000} {{1.000 200.000}}}

# The tail runs from the later event, and the dips come only at offsets from
# 0 to 8 ps, where that is the clock.
test constraint-search-tail {a dip within the fitted tail fails the trial, one after it is not seen} -body {
    set dip {(xoff >= 8p || xoff < 0 ? 0.7 : 0.5)}
    set within [list "T2+29p" 0 "T2+31p" 0.7 "T2+86p" 0.7 "T2+88p" $dip "T2+90p" 0.7]
    set after [list "T2+29p" 0 "T2+31p" 0.7 "T2+96p" 0.7 "T2+98p" $dip "T2+100p" 0.7]
    list [near [search $moving $within 0] 8] [catch {search $moving $after 0} message] [string range $message 0 44]
} -result {1 1 {the trial at the smallest offset of the range}}

test constraint-search-relaxed-tail {the relaxed trial keeps the whole tail} -body {
    set late [list "T2+29p" 0 "T2+31p" 0.7 "T2+180p" 0.7 "T2+182p" {(xoff >= 100p ? 0.5 : 0.7)} "T2+184p" 0.7]
    catch {search $moving $late 0} message
    string range $message 0 36
} -result {the trial at the relaxed offset 106.3}

test constraint-search-7 {a search that never passes fails its arc} -body {
    search $moving [list "T2+29p" 0 "T2+31p" 0.2] 0
} -returnCodes error -match glob -result {the trial at the relaxed offset 106.3 ps fails, so no offset passes: made-up (*deck.sp)}

test constraint-search-8 {a search that always passes fails its arc} -body {
    search $moving [pushed -1e-9 1.2] 0
} -returnCodes error -match glob -result {the trial at the smallest offset of the range, -106.3 ps, passes, so the limit lies outside the range: made-up (*deck.sp)}

test constraint-search-9 {a pulse whose output follows its second edge more than 10% late fails} -body {
    set back {(xoff >= 40p ? 20p : 23p)}
    near [search $pulse [list "T1+19p" 0 "T1+21p" 0.7 "T2+$back-1p" 0.7 "T2+$back+1p" 0]] 40
} -result 1

test constraint-search-limit {a search that reaches its trial limit fails its arc} -body {
    set saved $epsid::constraint::trials
    set epsid::constraint::trials 3
    set failed [catch {search $moving [pushed 12e-12 1.2] 0} message]
    set epsid::constraint::trials $saved
    list $failed [string range $message 0 44]
} -result {1 {the search stopped at its limit of 3 trials: }}

# Results of a search

proc result_of {status lower upper {resolution 0.5e-12}} {
    epsid::constraint::search_value {label L xmin -1e-10 xmax 1e-10} \
        [dict create status $status lower $lower upper $upper resolution $resolution trials 9] deck.sp
}

test constraint-value-1 {the written value is the passing end} -body {
    format %.3f [result_of 0 10e-12 10.4e-12]
} -result 10.400

test constraint-value-2 {an interval wider than the resolution, reversed or garbled fails} -body {
    list [catch {result_of 0 10e-12 10.6e-12} a] $a [catch {result_of 0 10.4e-12 10e-12}] \
        [catch {result_of 7 10e-12 10.4e-12} b] $b [catch {result_of 0 x 10.4e-12}]
} -result {1 {the search returned the interval 10e-12 to 10.6e-12 s at resolution 0.5e-12 s: L (deck.sp)} 1 1 {the search ended with status 7: L (deck.sp)} 1}

test constraint-value-3 {a search that stopped at its trial limit fails} -body {
    result_of 3 0 0
} -returnCodes error -result {the search stopped at its limit of 9 trials: L (deck.sp)}

# STARTING GUESS
test constraint-estimate-1 {a guess comes from the line between known neighbours, else the nearest point} -body {
    set table [dict create stimuli {a} xs {5 40 320} ys {5 40 320} values {}]
    foreach {x y value} {40 40 10 40 320 30 5 40 6} {
        dict set table values [list 0 $x $y] [list $value]
    }
    set found {}
    foreach point {{40 180} {22.5 40} {320 5}} {
        lassign [epsid::constraint::estimate $table 0 $point] seconds how
        lappend found [format %.3g [expr {$seconds * 1e12}]] $how
    }
    lappend found [epsid::constraint::estimate $table 1 {40 40}]
} -result {20 line 8 line 10 nearest {}}

# STORED TABLES
test constraint-json-1 {a constraint file keeps its tables, misses and the keys of the arcs missed} -body {
    set table [dict create key {CLK D setup_rising {} !SE} edge rise state done xs {5 40} ys {5 40} \
        values {{1 2} {3 4}} worst_ratio 0 points 4 searches 5 trials 30 fallbacks 0 reruns 0 failure ""]
    set text [epsid::constraint::to_json C tt_0p70v 0.70 [dict create {CLK D setup_rising {} !SE} [dict create rise $table]] \
        {m} {{CLK D hold_rising {} !SE}}]
    set back [epsid::constraint::from_json $text]
    list [dict get $back constraint_misses] [dict get $back constraints {CLK D setup_rising {} !SE} rise values] \
        [dict get $back constraints {CLK D setup_rising {} !SE} rise trials] [dict get $back constraint_listed]
} -result {m {{1 2} {3 4}} 30 {{CLK D hold_rising {} !SE}}}

test constraint-json-2 {a constraint file without tables fails} -body {
    epsid::constraint::from_json {{"kind": "constraint", "cell": "C", "corner": "tt", "vdd": 0.7, "misses": []}}
} -returnCodes error -result {constraint file has no 'tables'}

test constraint-json-3 {a constraint file without the keys of the arcs missed fails} -body {
    epsid::constraint::from_json {{"kind": "constraint", "cell": "C", "corner": "tt", "vdd": 0.7, "misses": [], "tables": []}}
} -returnCodes error -result {constraint file has no 'listed'}

# ARCS LEFT OUT BY THE PENDING LIST
set finished {state done xs {5 40} ys {5 40} values {{-1.5 2} {3 4}}}

test constraint-left-out {an arc that the pending list names is dropped with a line for misses.txt; the others stay} -body {
    package require epsid::flow
    set hold {pin D related_pin CLK timing_type hold_rising timing_sense "" when !SE stimuli {x}}
    set setup {pin D related_pin CLK timing_type setup_rising timing_sense "" when !SE stimuli {x}}
    set constraints {}
    foreach arc [list $hold $setup] {
        set key [epsid::discovery::arc_key $arc]
        dict set constraints $key rise [dict replace $finished key $key edge rise]
    }
    set record [dict create cell C miss "" discovery [dict create constraints [list $hold $setup]] \
        constraints $constraints constraint_misses {}]
    lassign [epsid::flow::constraint_arcs $record tt_0p70v {C/tt_0p70v/hold/CLK-D@!SE {signoff still fails at 16.34 ps}} /lists/other] kept lines
    list [lmap key [dict keys [dict get $kept constraints]] {lindex $key 2}] $lines
} -result {setup_rising {{C/tt_0p70v constraint arc left out, C/tt_0p70v/hold/CLK-D@!SE as /lists/other lists it: signoff still fails at 16.34 ps}}}

test constraint-left-out-none {a pending list without the cell's arcs drops nothing} -body {
    set setup {pin D related_pin CLK timing_type setup_rising timing_sense "" when "" stimuli {x}}
    set key [epsid::discovery::arc_key $setup]
    set record [dict create cell C miss "" discovery [dict create constraints [list $setup]] \
        constraints [dict create $key [dict create rise [dict replace $finished key $key edge rise]]] constraint_misses {}]
    lassign [epsid::flow::constraint_arcs $record tt_0p70v {D/tt_0p70v/setup/CLK-D x} /lists/pending] kept lines
    list [dict size [dict get $kept constraints]] $lines
} -result {1 {}}

file delete -force $workDir
cleanupTests
