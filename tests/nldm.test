source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::nldm
package require epsid::kit

# Load index by drive strength

test nldm-load-1 {x1 and xp33 take the small index, x2 the large one} -body {
    lmap cell {INVx1_ASAP7_75t_R NAND2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R} {
        set loads [epsid::nldm::load_index $cell]
        expr {$loads eq $epsid::nldm::small_loads ? "small" :
              $loads eq $epsid::nldm::large_loads ? "large" : $loads}
    }
} -result {small small large large}

# Every cell of the kit netlist against a second reading of its name: the
# drive is the text after the last x before _ASAP7, with p for the point and
# any letters after it dropped (xp33 is 0.33, x2p67DC is 2.67, x4f is 4)
proc drive_of {cell} {
    set base [lindex [split [string map {_ASAP7 |} $cell] |] 0]
    if {![regexp {x([0-9]*)(?:p([0-9]+))?[A-Za-z]*$} $base -> whole fraction] || "$whole$fraction" eq ""} {
        return 0
    }
    if {$whole eq ""} { set whole 0 }
    if {$fraction eq ""} { set fraction 0 }
    expr {double("$whole.$fraction")}
}

test nldm-load-kit {every cell of the kit netlist gets the load index of its drive} -body {
    set text [epsid::util::read_file [epsid::kit::netlist asap7]]
    set cells [lmap {line cell} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
        expr {[string match PM_* $cell] ? [continue] : $cell}
    }]
    set wrong {}
    set large 0
    foreach cell $cells {
        set expected [expr {[drive_of $cell] >= 2 ? $epsid::nldm::large_loads : $epsid::nldm::small_loads}]
        if {[epsid::nldm::load_index $cell] ne $expected} {
            lappend wrong $cell
        }
        incr large [expr {$expected eq $epsid::nldm::large_loads}]
    }
    set lettered [lmap cell {BUFx4f_ASAP7_75t_R BUFx6f_ASAP7_75t_R BUFx12f_ASAP7_75t_R BUFx16f_ASAP7_75t_R} {
        expr {[epsid::nldm::load_index $cell] eq $epsid::nldm::large_loads}
    }]
    list [expr {[llength $cells] > 200}] [expr {$large > 50}] $wrong $lettered
} -result {1 1 {} {1 1 1 1}}

# Pin capacitance from the source charge

proc charge_job {edge} {
    dict create edge $edge vdd 0.7 label "A $edge charge"
}

test nldm-capacitance-1 {a rising ramp draws negative charge, a falling one positive} -body {
    list [format %.6g [epsid::nldm::capacitance_of [charge_job rise] {charge -0.7e-15}]] \
        [format %.6g [epsid::nldm::capacitance_of [charge_job fall] {charge 0.35e-15}]]
} -result {1 0.5}

test nldm-capacitance-2 {positive charge on a rising ramp} -body {
    epsid::nldm::capacitance_of [charge_job rise] {charge 0.7e-15}
} -returnCodes error -match glob -result {pin charge has the wrong sign*A rise charge}

test nldm-capacitance-3 {negative charge on a falling ramp} -body {
    epsid::nldm::capacitance_of [charge_job fall] {charge -0.35e-15}
} -returnCodes error -match glob -result {pin charge has the wrong sign*A fall charge}

# LARGEST CAPACITANCE OVER SIDE STATES
test nldm-largest-1 {the larger of two side states wins, in either order} -body {
    list [dict get [epsid::nldm::largest A {{A rise 0.4} {A rise 0.6} {A fall 0.5}}] A rise] \
        [dict get [epsid::nldm::largest A {{A rise 0.6} {A rise 0.4} {A fall 0.5}}] A rise]
} -result {0.6 0.6}

test nldm-largest-2 {a pin without a falling measurement fails} -body {
    epsid::nldm::largest A {{A rise 0.4}}
} -returnCodes error -match glob -result {no fall capacitance*}

# SETTLING AT THE RAIL
proc settle_job {rising} {
    dict create rising $rising vdd 0.7 label test
}

test nldm-settle-1 {an output 9.9% short of its rail counts} -body {
    epsid::nldm::point_value [settle_job 1] {delay 1e-11 transition 2e-11 final 0.6307 held 0.6307}
} -result {10.0 20.0}

test nldm-settle-2 {an output 10.1% short of its rail fails} -body {
    epsid::nldm::point_value [settle_job 1] {delay 1e-11 transition 2e-11 final 0.7 held 0.6293}
} -returnCodes error -match glob -result {*does not settle*held*}

test nldm-settle-3 {a falling output 10.1% above ground at the end fails} -body {
    epsid::nldm::point_value [settle_job 0] {delay 1e-11 transition 2e-11 final 0.0707 held 0.0}
} -returnCodes error -match glob -result {*does not settle*final*}

test nldm-settle-4 {a missing delay or transition is an unsettled point, a garbled value is not} -body {
    set found {}
    foreach values {{transition 2e-11 final 0.7 held 0.7} {delay 1e-11 final 0.7 held 0.7}} {
        catch {epsid::nldm::point_value [settle_job 1] $values} message options
        lappend found $message [dict get $options -errorcode]
    }
    lappend found [catch {epsid::nldm::point_value [settle_job 1] {delay 1e-11 transition 2e-11 final x held 0.7}} message] $message
} -result {{no delay measured in test} {EPSID UNSETTLED} {no transition measured in test} {EPSID UNSETTLED} 1 {can't use non-numeric string as operand of "-"}}

# FITTED WINDOWS
# Window after the ramp and largest step in ps at scale SCALE, 5 ps slew
proc fitted {expected {slew 5} {load 1.0} {scale 1.0}} {
    lassign [epsid::nldm::timing [dict create scale $scale] $slew $load $expected] start tail step
    list [format %.4f [expr {$tail * 1e12}]] [format %.4f [expr {$step * 1e12}]]
}

test nldm-window-long {the long window and its step are those of the screening points} -body {
    list [fitted ""] [fitted "" 320 46.08]
} -result {{440.0000 1.3656} {2243.2000 6.8580}}

test nldm-window-share {the window is 1.5 times the expected delay and transition, just above its shortest} -body {
    list [fitted {5 8.34}] [fitted {5 8.32}]
} -result {{20.0100 1.5000} {20.0000 1.5000}}

test nldm-window-cap {a window just below the long one is kept, one just above is cut to it} -body {
    list [fitted {200 66.66} 5 0] [fitted {200 66.68} 5 0]
} -result {{399.9900 3.3330} {400.0000 3.3340}}

test nldm-window-negative {a negative expected delay counts as none} -body {
    fitted {-30 20}
} -result {30.0000 1.5000}

test nldm-step-share {the step is a twentieth of the transition just above its shortest, and the shortest below} -body {
    list [fitted {10 30.02}] [fitted {10 29.98}]
} -result {{60.0300 1.5010} {59.9700 1.5000}}

test nldm-step-window {the step follows the transition however long the window, where a four-hundredth of the run is coarser} -body {
    list [fitted {1208.2 125} 320 46.08] [fitted {1208.5 125} 320 46.08]
} -result {{1999.8000 6.2500} {2000.2500 6.2500}}

test nldm-window-scale {the shortest window scales with the supply, the shortest step does not} -body {
    list [fitted {1 1} 5 1.0 4.0] [fitted {1 40} 5 1.0 4.0] [fitted "" 5 1.0 4.0]
} -result {{80.0000 1.5000} {80.0000 2.0000} {1760.0000 5.4156}}

test nldm-step-finer {a given step replaces the rule's, and a second simulation scales it} -body {
    lassign [epsid::nldm::timing [dict create scale 1.0] 320 0.18 "" 1 1 0.4e-12] start tail step
    lassign [epsid::nldm::timing [dict create scale 1.0] 320 0.18 {50 10} 2 0.1 0.4e-12] start tail second
    list [format %.4f [expr {$step * 1e12}]] [format %.4f [expr {$second * 1e12}]]
} -result {0.4000 0.0400}

# COARSE STEPS
# A point whose step is more than twice the twentieth of its own transition,
# or than the shortest step where that is larger, runs again at the
# twentieth, never below the shortest step
proc finer {step transition} {
    epsid::nldm::finer_step [dict create step $step] $transition
}

test nldm-coarse-share {a step just past a tenth of the transition asks for a twentieth, one at it does not} -body {
    list [finer 4.006e-12 40] [finer 4.0e-12 40] [finer 2.27e-12 9.142]
} -result {2.000000e-12 {} 1.500000e-12}

test nldm-coarse-shortest {below 30 ps of transition the shortest step is the limit and the step asked for} -body {
    list [finer 1.502e-12 10] [finer 1.5e-12 10]
} -result {1.500000e-12 {}}

test nldm-coarse-garbled {a job without its step fails} -body {
    epsid::nldm::finer_step {} 40
} -returnCodes error -result {key "step" not known in dictionary}

test nldm-window-second {a second simulation scales the window and the step} -body {
    lassign [epsid::nldm::timing [dict create scale 1.0] 5 1.0 {100 50} 2 0.1] start tail step
    list [format %.4f [expr {$start * 1e12}]] [format %.4f [expr {$tail * 1e12}]] [format %.4f [expr {$step * 1e12}]]
} -result {100.0000 450.0000 0.2500}

cleanupTests
