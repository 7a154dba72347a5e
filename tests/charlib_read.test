source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::charlib

set cases [file join $::epsid_root tests cases charlib]
set runs [file join $cases runs]
set kit [list [file join $cases kit_inverter.lib]]
set cell INVx1_ASAP7_75t_R

proc seen_in {run {epsid ""}} {
    epsid::charlib::seen [file join $::runs $run] $::cell $::kit $epsid
}

# CONFIGURATIONS
test charlib-config-1 {every cell of the release set has a CharLib configuration} -body {
    epsid::charlib::configured_cells
} -result {BUFx2_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R ICGx1_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R SDFHx1_ASAP7_75t_R}

# READING CHARLIB'S OUTPUT
test charlib-read-1 {a written Liberty is compared with the kit, its cell found without regard to case} -body {
    seen_in good
} -result {{against the kit, Y from A (combinational, negative_unate) only in kit, when 1} {against the kit, Y from A (combinational) only in charlib, when 1}}

test charlib-read-2 {EPSID's set is compared too when there is one} -body {
    set epsid [dict create cell $cell inputs A tuples {{Y A combinational negative_unate} 1}]
    lrange [seen_in good $epsid] 2 end
} -result {{against EPSID, Y from A (combinational, negative_unate) only in epsid, when 1} {against EPSID, Y from A (combinational) only in charlib, when 1}}

test charlib-read-3 {a garbled Liberty fails the comparison} -body {
    seen_in garbled
} -returnCodes error -match glob -result {CharLib Liberty of INVx1_ASAP7_75t_R does not parse: *}

test charlib-read-4 {a run that wrote no Liberty fails the comparison} -body {
    seen_in no_liberty
} -returnCodes error -match glob -result {CharLib wrote no Liberty for INVx1_ASAP7_75t_R: *charlib_tt_0p70v.lib is missing}

test charlib-read-5 {a cell that never ran fails the comparison} -body {
    seen_in never_ran
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R has no CharLib result (*never_ran/result.txt): run 'make charlib' first}

test charlib-read-6 {a garbled result file fails the comparison} -body {
    seen_in bad_result
} -returnCodes error -match glob -result {CharLib result of INVx1_ASAP7_75t_R is garbled: *}

test charlib-read-7 {a Liberty without the cell fails the comparison} -body {
    seen_in other_cell
} -returnCodes error -match glob -result {CharLib Liberty * holds 0 cells named INVx1_ASAP7_75t_R without regard to case}

test charlib-read-8 {a cell without a timing group fails the comparison} -body {
    seen_in no_timing
} -returnCodes error -match glob -result {CharLib Liberty * has no timing group for INVx1_ASAP7_75t_R}

test charlib-read-9 {a failed run is seen as its command and message} -body {
    seen_in failed
} -result {{python tests/charlib/charlib_shared.py run INVx1_ASAP7_75t_R fails: IndexError: prop_in_out}}

# PENDING ROWS
test charlib-pending-1 {rows of the cell alone, reasons in file order} -body {
    epsid::charlib::listed [file join $cases pending_demo] $cell
} -result {{against the kit, Y from A (combinational) only in charlib, when 1} {against the kit, Y from A (combinational, negative_unate) only in kit, when 1}}

test charlib-pending-2 {a line seen but not listed and a row listed but not seen are both returned} -body {
    epsid::charlib::unmatched {first second} {second third}
} -result {first third}

test charlib-pending-3 {listed lines that are all seen leave nothing} -body {
    epsid::charlib::unmatched [seen_in good] [epsid::charlib::listed [file join $cases pending_demo] $cell]
} -result {{} {}}

test charlib-pending-4 {no CharLib difference passes only with no row} -body {
    epsid::charlib::unmatched {} {}
} -result {{} {}}

cleanupTests
