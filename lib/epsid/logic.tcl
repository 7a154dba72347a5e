package provide epsid::logic 0.1

namespace eval epsid::logic {
    variable source ""
    variable tokens {}
    variable index 0
}

# Parser
#
# Liberty Boolean expressions (function, when, next_state) parse to an
# AST of lists: {const 0|1}, {var NAME}, {not NODE} or
# {and|or|xor NODE NODE ...}.

proc epsid::logic::parse {text} {
    variable source $text
    variable tokens [Tokenise $text]
    variable index 0

    if {[lindex $tokens 0 0] eq "end"} {
        Fail "empty expression" 0
    }
    set ast [ParseOr]
    set token [lindex $tokens $index]
    switch -- [lindex $token 0] {
        end {}
        ) { Fail "unbalanced ')'" [lindex $token 2] }
        default { Fail "unexpected '[lindex $token 1]'" [lindex $token 2] }
    }
    return $ast
}

proc epsid::logic::Fail {reason position} {
    variable source
    return -code error -errorcode {EPSID LOGIC} \
        "bad Boolean expression \"$source\": $reason (at character $position)"
}

# Tokens are {type text position}, with type ident, const, end or the operator itself
proc epsid::logic::Tokenise {text} {
    set tokens {}
    foreach span [regexp -all -inline -indices {[A-Za-z0-9_]+|[!'*&+|^()]|\S} $text] {
        lassign $span first last
        set word [string range $text $first $last]
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            lappend tokens [list ident $word $first]
        } elseif {$word in {0 1}} {
            lappend tokens [list const $word $first]
        } elseif {[string length $word] == 1 && [string first $word "!'*&+|^()"] >= 0} {
            lappend tokens [list $word $word $first]
        } elseif {[string is alnum $word] || [string first _ $word] >= 0} {
            Fail "bad identifier or constant '$word'" $first
        } else {
            Fail "unknown character '$word'" $first
        }
    }
    lappend tokens [list end "" [string length $text]]
    return $tokens
}

proc epsid::logic::Peek {} {
    variable tokens
    variable index
    lindex $tokens $index 0
}

proc epsid::logic::Next {} {
    variable tokens
    variable index
    set token [lindex $tokens $index]
    incr index
    return $token
}

proc epsid::logic::Combine {operator operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [linsert $operands 0 $operator]
}

proc epsid::logic::ParseOr {} {
    set operands [list [ParseAnd]]
    while {[Peek] in {+ |}} {
        Next
        lappend operands [ParseAnd]
    }
    Combine or $operands
}

# A product continues on an explicit operator or on juxtaposition
proc epsid::logic::ParseAnd {} {
    set operands [list [ParseXor]]
    while 1 {
        set type [Peek]
        if {$type in {* &}} {
            Next
        } elseif {$type ni {ident const ( !}} {
            break
        }
        lappend operands [ParseXor]
    }
    Combine and $operands
}

proc epsid::logic::ParseXor {} {
    set operands [list [ParseUnary]]
    while {[Peek] eq "^"} {
        Next
        lappend operands [ParseUnary]
    }
    Combine xor $operands
}

proc epsid::logic::ParseUnary {} {
    if {[Peek] eq "!"} {
        Next
        return [list not [ParseUnary]]
    }
    set node [ParsePrimary]
    while {[Peek] eq "'"} {
        Next
        set node [list not $node]
    }
    return $node
}

proc epsid::logic::ParsePrimary {} {
    variable tokens
    variable index
    lassign [Next] type text position
    switch -- $type {
        ident { return [list var $text] }
        const { return [list const $text] }
        ( {
            set node [ParseOr]
            lassign [Next] close - closePosition
            if {$close ne ")"} {
                Fail "unbalanced '(' opened at character $position" $closePosition
            }
            return $node
        }
        end {
            if {$index > 1} {
                Fail "missing operand after '[lindex $tokens $index-2 1]'" $position
            }
            Fail "missing operand" $position
        }
        default { Fail "missing operand before '$text'" $position }
    }
}

# Evaluation

proc epsid::logic::vars {ast} {
    set names {}
    Collect $ast names
    return $names
}

proc epsid::logic::Collect {ast listName} {
    upvar 1 $listName names
    switch -- [lindex $ast 0] {
        const {}
        var {
            if {[lindex $ast 1] ni $names} {
                lappend names [lindex $ast 1]
            }
        }
        default {
            foreach operand [lrange $ast 1 end] {
                Collect $operand names
            }
        }
    }
}

# Every operand is evaluated, so an unassigned name is reported even
# where a short cut would hide it.
proc epsid::logic::evaluate {ast assignment} {
    set operands [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        const { return [lindex $ast 1] }
        var {
            set name [lindex $ast 1]
            if {![dict exists $assignment $name]} {
                error "no value assigned to '$name'"
            }
            set value [dict get $assignment $name]
            if {$value ni {0 1}} {
                error "value of '$name' must be 0 or 1, not '$value'"
            }
            return $value
        }
        not { return [expr {![evaluate [lindex $operands 0] $assignment]}] }
        and {
            set result 1
            foreach operand $operands {
                set result [expr {$result & [evaluate $operand $assignment]}]
            }
            return $result
        }
        or {
            set result 0
            foreach operand $operands {
                set result [expr {$result | [evaluate $operand $assignment]}]
            }
            return $result
        }
        xor {
            set result 0
            foreach operand $operands {
                set result [expr {$result ^ [evaluate $operand $assignment]}]
            }
            return $result
        }
        default { error "bad AST node '$ast'" }
    }
}

proc epsid::logic::CheckVarlist {varlist} {
    if {[llength [lsort -unique $varlist]] != [llength $varlist]} {
        error "variable list repeats a name: $varlist"
    }
}

# AST to a Tcl expression over the row index
proc epsid::logic::Compile {ast shifts} {
    set operands [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        const { return [lindex $ast 1] }
        var { return "((\$row >> [dict get $shifts [lindex $ast 1]]) & 1)" }
        not { return "(![Compile [lindex $operands 0] $shifts])" }
        and { set operator & }
        or { set operator | }
        xor { set operator ^ }
    }
    set parts [lmap operand $operands {Compile $operand $shifts}]
    return "([join $parts " $operator "])"
}

proc epsid::logic::truth {text varlist} {
    CheckVarlist $varlist
    set ast [parse $text]
    set unknown [lmap name [vars $ast] {
        if {$name in $varlist} continue
        set name
    }]
    if {[llength $unknown] > 0} {
        error "\"$text\" uses [join $unknown {, }], not in the variables ($varlist)"
    }

    set count [llength $varlist]
    set shifts {}
    foreach name $varlist {
        incr count -1
        dict set shifts $name $count
    }
    set body [string map [list @CODE@ [Compile $ast $shifts]] {
        set bits {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend bits [expr {@CODE@}]
        }
        return $bits
    }]
    apply [list rows $body] [expr {1 << [llength $varlist]}]
}

proc epsid::logic::equal {first second varlist} {
    expr {[truth $first $varlist] eq [truth $second $varlist]}
}

# Minimiser

proc epsid::logic::from_truth {bits varlist} {
    set rows [expr {1 << [llength $varlist]}]
    if {[llength $bits] != $rows} {
        error "truth table has [llength $bits] entries, [llength $varlist] variables need $rows"
    }
    set ones {}
    set dontcares {}
    set row 0
    foreach bit $bits {
        switch -- $bit {
            1 { lappend ones $row }
            0 {}
            - - x - X { lappend dontcares $row }
            default { error "bad truth table entry '$bit' at row $row" }
        }
        incr row
    }
    minimise $ones $dontcares $varlist
}

# Exact two-level cover: every prime implicant is generated from the cube
# lattice, then a branch-and-bound search picks the cover with the fewest
# products, then the fewest literals. A cube is {value mask} with mask
# bits marking the free variables. The run time grows quickly past six
# variables, so a caller must raise limit to go further.
proc epsid::logic::minimise {ones dontcares varlist {limit 6}} {
    CheckVarlist $varlist
    set count [llength $varlist]
    if {$count > $limit} {
        error "minimise handles at most $limit variables, got $count ($varlist)"
    }
    set rows [expr {1 << $count}]
    set full [expr {$rows - 1}]

    # ON and don't-care rows
    set state [lrepeat $rows 0]
    foreach {list value} [list $dontcares 2 $ones 1] {
        foreach row $list {
            if {![string is integer -strict $row] || $row < 0 || $row > $full} {
                error "minterm '$row' out of range for [llength $varlist] variables"
            }
            lset state $row $value
        }
    }
    if {1 ni $state} {
        return 0
    }
    if {0 ni $state} {
        return 1
    }

    # Cubes inside ON plus don't-care, with the ON rows each covers
    set valid {}
    set covered {}
    for {set mask 0} {$mask <= $full} {incr mask} {
        set low [expr {$mask & -$mask}]
        for {set value 0} {$value <= $full} {incr value} {
            if {$value & $mask} continue
            if {$mask == 0} {
                set entry [lindex $state $value]
                dict set valid $value,0 [expr {$entry != 0}]
                dict set covered $value,0 [expr {$entry == 1 ? (1 << $value) : 0}]
                continue
            }
            set rest [expr {$mask ^ $low}]
            set upper [expr {$value | $low}]
            dict set valid $value,$mask \
                [expr {[dict get $valid $value,$rest] && [dict get $valid $upper,$rest]}]
            dict set covered $value,$mask \
                [expr {[dict get $covered $value,$rest] | [dict get $covered $upper,$rest]}]
        }
    }

    # Prime implicants
    set primes {}
    dict for {cube isValid} $valid {
        if {!$isValid || [dict get $covered $cube] == 0} continue
        lassign [split $cube ,] value mask
        set prime 1
        for {set bit 1} {$bit <= $full} {set bit [expr {$bit << 1}]} {
            if {$mask & $bit} continue
            if {[dict get $valid [expr {$value & ~$bit}],[expr {$mask | $bit}]]} {
                set prime 0
                break
            }
        }
        if {$prime} {
            set literals [expr {$count - [Popcount $mask]}]
            lappend primes [list $value $mask $literals [dict get $covered $cube] \
                [CubeKey $value $mask $count]]
        }
    }
    set primes [lsort -integer -index 2 [lsort -index 4 $primes]]

    # Branch and bound over the ON rows
    set target 0
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $state $row] == 1} {
            set target [expr {$target | (1 << $row)}]
        }
    }
    variable best {}
    variable bestCost {}
    variable primeTable $primes
    variable rowCount $rows
    set minLiterals [tcl::mathfunc::min {*}[lmap prime $primes {lindex $prime 2}]]
    variable cheapest $minLiterals
    Search $target {} 0 0

    set chosen [lsort -index 4 [lmap number $best {lindex $primes $number}]]
    set products {}
    foreach prime $chosen {
        lassign $prime value mask literals
        set terms {}
        set shift $count
        foreach name $varlist {
            incr shift -1
            set bit [expr {1 << $shift}]
            if {$mask & $bit} continue
            lappend terms [expr {$value & $bit ? $name : "!$name"}]
        }
        set product [join $terms " & "]
        if {[llength $chosen] > 1 && [llength $terms] > 1} {
            set product "($product)"
        }
        lappend products $product
    }
    join $products " | "
}

proc epsid::logic::Popcount {number} {
    set total 0
    while {$number} {
        incr total [expr {$number & 1}]
        set number [expr {$number >> 1}]
    }
    return $total
}

# Order key of a product: per variable, positive literal, negative
# literal, then absent
proc epsid::logic::CubeKey {value mask count} {
    set key ""
    for {set shift [expr {$count - 1}]} {$shift >= 0} {incr shift -1} {
        set bit [expr {1 << $shift}]
        if {$mask & $bit} {
            append key 2
        } elseif {$value & $bit} {
            append key 0
        } else {
            append key 1
        }
    }
    return $key
}

# Lower bound on the products still needed: rows that share no prime
proc epsid::logic::Independent {uncovered} {
    variable primeTable
    variable rowCount
    set used 0
    set bound 0
    for {set row 0} {$row < $rowCount} {incr row} {
        if {!(($uncovered >> $row) & 1)} continue
        set touching 0
        set number 0
        foreach prime $primeTable {
            if {([lindex $prime 3] >> $row) & 1} {
                set touching [expr {$touching | (1 << $number)}]
            }
            incr number
        }
        if {($touching & $used) == 0} {
            incr bound
            set used [expr {$used | $touching}]
        }
    }
    return $bound
}

proc epsid::logic::Search {uncovered chosen products literals} {
    variable best
    variable bestCost
    variable primeTable
    variable rowCount
    variable cheapest

    if {$uncovered == 0} {
        if {$bestCost eq "" || $products < [lindex $bestCost 0] ||
            ($products == [lindex $bestCost 0] && $literals < [lindex $bestCost 1])} {
            set best $chosen
            set bestCost [list $products $literals]
        }
        return
    }
    if {$bestCost ne ""} {
        set more [Independent $uncovered]
        set boundProducts [expr {$products + $more}]
        set boundLiterals [expr {$literals + $more * $cheapest}]
        lassign $bestCost bestProducts bestLiterals
        if {$boundProducts > $bestProducts ||
            ($boundProducts == $bestProducts && $boundLiterals >= $bestLiterals)} {
            return
        }
    }

    # Branch on the uncovered row with the fewest primes
    set branch {}
    for {set row 0} {$row < $rowCount} {incr row} {
        if {!(($uncovered >> $row) & 1)} continue
        set candidates {}
        set number 0
        foreach prime $primeTable {
            if {([lindex $prime 3] >> $row) & 1} {
                lappend candidates $number
            }
            incr number
        }
        if {$branch eq "" || [llength $candidates] < [llength $branch]} {
            set branch $candidates
            if {[llength $branch] == 1} break
        }
    }
    foreach number $branch {
        set prime [lindex $primeTable $number]
        Search [expr {$uncovered & ~[lindex $prime 3]}] [linsert $chosen end $number] \
            [expr {$products + 1}] [expr {$literals + [lindex $prime 2]}]
    }
}
