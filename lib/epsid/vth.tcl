package require json
package require epsid::util
package require epsid::kit
package require epsid::deck
package require epsid::runner
package require epsid::filekind
package provide epsid::vth 0.1

# THRESHOLD VOLTAGES AND THE SUPPLY LIST
# A one-fin device of each type, flavour and length that a cell uses is swept
# in DC. Its threshold is the gate voltage at which the drain current reaches
# 100 nA x W_eff / L (the constant-current criterion), W_eff = 2 hfin + tfin
# from the model card: at |V_DS| equal to the nominal supply (saturation) and
# at 50 mV (linear).
namespace eval epsid::vth {
    variable current 100e-9             ;# A, times W_eff / L
    variable linear_vds 0.05            ;# V
    variable step 1e-3                  ;# V, gate sweep
    variable supply_step 50             ;# mV between supplies of the list
    variable margin 50                  ;# mV, the list ends this far below the larger threshold
    variable share 0.16                 ;# of the threshold, sigma of its shift
    variable fields {model type length w_eff criterion saturation linear}
}

# Devices of a netlist as sorted {model type length} triples
proc epsid::vth::devices {netlist} {
    set found {}
    foreach device [dict get $netlist devices] {
        set length [dict get $device l]
        if {![epsid::util::is_number $length] || $length <= 0} {
            error "device [dict get $device name] has the length '$length'"
        }
        lappend found [list [dict get $device model] [dict get $device type] [format %.6g $length]]
    }
    lsort -unique $found
}

# Drain current of the criterion, in A
proc epsid::vth::criterion {w_eff length} {
    variable current
    expr {$current * $w_eff / $length}
}

# W_eff of one fin, checked against the type
proc epsid::vth::fin_width {kit corner model type} {
    set sign [epsid::kit::model_number $kit $corner $model type]
    if {($type eq "n" && $sign != 1) || ($type eq "p" && $sign != -1)} {
        error ".model $model has type = $sign, which is not an $type device"
    }
    expr {2 * [epsid::kit::model_number $kit $corner $model hfin] + [epsid::kit::model_number $kit $corner $model tfin]}
}

# DC sweep of the gate from 0 to STOP volts in STEP, at |V_DS| = VDS
proc epsid::vth::job {kit corner device vds stop step} {
    lassign $device model type length
    set sign [expr {$type eq "p" ? -1 : 1}]
    set w_eff [fin_width $kit $corner $model $type]
    set target [criterion $w_eff $length]
    set title "threshold of $model L=$length at |V_DS| [epsid::util::format_number $vds 4] V, gate to [epsid::util::format_number $stop 4] V in [epsid::util::format_number $step 3] V"
    set deck [epsid::deck::render [epsid::deck::template vth] [dict create \
        TITLE $title MODEL [epsid::kit::model_card $kit $corner] TEMP [epsid::kit::corner_temp $corner] \
        OPTIONS [epsid::deck::solver_options main] VDS [epsid::util::format_number [expr {$sign * $vds}] 9] \
        DEVICE $model LENGTH $length STOP [epsid::util::format_number [expr {$sign * $stop}] 9] \
        STEP [epsid::util::format_number [expr {$sign * $step}] 6] CURRENT [epsid::util::format_number $target 9]]]
    dict create deck $deck expect {threshold most} optional {threshold} label $title \
        w_eff $w_eff criterion $target stop $stop
}

# Threshold in volts of one sweep, or an error that says how far it got
proc epsid::vth::threshold {job result} {
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    set values [dict get $result values]
    if {![dict exists $values threshold]} {
        error [format "%s: the drain current never reaches the criterion %.4g nA (at most %.4g nA)" [dict get $job label] \
            [expr {[dict get $job criterion] * 1e9}] [expr {[dict get $values most] * 1e9}]]
    }
    dict get $values threshold
}

# Saturation and linear thresholds of each device, swept to the nominal
# supply, as {device entry-or-"" failure} triples. The runner's model card
# must be that of CORNER.
proc epsid::vth::measure {kit corner devices nominal {step ""}} {
    variable linear_vds
    if {$step eq ""} {
        set step $epsid::vth::step
    }
    set jobs {}
    set prepared {}
    foreach device $devices {
        if {[catch {
            list [job $kit $corner $device $nominal $nominal $step] [job $kit $corner $device $linear_vds $nominal $step]
        } pair]} {
            lappend prepared [list $device "" $pair]
            continue
        }
        lappend jobs {*}$pair
        lappend prepared [list $device $pair ""]
    }
    set results [epsid::runner::run vth $jobs]
    set found {}
    set position 0
    foreach item $prepared {
        lassign $item device pair failure
        if {$failure ne ""} {
            lappend found [list $device "" $failure]
            continue
        }
        lassign $pair saturation linear
        if {[catch {
            set entry [dict create model [lindex $device 0] type [lindex $device 1] length [lindex $device 2] \
                w_eff [dict get $saturation w_eff] criterion [dict get $saturation criterion] \
                saturation [threshold $saturation [lindex $results $position]] \
                linear [threshold $linear [lindex $results [expr {$position + 1}]]]]
        } message]} {
            lappend found [list $device "" $message]
        } else {
            lappend found [list $device $entry ""]
        }
        incr position 2
    }
    return $found
}

# SUPPLY LIST
# From the nominal voltage down in 50 mV steps to the first supply at least
# 50 mV below the larger threshold. NOMINAL is a supply text and LARGEST a
# threshold in volts; the list holds supply texts.
proc epsid::vth::supplies {nominal largest} {
    variable supply_step
    variable margin
    if {[catch {epsid::util::decimal $nominal} nominal]} {
        error "supply list: the nominal voltage $nominal"
    }
    if {![epsid::util::is_number $largest] || $largest <= 0} {
        error "supply list: the larger threshold is '$largest', not a positive number"
    }
    set top [expr {round($nominal * 1000)}]
    set limit [expr {$largest * 1000.0 - $margin}]
    set list {}
    for {set millivolts $top} {1} {incr millivolts -$supply_step} {
        if {$millivolts <= 0} {
            error "supply list: no supply above 0 V lies $margin mV below the threshold of [format %.4f $largest] V"
        }
        lappend list [epsid::util::decimal [format %.3f [expr {$millivolts / 1000.0}]]]
        if {$millivolts <= $limit} {
            return $list
        }
    }
}

# Sigma of the threshold shift in volts: 16% of the threshold read as one
# sigma, or as three
proc epsid::vth::sigma {threshold reading} {
    variable share
    switch -- $reading {
        one { expr {$share * $threshold} }
        three { expr {$share * $threshold / 3.0} }
        default { error "the 16% is read as one or three sigma, not '$reading'" }
    }
}

proc epsid::vth::largest {entries} {
    if {[llength $entries] == 0} {
        error "no threshold to take the larger of"
    }
    set most ""
    foreach entry $entries {
        set value [dict get $entry saturation]
        if {$most eq "" || $value > $most} {
            set most $value
        }
    }
    return $most
}

# Summary lines of the entries and their list
proc epsid::vth::describe {entries nominal} {
    set lines {}
    foreach entry $entries {
        set saturation [dict get $entry saturation]
        lappend lines [format "threshold %s L %s nm: %.1f mV at |V_DS| %s V, %.1f mV at 50 mV; sigma_t %.1f mV (16%% as one sigma), %.1f mV (as three)" \
            [dict get $entry model] [epsid::util::format_number [expr {[dict get $entry length] * 1e9}] 4] \
            [expr {$saturation * 1e3}] $nominal [expr {[dict get $entry linear] * 1e3}] \
            [expr {[sigma $saturation one] * 1e3}] [expr {[sigma $saturation three] * 1e3}]]
    }
    set largest [largest $entries]
    lappend lines "supplies: [join [supplies $nominal $largest] {, }] V (to at least 50 mV below [format %.1f [expr {$largest * 1e3}]] mV)"
    return $lines
}

# STORED FILE
# Problems as "FIELD: problem" texts. NOMINAL is the supply text that the
# sweeps took as |V_DS|.
proc epsid::vth::problems {thresholds supplies netlist nominal} {
    variable fields
    set found {}
    if {[catch {llength $thresholds}] || [llength $thresholds] == 0} {
        return [list "thresholds: not a list of devices"]
    }
    set seen {}
    set entries {}
    foreach entry $thresholds {
        if {![epsid::util::is_dict $entry] || [lsort [dict keys $entry]] ne [lsort $fields]} {
            lappend found "thresholds: an entry does not hold exactly [join $fields {, }]"
            continue
        }
        set name "thresholds: [dict get $entry model]"
        set bad 0
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $entry model]]} {
            lappend found "thresholds: '[dict get $entry model]' is not a model name"
            incr bad
        }
        if {[dict get $entry type] ni {n p}} {
            lappend found "$name type is '[dict get $entry type]', not n or p"
            incr bad
        }
        foreach field {length w_eff criterion saturation linear} {
            set value [dict get $entry $field]
            if {![epsid::util::is_number $value] || $value <= 0} {
                lappend found "$name $field is '$value', not a positive number"
                incr bad
            }
        }
        if {$bad} { continue }
        foreach field {saturation linear} {
            if {[dict get $entry $field] >= $nominal} {
                lappend found "$name $field threshold [dict get $entry $field] V is not below the nominal $nominal V of its sweep"
                incr bad
            }
        }
        set expected [criterion [dict get $entry w_eff] [dict get $entry length]]
        if {abs([dict get $entry criterion] - $expected) > 1e-9 * $expected} {
            lappend found "$name criterion [dict get $entry criterion] A is not 100 nA x W_eff / L = [epsid::util::format_number $expected 6] A"
            incr bad
        }
        set device [list [dict get $entry model] [dict get $entry type] [format %.6g [dict get $entry length]]]
        if {$device in $seen} {
            lappend found "$name L [dict get $entry length] is given twice"
            incr bad
        }
        lappend seen $device
        if {!$bad} {
            lappend entries $entry
        }
    }
    foreach device [devices $netlist] {
        if {$device ni $seen} {
            lappend found "thresholds: [lindex $device 0] L [lindex $device 2] of the netlist has none"
        }
    }
    foreach device $seen {
        if {$device ni [devices $netlist]} {
            lappend found "thresholds: [lindex $device 0] L [lindex $device 2] is no device of the netlist"
        }
    }
    if {[llength $found] > 0} {
        return $found
    }
    if {[catch {llength $supplies}]} {
        return [list "supplies: not a list"]
    }
    set expected [supplies $nominal [largest $entries]]
    set given [lmap supply $supplies {
        if {[catch {epsid::util::decimal $supply} canonical]} { set supply } else { set canonical }
    }]
    if {$given ne $expected} {
        lappend found "supplies: [join $given {, }] is not the list [join $expected {, }] of the thresholds"
    }
    return $found
}

proc epsid::vth::to_json {thresholds supplies made} {
    set entries [lmap entry $thresholds {
        epsid::util::json_object model [epsid::util::json_string [dict get $entry model]] \
            type [epsid::util::json_string [dict get $entry type]] \
            {*}[concat {*}[lmap field {length w_eff criterion saturation linear} {
                list $field [epsid::util::json_number [dict get $entry $field]]
            }]]
    }]
    epsid::util::json_object cell [epsid::util::json_string [dict get $made cell]] \
        corner [epsid::util::json_string [dict get $made corner]] \
        vdd [epsid::util::json_number [dict get $made vdd]] \
        thresholds [epsid::util::json_array $entries] \
        supplies [epsid::util::json_numbers $supplies]
}

proc epsid::vth::file_fields {text} {
    set data [json::json2dict $text]
    foreach name {cell corner vdd thresholds supplies} {
        if {![dict exists $data $name]} {
            error "vth file has no '$name'"
        }
    }
    dict create thresholds [dict get $data thresholds] supplies [dict get $data supplies] \
        made [dict create cell [dict get $data cell] corner [dict get $data corner] vdd [dict get $data vdd]]
}

proc epsid::vth::file_text {fields made} {
    to_json [dict get $fields thresholds] [dict get $fields supplies] $made
}

# The sweeps take the nominal supply as |V_DS|, whatever the run's supply
proc epsid::vth::file_problems {fields record settings} {
    problems [dict get $fields thresholds] [dict get $fields supplies] [dict get $record netlist] \
        [epsid::kit::nominal_voltage [dict get $settings kit]]
}

epsid::filekind::declare vth {
    file vth.json conditions nominal fields {thresholds supplies} read epsid::vth::file_fields
    write epsid::vth::file_text check epsid::vth::file_problems needs netlist
}
