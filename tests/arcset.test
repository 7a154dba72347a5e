source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json
package require epsid::arcset
package require epsid::kit

configure -tmpdir [file join /tmp epsid-arcset-[pid]]

set text {library (arcs) {
  cell (MUX_demo) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (S) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(A S) + (B !S)";
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "S * B"; }
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "S * !B"; }
      timing () { related_pin : "A"; timing_sense : positive_unate; }
      timing () { related_pin : "B"; timing_sense : positive_unate; }
      timing () { related_pin : "S"; timing_sense : non_unate; when : "A * !B"; }
      timing () { related_pin : "S"; timing_sense : non_unate; when : "!A * B"; }
    }
  }
  cell (LATCH_demo) {
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_falling; }
      timing () { related_pin : "CLK"; timing_type : hold_falling; }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () { related_pin : "D"; timing_sense : positive_unate; when : "CLK * !Q"; }
      timing () { related_pin : "CLK"; timing_sense : non_unate; timing_type : rising_edge; }
    }
    latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }
  }
}
}
set tree [epsid::libread::parse $text]
set mux [epsid::arcset::from_liberty $tree MUX_demo]

# Discovery result of MUX_demo as EPSID writes it, with S from A only
set discoveryJson {{"cell": "MUX_demo", "inputs": ["A", "B", "S"], "outputs": ["Y"],
 "arcs": [
  {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "positive_unate", "when": "S", "vectors": 4},
  {"pin": "Y", "related_pin": "B", "timing_type": "combinational", "timing_sense": "positive_unate", "when": "!S"},
  {"pin": "Y", "related_pin": "B", "timing_type": "combinational", "timing_sense": "positive_unate", "when": "S"},
  {"pin": "Y", "related_pin": "S", "timing_type": "combinational", "timing_sense": "non_unate", "when": "A & !B"}
 ]}}
set discovery [epsid::arcset::from_discovery [json::json2dict $discoveryJson]]

# BUILDING
test arcset-liberty-1 {conditional groups replace the default group} -body {
    dict get $mux tuples {Y A combinational positive_unate}
} -result {{S * B} {S * !B}}

test arcset-liberty-2 {a tuple with only a default group has condition 1} -body {
    dict get $mux tuples {Y B combinational positive_unate}
} -result 1

test arcset-liberty-3 {inputs and tuples} -body {
    list [dict get $mux inputs] [lsort [dict keys [dict get $mux tuples]]]
} -result {{A B S} {{Y A combinational positive_unate} {Y B combinational positive_unate} {Y S combinational non_unate}}}

test arcset-liberty-4 {kinds select delay or constraint arcs, sense kept empty} -body {
    set delay [epsid::arcset::from_liberty $tree LATCH_demo delay]
    set constraint [epsid::arcset::from_liberty $tree LATCH_demo constraint]
    list [lsort [dict keys [dict get $delay tuples]]] [lsort [dict keys [dict get $constraint tuples]]]
} -result {{{Q CLK rising_edge non_unate} {Q D combinational positive_unate}} {{D CLK hold_falling {}} {D CLK setup_falling {}}}}

test arcset-liberty-5 {unknown kind} -body {
    epsid::arcset::from_liberty $tree LATCH_demo timing
} -returnCodes error -match glob -result {unknown arc kinds 'timing'*}

test arcset-discovery-1 {discovery arcs sharing a tuple are joined} -body {
    dict get $discovery tuples {Y B combinational positive_unate}
} -result {!S S}

test arcset-discovery-2 {empty when is condition 1, missing fields take defaults} -body {
    set result [epsid::arcset::from_discovery {cell X inputs {A} arcs {
        {pin Y related_pin A when {}}
        {pin Y related_pin A when A}
    }}]
    dict get $result tuples
} -result {{Y A combinational {}} {1 A}}

test arcset-discovery-3 {discovery without arcs is refused} -body {
    epsid::arcset::from_discovery {cell X inputs {A}}
} -returnCodes error -result {discovery result has no 'arcs'}

# COMPARISON
test arcset-compare-1 {equal sets, conditions compared as functions} -body {
    set other [dict replace $discovery tuples \
        [dict replace [dict get $discovery tuples] {Y S combinational non_unate} {{A !B + !A B}}]]
    epsid::arcset::compare $mux $other
} -result {}

test arcset-compare-2 {sets that differ only in a condition} -body {
    set differences [epsid::arcset::compare $mux $discovery]
    list [llength $differences] [dict get [lindex $differences 0] kind] \
        [dict get [lindex $differences 0] condition_a] [dict get [lindex $differences 0] condition_b]
} -result {1 condition {(A & !B) | (!A & B)} {A & !B}}

test arcset-compare-3 {tuple only in the first set} -body {
    set partial [dict replace $mux tuples [dict remove [dict get $mux tuples] {Y B combinational positive_unate}]]
    epsid::arcset::compare $mux $partial
} -result {{tuple {Y B combinational positive_unate} kind only_in_a condition_a 1 condition_b {} text {Y from B (combinational, positive_unate) only in A, when 1}}}

test arcset-compare-4 {tuple only in the second set} -body {
    set partial [dict replace $mux tuples [dict remove [dict get $mux tuples] {Y A combinational positive_unate}]]
    epsid::arcset::compare $partial $mux
} -result {{tuple {Y A combinational positive_unate} kind only_in_b condition_a {} condition_b S text {Y from A (combinational, positive_unate) only in B, when S}}}

test arcset-compare-5 {a when naming a non-input pin is compared exactly} -body {
    set latch [epsid::arcset::from_liberty $tree LATCH_demo delay]
    set found [epsid::arcset::from_discovery {cell LATCH_demo inputs {CLK D} arcs {
        {pin Q related_pin CLK timing_type rising_edge timing_sense non_unate when {}}
        {pin Q related_pin D timing_type combinational timing_sense positive_unate when CLK}
    }}]
    lmap difference [epsid::arcset::compare $latch $found] {dict get $difference text}
} -result {{Q from D (combinational, positive_unate) when CLK & !Q in A, when CLK in B}}

test arcset-format-1 {readable lines with the names of both sides} -body {
    set partial [dict replace $mux tuples [dict remove [dict get $mux tuples] {Y A combinational positive_unate}]]
    epsid::arcset::format_differences \
        [concat [epsid::arcset::compare $mux $discovery] [epsid::arcset::compare $partial $mux]] kit epsid
} -result "Y from S (combinational, non_unate) when (A & !B) | (!A & B) in kit, when A & !B in epsid
Y from A (combinational, positive_unate) only in epsid, when S"

# FAILURES
# A failure must never yield an empty set
test arcset-fail-1 {missing cell} -body {
    epsid::arcset::from_liberty $tree NOPE
} -returnCodes error -result {cell 'NOPE' not found in library 'arcs'}

test arcset-fail-2 {garbled when} -body {
    epsid::arcset::from_liberty [epsid::libread::parse [string map {"S * B" "S * (B"} $text]] MUX_demo
} -returnCodes error -match glob -result {cell MUX_demo, pin Y: bad Boolean expression "S * (B"*}

test arcset-fail-3 {garbled Liberty file} -setup {
    set path [makeFile [string map {"when : \"S * B\";" "when : \"S * B\""} $text] garbled.lib]
} -body {
    epsid::arcset::from_files [list $path] MUX_demo
} -cleanup {
    removeFile garbled.lib
} -returnCodes error -match glob -result {*garbled.lib line 9: missing ';'*}

test arcset-fail-4 {unreadable file} -body {
    epsid::arcset::from_files /nonexistent/none.lib MUX_demo
} -returnCodes error -result {cannot read Liberty file /nonexistent/none.lib}

test arcset-fail-5 {cell in none of the files} -setup {
    set path [makeFile $text arcs.lib]
} -body {
    epsid::arcset::from_files [list $path] NOPE
} -cleanup {
    removeFile arcs.lib
} -returnCodes error -match glob -result {cell 'NOPE' not found in *arcs.lib}

test arcset-fail-6 {an unknown Liberty timing type fails for every kind} -body {
    set unknown [epsid::libread::parse [string map {setup_falling nokit_check} $text]]
    lmap kinds {all delay constraint} {
        list [catch {epsid::arcset::from_liberty $unknown LATCH_demo $kinds} message] $message
    }
} -result [lrepeat 3 {1 {cell LATCH_demo, pin D: unknown timing type 'nokit_check'}}]

test arcset-fail-7 {an unknown discovery timing type} -body {
    epsid::arcset::from_discovery {cell X inputs {A} arcs {{pin Y related_pin A timing_type nokit_delay}}} delay
} -returnCodes error -result {cell X, pin Y: unknown timing type 'nokit_delay'}

# SHIPPED SEQUENTIAL LIBERTY

set seqPath [file join [epsid::kit::flow_home] platforms asap7 lib NLDM asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib]

test arcset-kit-1 {DFFHQNx2 and DHLx1 of the shipped Liberty} -body {
    set kit [epsid::libread::parse_file $seqPath -cells {DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R}]
    set flop [epsid::arcset::from_liberty $kit DFFHQNx2_ASAP7_75t_R delay]
    set latch [epsid::arcset::from_liberty $kit DHLx1_ASAP7_75t_R]
    list [dict get $flop tuples] [lsort [dict keys [dict get $latch tuples]]] \
        [dict get $latch inputs]
} -result {{{QN CLK rising_edge non_unate} 1} {{CLK CLK min_pulse_width {}} {D CLK hold_falling {}} {D CLK setup_falling {}} {Q CLK rising_edge non_unate} {Q D combinational positive_unate}} {CLK D}}

test arcset-kit-2 {from_files finds the cell and agrees with a full parse} -body {
    set full [epsid::libread::parse_file $seqPath]
    epsid::arcset::compare [epsid::arcset::from_files [list $seqPath] DFFHQNx2_ASAP7_75t_R] \
        [epsid::arcset::from_liberty $full DFFHQNx2_ASAP7_75t_R]
} -result {}

cleanupTests
file delete -force [temporaryDirectory]
