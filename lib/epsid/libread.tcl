package provide epsid::libread 0.1

namespace eval epsid::libread {
    # Blank text between statements
    variable blankRE {\A(?:[ \t\r\n\f\v]+|\\\r?\n|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*)+}

    # Common statement shapes, matched without captures because a capturing
    # match on a multi-megabyte string costs ten times more in Tcl
    variable simpleRE {\A[A-Za-z_][A-Za-z0-9_.]*[ \t]*:[ \t]*(?:"[^"\\\n]*"|[^\s;"{}()\\,:]+)[ \t]*;}
    variable headRE {\A[A-Za-z_][A-Za-z0-9_.]*[ \t]*\((?:[^()"{};\\]|"[^"\\]*"|\\\r?\n)*\)\s*[;\{]}

    # Body of a skipped group up to its next brace
    variable skipRE {\A(?:[^{}"/]+|"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|/(?![*/]))*}

    variable tokenRE {\A(?:"(?:[^"\\]|\\.)*"|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?![*/]))+)}
}

proc epsid::libread::parse_file {path args} {
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    if {[string match *.gz $path]} {
        set command [list gzip -dc $path]
        if {[catch {
            set channel [open |$command r]
            fconfigure $channel -encoding iso8859-1
            set text [read $channel]
            close $channel
        } message]} {
            error "cannot decompress Liberty file $path: $message"
        }
    } else {
        set channel [open $path r]
        fconfigure $channel -encoding iso8859-1
        set text [read $channel]
        close $channel
    }
    parse $text -source $path {*}$args
}

# Options: -source NAME for messages, -cells NAMES to keep only those
# cells. Other cells are skipped by brace matching, which is several
# times faster than parsing them.
proc epsid::libread::parse {text args} {
    variable blankRE
    variable simpleRE
    variable headRE

    set source "Liberty text"
    set keep {}
    set filter 0
    if {[llength $args] % 2} {
        error "option '[lindex $args end]' needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -source { set source $value }
            -cells { set keep $value; set filter 1 }
            default { error "unknown option '$option': must be -source or -cells" }
        }
    }

    set length [string length $text]
    set pos 0
    set depth 0
    set root {}

    while 1 {
        if {[regexp -start $pos -indices $blankRE $text span]} {
            set pos [expr {[lindex $span 1] + 1}]
        }
        if {$pos >= $length} break
        set start $pos

        # End of group
        if {[string index $text $pos] eq "\}"} {
            if {$depth == 0} {
                Fail $text $pos $source "'\}' without an open group"
            }
            set node [dict create type $type($depth) args $arguments($depth) \
                attributes $attributes($depth) complex $complex($depth) \
                groups $groups($depth)]
            unset type($depth) arguments($depth) attributes($depth) \
                complex($depth) groups($depth) opened($depth)
            incr depth -1
            if {$depth == 0} {
                set root $node
            } else {
                lappend groups($depth) $node
            }
            incr pos
            continue
        }

        if {$depth == 0 && $root ne ""} {
            Fail $text $pos $source "text after the end of the [dict get $root type] group"
        }

        # Statement
        if {[regexp -start $pos -indices $simpleRE $text span]} {
            set pos [expr {[lindex $span 1] + 1}]
            set piece [string range $text $start [lindex $span 1]]
            set colon [string first : $piece]
            set kind simple
            set name [string trim [string range $piece 0 $colon-1]]
            set value [string trim [string range $piece $colon+1 end-1]]
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            }
        } elseif {[regexp -start $pos -indices $headRE $text span]} {
            set pos [expr {[lindex $span 1] + 1}]
            set piece [string range $text $start [lindex $span 1]]
            set open [string first ( $piece]
            set close [string last ) $piece]
            set name [string trim [string range $piece 0 $open-1]]
            set value [SplitArgs [string range $piece $open+1 $close-1]]
            set kind [expr {[string index $piece end] eq "\{" ? "group" : "complex"}]
        } else {
            lassign [SlowStatement $text $pos $source] kind name value pos
        }

        if {$depth == 0 && $kind ne "group"} {
            Fail $text $start $source "attribute '$name' outside any group"
        }
        switch -- $kind {
            simple { dict set attributes($depth) $name $value }
            complex { lappend complex($depth) [list $name $value] }
            group {
                if {$filter && $depth == 1 && $name eq "cell" && [lindex $value 0] ni $keep} {
                    set pos [SkipGroup $text $pos $source $start]
                    continue
                }
                incr depth
                set type($depth) $name
                set arguments($depth) $value
                set attributes($depth) {}
                set complex($depth) {}
                set groups($depth) {}
                set opened($depth) $start
            }
        }
    }

    if {$depth > 0} {
        Fail $text $length $source "unexpected end of text,\
            group '$type($depth) ([join $arguments($depth) ,])' opened on line\
            [LineOf $text $opened($depth)] is not closed"
    }
    if {$root eq ""} {
        Fail $text $length $source "no Liberty group found"
    }
    return $root
}

proc epsid::libread::LineOf {text pos} {
    expr {[regexp -all \n [string range $text 0 $pos-1]] + 1}
}

proc epsid::libread::Fail {text pos source message} {
    set line [LineOf $text $pos]
    return -code error -errorcode [list EPSID LIBERTY $line] \
        "$source line $line: $message"
}

# Arguments of a complex attribute or group head. Splitting at quotes
# first keeps the long values tables out of the regexp engine.
proc epsid::libread::SplitArgs {text} {
    set result {}
    set inside 0
    foreach segment [split $text \"] {
        if {$inside} {
            lappend result $segment
        } else {
            foreach word [split [string map {\\\r\n " " \\\n " "} $segment] ,] {
                set word [string trim $word]
                if {$word ne ""} {
                    lappend result $word
                }
            }
        }
        set inside [expr {!$inside}]
    }
    return $result
}

# Tokens are {type text start end}, with type string, word, eof or the
# punctuation character
proc epsid::libread::Token {text pos source} {
    variable blankRE
    variable tokenRE
    if {[regexp -start $pos -indices $blankRE $text span]} {
        set pos [expr {[lindex $span 1] + 1}]
    }
    if {$pos >= [string length $text]} {
        return [list eof "" $pos $pos]
    }
    if {![regexp -start $pos -indices $tokenRE $text span]} {
        switch -- [string index $text $pos] {
            \" { Fail $text $pos $source "unterminated string" }
            / { Fail $text $pos $source "unterminated comment" }
            \\ { Fail $text $pos $source "'\\' not followed by a line end" }
            default { Fail $text $pos $source "unexpected character '[string index $text $pos]'" }
        }
    }
    set end [lindex $span 1]
    set word [string range $text $pos $end]
    set first [string index $word 0]
    if {$first eq "\""} {
        regsub -all {\\\r?\n} [string range $word 1 end-1] "" word
        return [list string $word $pos $end]
    }
    if {[string length $word] == 1 && [string first $first "(){}:;,"] >= 0} {
        return [list $first $word $pos $end]
    }
    return [list word $word $pos $end]
}

proc epsid::libread::Describe {token} {
    switch -- [lindex $token 0] {
        eof { return "end of text" }
        string { return "string \"[lindex $token 1]\"" }
        default { return "'[lindex $token 1]'" }
    }
}

# True when a line end that is not a continuation lies between two tokens
proc epsid::libread::CrossesLine {text last start} {
    set gap [string range $text $last+1 $start-1]
    regexp {\n} [regsub -all {\\\r?\n} $gap ""]
}

# Any statement the fast shapes do not match. Returns {kind name value pos}.
proc epsid::libread::SlowStatement {text pos source} {
    set token [Token $text $pos $source]
    lassign $token type name start end
    if {$type eq "eof"} {
        Fail $text $start $source "unexpected end of text"
    }
    if {$type ne "word" || ![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        Fail $text $start $source "expected an attribute or group name, found [Describe $token]"
    }

    set token [Token $text [expr {$end + 1}] $source]
    lassign $token type - start end
    switch -- $type {
        : {
            # A line end also closes an attribute. Shipped ASAP7 Liberty
            # files have "area : 0.69984" lines without ';' (INVBUF, SEQ)
            # and the fakeram files end "values (...)" lines the same way.
            set words {}
            set last $end
            while 1 {
                set token [Token $text [expr {$last + 1}] $source]
                lassign $token type word start end
                if {[llength $words] > 0 && $type ne "eof"} {
                    if {[CrossesLine $text $last $start]} {
                        return [list simple $name [join $words " "] [expr {$last + 1}]]
                    }
                }
                switch -- $type {
                    ; {
                        if {[llength $words] == 0} {
                            Fail $text $start $source "attribute '$name' has no value"
                        }
                        return [list simple $name [join $words " "] [expr {$end + 1}]]
                    }
                    word - string { lappend words $word }
                    eof { Fail $text $start $source "unexpected end of text in attribute '$name'" }
                    default {
                        if {[llength $words] == 0} {
                            Fail $text $start $source "attribute '$name' has no value"
                        }
                        Fail $text $start $source \
                            "missing ';' after attribute '$name', found [Describe $token]"
                    }
                }
                set last $end
            }
        }
        ( {
            set values {}
            set current {}
            set last $end
            while 1 {
                set token [Token $text [expr {$last + 1}] $source]
                lassign $token type word start end
                set last $end
                switch -- $type {
                    word - string { lappend current $word }
                    , {
                        lappend values [join $current " "]
                        set current {}
                    }
                    ) break
                    eof { Fail $text $start $source "unexpected end of text in the arguments of '$name'" }
                    default { Fail $text $start $source "[Describe $token] in the arguments of '$name'" }
                }
            }
            if {[llength $current] > 0 || [llength $values] > 0} {
                lappend values [join $current " "]
            }
            set token [Token $text [expr {$last + 1}] $source]
            lassign $token type - start end
            switch -- $type {
                ; { return [list complex $name $values [expr {$end + 1}]] }
                \{ { return [list group $name $values [expr {$end + 1}]] }
                eof { Fail $text $start $source "unexpected end of text after '$name (...)'" }
            }
            if {[CrossesLine $text $last $start]} {
                return [list complex $name $values [expr {$last + 1}]]
            }
            Fail $text $start $source \
                "missing ';' after '$name ([join $values ,])', found [Describe $token]"
        }
        default {
            Fail $text $start $source "expected ':' or '(' after '$name', found [Describe $token]"
        }
    }
}

# Position after the '}' closing a group whose '{' ends just before pos
proc epsid::libread::SkipGroup {text pos source opened} {
    variable skipRE
    set length [string length $text]
    set level 1
    while {$level > 0} {
        if {[regexp -start $pos -indices $skipRE $text span]} {
            set pos [expr {[lindex $span 1] + 1}]
        }
        switch -- [string index $text $pos] {
            \{ { incr level }
            \} { incr level -1 }
            \" { Fail $text $pos $source "unterminated string" }
            / { Fail $text $pos $source "unterminated comment" }
            default {
                Fail $text $length $source "unexpected end of text,\
                    group opened on line [LineOf $text $opened] is not closed"
            }
        }
        incr pos
    }
    return $pos
}

# NODES
# Every group is a dict of type (library, cell, pin, ...), args, attributes,
# complex ({name args} pairs in file order) and groups (child nodes in file
# order). Quotes are removed, and a repeated simple attribute keeps its last
# value.

proc epsid::libread::node_type {node} { dict get $node type }
proc epsid::libread::node_args {node} { dict get $node args }
proc epsid::libread::node_name {node} { lindex [dict get $node args] 0 }

proc epsid::libread::attribute {node name {default ""}} {
    if {[dict exists $node attributes $name]} {
        return [dict get $node attributes $name]
    }
    return $default
}

# Argument lists of every complex attribute called name
proc epsid::libread::complex {node name} {
    set found {}
    foreach entry [dict get $node complex] {
        if {[lindex $entry 0] eq $name} {
            lappend found [lindex $entry 1]
        }
    }
    return $found
}

proc epsid::libread::groups {node {type ""}} {
    if {$type eq ""} {
        return [dict get $node groups]
    }
    set found {}
    foreach child [dict get $node groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# LIBRARY
proc epsid::libread::library_name {tree} { node_name $tree }

proc epsid::libread::cells {tree} {
    lmap cell [groups $tree cell] {node_name $cell}
}

proc epsid::libread::cell {tree name} {
    foreach cell [groups $tree cell] {
        if {[node_name $cell] eq $name} {
            return $cell
        }
    }
    error "cell '$name' not found in library '[library_name $tree]'"
}

# PINS
# Names in file order, where one group may name several pins
proc epsid::libread::pins {cell} {
    set names {}
    foreach pin [groups $cell pin] {
        lappend names {*}[node_args $pin]
    }
    return $names
}

proc epsid::libread::pin {cell name} {
    foreach pin [groups $cell pin] {
        if {$name in [node_args $pin]} {
            return $pin
        }
    }
    error "pin '$name' not found in cell '[node_name $cell]'"
}

# Timing groups as dicts of related_pin, timing_type, timing_sense, when and
# node. An absent timing_type is combinational, and other absent values are
# empty.
proc epsid::libread::timing {pin} {
    set result {}
    foreach group [groups $pin timing] {
        lappend result [dict create \
            related_pin [attribute $group related_pin] \
            timing_type [attribute $group timing_type combinational] \
            timing_sense [attribute $group timing_sense] \
            when [attribute $group when] \
            node $group]
    }
    return $result
}
