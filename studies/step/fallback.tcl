#!/usr/bin/env tclsh
# usage: tclsh studies/step/fallback.tcl ?-jobs N? DIR ?DIR ...? -- "OPTIONS" ?"OPTIONS" ...?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require epsid::util
package require epsid::kit
package require epsid::runner
package require epsid::tables
package require epsid::nldm
package require epsid::deck
package require epsid::cache

proc usage {} {
    puts stderr {usage: tclsh studies/step/fallback.tcl ?-jobs N? DIR ?DIR ...? -- "OPTIONS" ?"OPTIONS" ...?}
    exit 1
}

# ARGUMENTS
set split [lsearch -exact $argv --]
if {$split < 0} { usage }
set words [lrange $argv 0 [expr {$split - 1}]]
set optionSets [lrange $argv [expr {$split + 1}] end]
set jobs [exec nproc]
set folders {}
while {[llength $words] > 0} {
    set words [lassign $words word]
    if {$word eq "-jobs"} {
        set words [lassign $words jobs]
    } else {
        lappend folders $word
    }
}
if {[llength $folders] == 0 || [llength $optionSets] == 0 ||
    ![string is integer -strict $jobs] || $jobs < 1} {
    usage
}

# DECKS
set decks {}
foreach folder $folders {
    if {![file isdirectory $folder]} {
        error "no such folder: $folder"
    }
    foreach path [lsort [glob -nocomplain -directory $folder -types f *.sp]] {
        if {[string match *.fallback.* [file tail $path]]} { continue }
        set text [epsid::util::read_file $path]
        set names [lmap {whole name} [regexp -all -inline -line -nocase {^\s*meas\s+tran\s+(\w+)} $text] {set name}]
        set vdd ""
        regexp -line -nocase {^vpower\s+\S+\s+\S+\s+(\S+)\s*$} $text -> vdd
        if {$vdd eq "" && [lsearch -regexp -nocase $names {^(s\d+_\w+|held|final)$}] >= 0} {
            error "$path samples levels but has no vpower line"
        }
        lappend decks [dict create path [file normalize $path] text $text expect $names vdd $vdd]
    }
}
if {[llength $decks] == 0} {
    error "no decks in [join $folders {, }]"
}

proc group {name} {
    if {$name in {delay transition charge}} { return $name }
    if {[regexp -nocase {^(s\d+_\w+|held|final)$} $name]} { return levels }
    return other
}

proc level {value vdd} {
    if {$value >= 0.9 * $vdd} { return 1 }
    if {$value <= 0.1 * $vdd} { return 0 }
    return x
}

# RUN ONE OPTIONS SET
# Each set runs through the project's runner as both its main and its fallback
# setting. A deck that does not converge is then run twice with the same
# setting and counted as one failure.
proc run_set {out options} {
    global decks jobs
    file delete -force $out
    dict set epsid::deck::solvers main $options
    dict set epsid::deck::solvers fallback $options
    epsid::cache::configure [file join $out cache]
    epsid::runner::configure -jobs $jobs -dir [file join $out runs] \
        -model [epsid::kit::model_card asap7 tt] -osdi [epsid::kit::osdi asap7]
    epsid::runner::reset
    set runs [lmap deck $decks {
        dict create deck [epsid::deck::with_options [dict get $deck text] $options] \
            expect [dict get $deck expect] label [dict get $deck path]
    }]
    set results {}
    foreach result [epsid::runner::run study $runs] {
        if {[dict exists $result values]} {
            lappend results [dict create kind pass values [dict get $result values] problems {}]
        } else {
            set problem [dict get $result failure]
            set kind [expr {[epsid::runner::converges [list $problem]] ? "other" : "convergence"}]
            lappend results [dict create kind $kind values {} problems [list $problem]]
        }
    }
    set stages [dict get [epsid::runner::counts] stages]
    set seconds [expr {[dict exists $stages study] ? [dict get $stages study core_seconds] : 0.0}]
    return [list $results $seconds]
}

# COMPARE AGAINST THE FIRST SET
proc compare {reference results} {
    global decks
    set worst {}
    set both 0
    set levelDecks 0
    set levelMoves 0
    foreach deck $decks base $reference other $results {
        if {[dict get $base kind] ne "pass" || [dict get $other kind] ne "pass"} { continue }
        incr both
        set hasLevels 0
        set moved 0
        dict for {name value} [dict get $base values] {
            set changed [dict get $other values $name]
            set kind [group $name]
            if {$kind eq "levels"} {
                set hasLevels 1
                if {[level $value [dict get $deck vdd]] ne [level $changed [dict get $deck vdd]]} {
                    set moved 1
                }
                continue
            }
            set difference [expr {abs($changed - $value)}]
            set relative [expr {$value == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($value)}]
            set share 0.0
            if {$kind in {delay transition}} {
                set share [expr {$difference * 1e12 / [epsid::tables::bound [expr {$value * 1e12}]]}]
            }
            if {![dict exists $worst $kind]} {
                dict set worst $kind {0.0 0.0}
            }
            lassign [dict get $worst $kind] largest largestShare
            dict set worst $kind [list [expr {max($largest, $relative)}] [expr {max($largestShare, $share)}]]
        }
        incr levelDecks $hasLevels
        incr levelMoves $moved
    }
    set parts {}
    foreach kind {delay transition charge other} {
        if {![dict exists $worst $kind]} { continue }
        lassign [dict get $worst $kind] relative share
        set part [format "%s %.3g%%" $kind [expr {$relative * 100}]]
        if {$kind in {delay transition}} {
            append part [format " (%.3f of bound)" $share]
        }
        lappend parts $part
    }
    if {$levelDecks > 0} {
        lappend parts "levels differ in $levelMoves of $levelDecks decks"
    }
    if {$both == 0} {
        return "no deck passes both"
    }
    return "$both decks pass both: [join $parts {, }]"
}

# STUDY
set top [file join $root build study-fallback]
set reference {}
set failing {}
set run 0
puts "[llength $decks] decks from [join $folders {, }], $jobs jobs, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
foreach options $optionSets {
    incr run
    set out [file join $top set$run]
    lassign [run_set $out $options] results seconds
    if {$run == 1} { set reference $results }

    set counts {pass 0 convergence 0 other 0}
    set lines {}
    foreach deck $decks result $results {
        dict incr counts [dict get $result kind]
        if {[dict get $result kind] ne "pass"} {
            dict lappend failing [dict get $deck path] $run
            lappend lines "[dict get $deck path]: [join [lrange [dict get $result problems] 0 1] {; }]"
        }
    }
    epsid::util::write_file [file join $out failures.txt] [join $lines \n]\n

    puts "set $run: .option $options"
    puts [format "  %d decks, %d convergence failures, %d other failures, %.0f core-seconds" \
        [llength $decks] [dict get $counts convergence] [dict get $counts other] $seconds]
    if {[llength $lines] > 0} {
        puts "  first: [string range [lindex $lines 0] 0 200]"
    }
    if {[llength $lines] > 1} {
        puts "  all in [file join $out failures.txt]"
    }
    if {$run > 1} {
        puts "  against set 1, [compare $reference $results]"
    }
}

set always {}
dict for {path runs} $failing {
    if {[llength $runs] == [llength $optionSets]} { lappend always $path }
}
puts "[llength $always] decks fail every set"
foreach path $always { puts "  $path" }
