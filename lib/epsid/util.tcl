package require json
package require json::write
package provide epsid::util 0.1

namespace eval epsid::util {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# PATHS
proc epsid::util::project {args} {
    variable root
    file join $root {*}$args
}

# Paths are made absolute before they reach open, exec or another program, so
# that a name starting with |, <, >, - or ~ stays a plain name.
proc epsid::util::absolute {path} {
    if {$path eq ""} {
        error "empty path"
    }
    if {[string index $path 0] ne "/"} {
        set path [pwd]/$path
    }
    file normalize $path
}

proc epsid::util::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One file, replaced atomically
proc epsid::util::write_file {path text} {
    write_files [list $path $text]
}

# Every text goes to a scratch name first, so that a failed write leaves every
# old file as it was.
proc epsid::util::write_files {pairs} {
    set scratches {}
    foreach {path text} $pairs {
        set scratch $path.[pid].tmp
        if {[catch {
            if {[file isdirectory $path]} {
                error "it is a folder"
            }
            file mkdir [file dirname $path]
            set channel [open $scratch w]
            puts -nonewline $channel $text
            close $channel
        } message]} {
            file delete {*}$scratches $scratch
            error "cannot write $path: $message"
        }
        lappend scratches $scratch
    }
    foreach {path text} $pairs scratch $scratches {
        file rename -force $scratch $path
    }
}

proc epsid::util::read_json {path} {
    set text [read_file $path]
    if {[catch {json::json2dict $text} value]} {
        error "$path is not valid JSON: $value"
    }
    return $value
}

proc epsid::util::write_json {path text} {
    write_file $path "$text\n"
}

# NUMBERS
# A plain number as ngspice prints one. Tcl's own test would also take NaN, Inf,
# hexadecimal, octal, binary and surrounding spaces. A text past the double
# range reads as Inf and one below it as zero, so both are refused, as is a
# whole number with a leading zero, which expr reads as octal.
proc epsid::util::is_number {value} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
        || [regexp {^[-+]?0[0-9]+$} $value]} {
        return 0
    }
    set number [scan $value %g]
    if {!(abs($number) <= 1.7976931348623157e308)} {
        return 0
    }
    expr {$number != 0 || ![regexp {^[^eE]*[1-9]} $value]}
}

# A value that reads as a dictionary, whatever its field types
proc epsid::util::is_dict {value} {
    expr {![catch {dict size $value}]}
}

# Keys of NAMES that the dictionary VALUE lacks, in the order of NAMES
proc epsid::util::missing_keys {value names} {
    lmap name $names {expr {[dict exists $value $name] ? [continue] : $name}}
}

# Two to MOST decimals
proc epsid::util::decimal {value {most 3}} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $value -> whole fraction] || "$whole$fraction" eq ""} {
        error "'$value' is not a plain decimal number"
    }
    set fraction [string trimright $fraction 0]
    if {[string length $fraction] > $most} {
        error "'$value' has more than $most decimals"
    }
    set whole [string trimleft $whole 0]
    if {$whole eq ""} {
        set whole 0
    }
    while {[string length $fraction] < 2} {
        append fraction 0
    }
    return $whole.$fraction
}

# STORED TABLES
proc epsid::util::index_problem {values} {
    if {[catch {llength $values} count] || $count == 0} {
        return "is empty or not a list"
    }
    set previous ""
    foreach value $values {
        if {![is_number $value] || $value <= 0} {
            return "holds '$value', not a positive number"
        }
        if {$previous ne "" && $value <= $previous} {
            return "does not rise at $value"
        }
        set previous $value
    }
    return ""
}

# COUNT rows of COLUMNS numbers
proc epsid::util::rows_problem {rows count columns {positive 1}} {
    if {[catch {llength $rows} found]} {
        return "is not a list"
    }
    if {$found != $count} {
        return "has $found rows for an index of $count"
    }
    set index 0
    foreach row $rows {
        incr index
        if {[catch {llength $row} length]} {
            return "row $index is not a list"
        }
        if {$length != $columns} {
            return "row $index holds $length values for an index of $columns"
        }
        foreach value $row {
            if {![is_number $value]} {
                return "row $index holds '$value', not a number"
            }
            if {$positive && $value <= 0} {
                return "row $index holds $value, not a positive number"
            }
        }
    }
    return ""
}

# JSON BUILDERS
proc epsid::util::json_string {text} { json::write string $text }

proc epsid::util::json_number {value} {
    if {![is_number $value]} {
        error "not a number: '$value'"
    }
    return $value
}

proc epsid::util::json_strings {items} {
    json::write array {*}[lmap item $items {json::write string $item}]
}

proc epsid::util::json_numbers {items} {
    json::write array {*}[lmap item $items {json_number $item}]
}

proc epsid::util::json_array {items} { json::write array {*}$items }

proc epsid::util::json_object {args} { json::write object {*}$args }

proc epsid::util::json_string_dict {table} {
    set pairs {}
    dict for {key value} $table {
        lappend pairs $key [json::write string $value]
    }
    json::write object {*}$pairs
}

proc epsid::util::json_number_dict {table} {
    set pairs {}
    dict for {key value} $table {
        lappend pairs $key [json_number $value]
    }
    json::write object {*}$pairs
}

# A word as a POSIX shell reads it back. A */ is split between two quoted
# strings, because the word may stand inside a C comment.
proc epsid::util::shell_word {word} {
    if {[regexp {^[A-Za-z0-9_./=:,@%+-]+$} $word]} {
        return $word
    }
    return '[string map [list ' '\\'' */ *''/] $word]'
}

# NUMBER TEXT
# %g with DIGITS significant digits, or DIGITS decimals in exponent form where
# %g gives an exponent. The form must not change, because the deck text is the
# simulation cache key.
proc epsid::util::format_number {value {digits 6}} {
    set text [format "%.${digits}g" $value]
    if {[string match *e* $text]} {
        set text [format "%.${digits}e" $value]
    }
    return $text
}
