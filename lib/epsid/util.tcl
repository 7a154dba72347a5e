package require json
package require json::write
package provide epsid::util 0.1

namespace eval epsid::util {
    namespace export *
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

proc epsid::util::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc epsid::util::read_json {path} {
    set text [read_file $path]
    if {[catch {json::json2dict $text} value]} {
        error "$path is not valid JSON: $value"
    }
    return $value
}

# JSON builders over json::write
proc epsid::util::jstr {text} { json::write string $text }

proc epsid::util::jnum {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return $value
}

proc epsid::util::jbool {value} { expr {$value ? "true" : "false"} }

proc epsid::util::jstrs {items} {
    json::write array {*}[lmap item $items {json::write string $item}]
}

proc epsid::util::jnums {items} {
    json::write array {*}[lmap item $items {jnum $item}]
}

proc epsid::util::jarr {items} { json::write array {*}$items }

proc epsid::util::jobj {args} { json::write object {*}$args }

# dict of strings to a JSON object
proc epsid::util::jstrdict {table} {
    set pairs {}
    dict for {key value} $table {
        lappend pairs $key [json::write string $value]
    }
    json::write object {*}$pairs
}

# dict of numbers to a JSON object
proc epsid::util::jnumdict {table} {
    set pairs {}
    dict for {key value} $table {
        lappend pairs $key [jnum $value]
    }
    jobj {*}$pairs
}

proc epsid::util::write_json {path text} {
    write_file $path "$text\n"
}

proc epsid::util::sh {args} {
    exec {*}$args
}

# Format a number for decks and Liberty
proc epsid::util::fmt {value {digits 6}} {
    set text [format "%.${digits}g" $value]
    if {[string match *e* $text]} {
        set text [format "%.${digits}e" $value]
    }
    return $text
}
