package require epsid::util
package provide epsid::cache 0.1

namespace eval epsid::cache {
    variable dir build/cache
    variable fixed {}
    variable format "epsid cache 2"
    variable solvers {main fallback}
    variable corrupt {}
}

proc epsid::cache::configure {directory} {
    variable dir
    set dir $directory
}

proc epsid::cache::file_sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# Model card, OSDI file, simulator version and entry format enter every key
proc epsid::cache::fixed_part {model osdi} {
    variable fixed
    variable format
    if {![dict exists $fixed $model $osdi]} {
        set version [lindex [split [exec ngspice -v 2>@1] \n] 1]
        if {![string match *ngspice* $version]} {
            error "cannot read the ngspice version line"
        }
        dict set fixed $model $osdi "[file_sha256 $model] [file_sha256 $osdi] $version\n$format"
    }
    dict get $fixed $model $osdi
}

# KEYS
# Every deck of a batch is hashed by one sha256sum call, because one call per
# deck costs several milliseconds each.
proc epsid::cache::keys {decks model osdi scratch} {
    set fixedPart [fixed_part $model $osdi]
    set folder [file join $scratch hash-[pid]]
    file delete -force $folder
    file mkdir $folder
    set paths {}
    set number 0
    foreach deck $decks {
        set path [file join $folder [incr number]]
        set channel [open $path w]
        fconfigure $channel -translation binary -encoding utf-8
        puts -nonewline $channel "$deck\n$fixedPart"
        close $channel
        lappend paths $path
    }
    set found {}
    for {set first 0} {$first < [llength $paths]} {incr first 500} {
        set chunk [lrange $paths $first [expr {$first + 499}]]
        foreach line [split [string trim [exec sha256sum -- {*}$chunk]] \n] {
            if {![regexp {^([0-9a-f]{64}) [ *](.+)$} $line -> hash path]} {
                error "cannot read sha256sum line: $line"
            }
            dict set found $path $hash
        }
    }
    file delete -force $folder
    lmap path $paths {
        if {![dict exists $found $path]} {
            error "sha256sum gave no hash for $path"
        }
        dict get $found $path
    }
}

proc epsid::cache::key {deck model osdi scratch} {
    lindex [keys [list $deck] $model $osdi $scratch] 0
}

proc epsid::cache::path {key} {
    variable dir
    file join $dir [string range $key 0 1] $key.json
}

# ENTRIES
# An entry holds the solver setting that produced it and its measurements.
# Anything else is corrupt: it is reported by path, deleted and simulated
# again, and no value is taken from it.
proc epsid::cache::lookup {key expect} {
    variable corrupt
    set path [path $key]
    if {![file exists $path]} {
        return ""
    }
    set problem [entry_problem $path $expect]
    if {$problem eq ""} {
        return [epsid::util::read_json $path]
    }
    puts stderr "epsid: cache entry $path is corrupt ($problem), simulated again"
    file delete -force $path
    lappend corrupt $path
    return ""
}

proc epsid::cache::entry_problem {path expect} {
    variable solvers
    if {[catch {epsid::util::read_json $path} entry]} {
        return "not JSON"
    }
    if {[catch {dict size $entry}] || ![dict exists $entry solver] || ![dict exists $entry measurements]} {
        return "no solver or measurements"
    }
    if {[dict get $entry solver] ni $solvers} {
        return "unknown solver '[dict get $entry solver]'"
    }
    set measurements [dict get $entry measurements]
    if {[catch {dict size $measurements}]} {
        return "measurements are not an object"
    }
    foreach name $expect {
        if {![dict exists $measurements $name]} {
            return "no measurement $name"
        }
        if {![string is double -strict [dict get $measurements $name]]} {
            return "measurement $name is not a number"
        }
    }
    return ""
}

proc epsid::cache::store {key solver measurements} {
    variable solvers
    if {$solver ni $solvers} {
        error "unknown solver '$solver'"
    }
    set pairs {}
    dict for {name value} $measurements {
        lappend pairs $name [epsid::util::json_number $value]
    }
    epsid::util::write_json [path $key] [epsid::util::json_object \
        solver [epsid::util::json_string $solver] measurements [epsid::util::json_object {*}$pairs]]
}
