package require epsid::util
package provide epsid::cache 0.1

namespace eval epsid::cache {
    variable dir build/cache
    variable fixed ""
}

proc epsid::cache::configure {directory} {
    variable dir
    set dir $directory
}

proc epsid::cache::sha256 {text} {
    lindex [exec sha256sum << $text] 0
}

proc epsid::cache::file_sha256 {path} {
    lindex [exec sha256sum $path] 0
}

# Model card, OSDI file and simulator version enter every key
proc epsid::cache::fixed_part {model osdi} {
    variable fixed
    if {![dict exists $fixed $model]} {
        set version [lindex [split [exec ngspice -v 2>@1] \n] 1]
        if {![string match *ngspice* $version]} {
            error "cannot read the ngspice version line"
        }
        dict set fixed $model "[file_sha256 $model] [file_sha256 $osdi] $version"
    }
    dict get $fixed $model
}

proc epsid::cache::key {deck model osdi} {
    sha256 "$deck\n[fixed_part $model $osdi]"
}

proc epsid::cache::path {key} {
    variable dir
    file join $dir [string range $key 0 1] $key.json
}

proc epsid::cache::lookup {key} {
    set path [path $key]
    if {![file exists $path]} {
        return ""
    }
    return [list [epsid::util::read_json $path]]
}

proc epsid::cache::store {key measurements} {
    set pairs {}
    dict for {name value} $measurements {
        lappend pairs $name [epsid::util::jnum $value]
    }
    epsid::util::write_json [path $key] [epsid::util::jobj {*}$pairs]
}
