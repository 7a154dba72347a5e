source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::util
package require epsid::nldm
package require epsid::constraint

# NUMBER LIMITS
# Tcl reads a text past the double range as Inf and one below it as zero, and
# neither may pass as a number.
test util-number-largest {the largest finite double passes, the next text up fails, on both signs} -body {
    lmap value {1.7976931348623157e308 -1.7976931348623157e308 1e308 -1e308
                1.7976931348623159e308 -1.7976931348623159e308 1e309 -1e309 1e999 -1e999} {
        epsid::util::is_number $value
    }
} -result {1 1 1 1 0 0 0 0 0 0}

test util-number-smallest {the least subnormal passes, a text that reads as zero fails, and zero itself passes} -body {
    lmap value {4.9e-324 -4.9e-324 1e-320 2e-324 -2e-324 1e-999 -1e-999 .5e-999 0 0.0 -0 0e-999 0.000e5} {
        epsid::util::is_number $value
    }
} -result {1 1 1 0 0 0 0 0 1 1 1 1 1}

test util-number-plain {plain forms as ngspice and Tcl print them} -body {
    lmap value {5 -5 +5 0.5 .5 5. 5e-10 5E+10 1.234567e-12 7.5e-01 1e+308} {
        epsid::util::is_number $value
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

# A whole number with a leading zero is refused, because expr reads it as octal
# (010 as 8).
test util-number-garbled {garbled, special and octal texts fail} -body {
    lmap value [list "" " " abc 1e e5 1.2.3 1e5x 1,5 -- + . .e5 NaN nan Inf -Inf Infinity \
                    0x10 0b11 0o17 010 -09 " 1" "1 " "1\n" "\{" 1_000] {
        epsid::util::is_number $value
    }
} -result [lrepeat 27 0]

# JSON AND STAGE FILES
test util-json-number {an overflowing value is never written, a finite one is written as given} -body {
    list [epsid::util::json_number 1e308] [epsid::util::json_number -1.7976931348623157e308] \
        [catch {epsid::util::json_number 1e999} message] $message \
        [catch {epsid::util::json_number -1e999} message] $message \
        [catch {epsid::util::json_number 1e-999} message] $message
} -result {1e308 -1.7976931348623157e308 1 {not a number: '1e999'} 1 {not a number: '-1e999'} 1 {not a number: '1e-999'}}

test util-index-overflow {an index with a value past the double range fails} -body {
    lmap values {{5 1e308} {5 1e309} {1e-999 5} {5 1e999}} {
        epsid::util::index_problem $values
    }
} -result {{} {holds '1e309', not a positive number} {holds '1e-999', not a positive number} {holds '1e999', not a positive number}}

test util-rows-overflow {a row value past the double range fails, signed or positive} -body {
    list [epsid::util::rows_problem {{1 2} {3 1e308}} 2 2] [epsid::util::rows_problem {{1 2} {3 -1e308}} 2 2 0] \
        [epsid::util::rows_problem {{1 2} {3 1e999}} 2 2] [epsid::util::rows_problem {{1 -1e999} {3 4}} 2 2 0] \
        [epsid::util::rows_problem {{1e-999 2} {3 4}} 2 2]
} -result {{} {} {row 2 holds '1e999', not a number} {row 1 holds '-1e999', not a number} {row 1 holds '1e-999', not a number}}

set cellOne {inputs {A} outputs {Y} arcs {{pin Y related_pin A timing_type combinational timing_sense negative_unate when ""
    stimuli {{input A start 0 side {} seeds {} input_edge rise output_edge fall}}}} constraints {}}
set keyOne {A Y combinational negative_unate {}}
set tableOne {state done xs {5 10} ys {0.5 1} delays {{1 2} {3 4}} transitions {{1 2} {3 4}}}

test util-nldm-overflow {a delay, an index value or a capacitance of 1e999 fails the table file check} -body {
    set capacitances {A {rise 0.6 fall 0.5}}
    list [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall $tableOne]] $capacitances] \
        [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall [dict replace $tableOne delays {{1 2} {3 1e999}}]]] $capacitances] \
        [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall [dict replace $tableOne xs {5 1e999}]]] $capacitances] \
        [epsid::nldm::problems $cellOne [dict create $keyOne [dict create fall $tableOne]] {A {rise 1e999 fall 0.5}}]
} -result {{} {{tables: A->Y combinational negative_unate fall delays row 2 holds '1e999', not a number}} {{tables: A->Y combinational negative_unate fall xs holds '1e999', not a positive number}} {{capacitances: A rise is '1e999', not a positive number}}}

test util-constraint-overflow {a setup value of -1e999 fails the constraint file check} -body {
    set setup {key {CLK D setup_rising {} {}} xs {5 40} ys {5 40} values {{-1.5 2} {3 -4}}}
    list [epsid::constraint::problems $setup] \
        [epsid::constraint::problems [dict replace $setup values {{-1e999 2} {3 -4}}]] \
        [epsid::constraint::problems [dict replace $setup values {{-1.5 2} {3 1e999}}]]
} -result {{} {{values row 1 holds '-1e999', not a number}} {{values row 2 holds '1e999', not a number}}}

test util-is-dict {a value is a dictionary only where it reads as pairs} -body {
    lmap value [list {a 1 b 2} {} {a 1 b} "\{" {a {1 2}}] {epsid::util::is_dict $value}
} -result {1 1 0 0 1}

test util-missing-keys {the keys a dictionary lacks, in the order asked, and none for a full one} -body {
    list [epsid::util::missing_keys {b 2} {a b c}] [epsid::util::missing_keys {c 3 a 1} {a c}] [epsid::util::missing_keys {} {}]
} -result {{a c} {} {}}

cleanupTests
