source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::logic

# Parser

test logic-parse-1 {AND binds tighter than OR} -body {
    epsid::logic::parse {A + B * C}
} -result {or {var A} {and {var B} {var C}}}

test logic-parse-2 {prefix NOT binds tighter than XOR} -body {
    epsid::logic::parse {!A ^ B}
} -result {xor {not {var A}} {var B}}

test logic-parse-3 {juxtaposition is AND, postfix quote is NOT} -body {
    epsid::logic::parse {A B + C'}
} -result {or {and {var A} {var B}} {not {var C}}}

test logic-parse-4 {XOR binds tighter than AND} -body {
    epsid::logic::parse {A & B ^ C}
} -result {and {var A} {xor {var B} {var C}}}

test logic-parse-5 {alternative operators and constants} -body {
    epsid::logic::parse {(A | 0) & 1}
} -result {and {or {var A} {const 0}} {const 1}}

test logic-parse-6 {state variables are plain identifiers} -body {
    epsid::logic::vars [epsid::logic::parse {IQ * !IQN + CLK_2}]
} -result {IQ IQN CLK_2}

# Garbled expressions
foreach {name text} {
    open        {(A + B}
    close       {A + B)}
    trailing    {A +}
    leading     {* A}
    bang        {A & !}
    character   {A # B}
    empty       {}
    blank       {   }
    parens      {()}
    number      {2}
} {
    test logic-garbled-$name "garbled expression '$text' is refused" -body {
        epsid::logic::parse $text
    } -returnCodes error -match glob -result "bad Boolean expression \"$text\": *"
}

# Evaluation

test logic-eval-1 {evaluation with an assignment} -body {
    set ast [epsid::logic::parse {A B + C'}]
    list [epsid::logic::evaluate $ast {A 1 B 1 C 1}] [epsid::logic::evaluate $ast {A 0 B 1 C 1}] \
        [epsid::logic::evaluate $ast {A 0 B 0 C 0}]
} -result {1 0 1}

test logic-eval-2 {unassigned identifier is an error} -body {
    epsid::logic::evaluate [epsid::logic::parse {0 & A}] {B 1}
} -returnCodes error -result {no value assigned to 'A'}

# Truth tables

test logic-truth-1 {first variable is the most significant bit} -body {
    epsid::logic::truth {A & !B} {A B}
} -result {0 0 1 0}

test logic-truth-2 {three variables} -body {
    epsid::logic::truth {C} {A B C}
} -result {0 1 0 1 0 1 0 1}

test logic-truth-3 {identifier outside the variable list} -body {
    epsid::logic::truth {A & D} {A B}
} -returnCodes error -match glob -result {*uses D*}

test logic-equal-1 {De Morgan} -body {
    list [epsid::logic::equal {!(A + B)} {!A * !B} {A B}] \
        [epsid::logic::equal {A ^ B} {A + B} {A B}]
} -result {1 0}

# Minimiser

test logic-minimise-1 {AND with an unused side input} -body {
    epsid::logic::minimise {6 7} {} {A B C}
} -result {A & B}

test logic-minimise-2 {multiplexer keeps its consensus term out} -body {
    epsid::logic::from_truth [epsid::logic::truth {S A + !S B + A B} {S A B}] {S A B}
} -result {(S & A) | (!S & B)}

test logic-minimise-3 {don't-cares shrink the cover} -body {
    list [epsid::logic::minimise {3 5 7} {} {A B C}] \
         [epsid::logic::minimise {3 5 7} {1} {A B C}]
} -result {{(A & C) | (B & C)} C}

test logic-minimise-4 {XOR cannot shrink} -body {
    epsid::logic::from_truth [epsid::logic::truth {A ^ B ^ C} {A B C}] {A B C}
} -result {(A & B & C) | (A & !B & !C) | (!A & B & !C) | (!A & !B & C)}

test logic-minimise-5 {constants} -body {
    list [epsid::logic::minimise {} {} {A B}] [epsid::logic::minimise {0 1 2 3} {} {A B}] \
         [epsid::logic::minimise {0 3} {1 2} {A B}] [epsid::logic::minimise {} {0 1} {A}]
} -result {0 1 1 0}

test logic-minimise-6 {state names as variables} -body {
    epsid::logic::from_truth [epsid::logic::truth {!IQ & IQN} {IQ IQN}] {IQ IQN}
} -result {!IQ & IQN}

test logic-minimise-7 {six variables} -body {
    set vars {A B C D E F}
    set result [epsid::logic::from_truth \
        [epsid::logic::truth {(A + B) (C + D) (E + F)} $vars] $vars]
    list [llength [split $result |]] \
        [epsid::logic::equal $result {(A + B) (C + D) (E + F)} $vars]
} -result {8 1}

test logic-minimise-8 {seven variables are refused} -body {
    epsid::logic::minimise {1} {} {A B C D E F G}
} -returnCodes error -match glob -result {minimise handles at most 6 variables*}

test logic-minimise-9 {output is independent of the order of the minterms} -body {
    expr {[epsid::logic::minimise {1 3 4 6 9 11} {0} {A B C D}] eq
          [epsid::logic::minimise {11 9 6 4 3 1} {0} {A B C D}]}
} -result 1

test logic-minimise-10 {cyclic cover takes three of the six primes} -body {
    epsid::logic::minimise {0 1 2 5 6 7} {} {A B C}
} -result {(A & C) | (!A & !B) | (B & !C)}

test logic-minimise-11 {minterm out of range} -body {
    epsid::logic::minimise {8} {} {A B C}
} -returnCodes error -match glob -result {minterm '8' out of range*}

test logic-from-truth-1 {wrong table length} -body {
    epsid::logic::from_truth {0 1 1} {A B}
} -returnCodes error -match glob -result {truth table has 3 entries*}

cleanupTests
