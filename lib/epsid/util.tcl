package require json
package require json::write
package provide epsid::util 0.1

namespace eval epsid::util {}

proc epsid::util::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Written under a name of this process first, so that a reader never sees half a file
proc epsid::util::write_file {path text} {
    file mkdir [file dirname $path]
    set scratch $path.[pid].tmp
    set channel [open $scratch w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $scratch $path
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

# JSON BUILDERS
proc epsid::util::json_string {text} { json::write string $text }

proc epsid::util::json_number {value} {
    if {![string is double -strict $value]} {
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

# Number for decks and Liberty
proc epsid::util::fmt {value {digits 6}} {
    set text [format "%.${digits}g" $value]
    if {[string match *e* $text]} {
        set text [format "%.${digits}e" $value]
    }
    return $text
}
