package require epsid::util
package require sha256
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
# tcllib's SHA-256 runs in C only with its critcl accelerator from the
# tcllib-critcl package. Timed on every hundredth deck of the make lib run at
# fcf4033 (38 decks, 30 kB on average) on the 8-core AMD EPYC build host while
# that run went on, the pure Tcl version took 60 to 122 ms a deck over three
# runs and the accelerator under 0.5 ms.
proc epsid::cache::keys {decks model osdi} {
    if {!$::sha2::accel(critcl)} {
        error "tcllib's sha256 has no critcl accelerator: install the Debian package tcllib-critcl"
    }
    set fixedPart [fixed_part $model $osdi]
    lmap deck $decks {
        sha2::sha256 -hex -- [encoding convertto utf-8 "$deck\n$fixedPart"]
    }
}

proc epsid::cache::key {deck model osdi} {
    lindex [keys [list $deck] $model $osdi] 0
}

proc epsid::cache::path {key} {
    variable dir
    file join $dir [string range $key 0 1] $key.json
}

# ENTRIES
# An entry holds the solver setting that produced it and its measurements.
# Anything else is corrupt: it is reported by path, deleted and simulated
# again, and no value is taken from it.
proc epsid::cache::lookup {key expect {optional {}}} {
    variable corrupt
    set path [path $key]
    if {![file exists $path]} {
        return ""
    }
    lassign [entry_problem $path $expect $optional] problem entry
    if {$problem eq ""} {
        return $entry
    }
    puts stderr "epsid: cache entry $path is corrupt ($problem), simulated again"
    file delete -force $path
    lappend corrupt $path
    return ""
}

# What is wrong with an entry ("" when nothing is) and the entry read
proc epsid::cache::entry_problem {path expect {optional {}}} {
    variable solvers
    if {[catch {epsid::util::read_json $path} entry]} {
        return [list "not JSON" {}]
    }
    if {[catch {dict size $entry}] || ![dict exists $entry solver] || ![dict exists $entry measurements]} {
        return [list "no solver or measurements" {}]
    }
    if {[dict get $entry solver] ni $solvers} {
        return [list "unknown solver '[dict get $entry solver]'" {}]
    }
    set measurements [dict get $entry measurements]
    if {[catch {dict size $measurements}]} {
        return [list "measurements are not an object" {}]
    }
    foreach name [concat $expect $optional] {
        if {![dict exists $measurements $name]} {
            if {$name in $optional} { continue }
            return [list "no measurement $name" {}]
        }
        if {![epsid::util::is_number [dict get $measurements $name]]} {
            return [list "measurement $name is not a number" {}]
        }
    }
    list "" $entry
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
