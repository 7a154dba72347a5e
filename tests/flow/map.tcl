set path $::env(EPSID_LIB)
set here [file dirname [file normalize [info script]]]

proc liberty_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set headers [regexp -all -inline -indices {\mcell\s*\(\s*"?([^\s")]+)"?\s*\)} $text]
    set starts [lmap {whole name} $headers {lindex $whole 0}]
    lappend starts [string length $text]

    set cells {}
    set flops {}
    foreach {whole name} $headers end [lrange $starts 1 end] {
        set cell [string range $text {*}$name]
        lappend cells $cell
        if {[regexp {\mff\s*\(} [string range $text [lindex $whole 1] $end-1]]} {
            lappend flops $cell
        }
    }
    return [list $cells $flops]
}

lassign [liberty_cells $path] cells flops
if {[llength $flops] == 0} {
    error "no flip-flop cell in $path"
}

yosys read_verilog [file join $here two_flop.v]
yosys synth -top two_flop
yosys dfflibmap -liberty $path
yosys abc -liberty $path
yosys opt_clean
yosys stat

yosys select -assert-none {two_flop/t:$*}

set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set netlist [file join $scratch two_flop.[pid].json]
yosys write_json $netlist
set channel [open $netlist r]
set design [read $channel]
close $channel
file delete $netlist

package require json
set used {}
dict for {name cell} [dict get [json::json2dict $design] modules two_flop cells] {
    lappend used [dict get $cell type]
}

set strangers {}
set registers 0
foreach type $used {
    if {$type ni $cells} {
        lappend strangers $type
    }
    if {$type in $flops} {
        incr registers
    }
}
if {[llength $strangers] > 0} {
    error "two_flop maps to cells that $path lacks: [join [lsort -unique $strangers] {, }]"
}
if {$registers != 2} {
    error "two_flop maps to $registers flip-flops, not 2"
}

puts "yosys: PASS, two_flop maps to [llength $used] cells of $path, 2 of them flip-flops"
