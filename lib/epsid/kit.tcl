package require epsid::util
package provide epsid::kit 0.1

namespace eval epsid::kit {
    variable known {asap7}
    variable models {}                  ;# model card path -> its .model names
    variable parameters {}              ;# {model card path, model} -> its parameters
    variable corners {
        tt {model TT temp 25}
        ff {model FF temp 0}
        ss {model SS temp 100}
    }
}

# The kit root must not hold a character that ngspice cannot read in the
# paths of the OSDI model and the model card
proc epsid::kit::pdk_root {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [epsid::util::absolute $::env(PDK_ROOT)]
    }
    set character [path_character $root]
    if {$character ne ""} {
        error "PDK_ROOT holds $character ($root), which ngspice cannot read in a file path"
    }
    return $root
}

# SPICE PATHS
# ngspice 45 reads the OSDI path of .spiceinit in single quotes and the model
# card of .include in double quotes. Tried with the kit linked into folders of
# other names: a space, a tab, \ and the other punctuation work, but osdi fails
# on ' $ ` { } (it expands $ and runs ` through sh even inside the quotes) and
# .include fails on ". A line break would end the line.
proc epsid::kit::path_character {path} {
    if {![regexp {['"$`{}\n\r]} $path character]} {
        return ""
    }
    switch -- $character {
        \n { return "a line break" }
        \r { return "a carriage return" }
    }
    return "the character $character"
}

proc epsid::kit::flow_home {} {
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        return [epsid::util::absolute $::env(FLOW_HOME)]
    }
    return /opt/orfs/flow
}

proc epsid::kit::check {kit} {
    variable known
    if {$kit ni $known} {
        error "unknown kit '$kit': EPSID characterises [join $known {, }] only"
    }
    pdk_root
    return
}

proc epsid::kit::need {path what} {
    if {![file readable $path]} {
        error "$what not found: $path"
    }
    return $path
}

proc epsid::kit::netlist {kit {flavour R}} {
    check $kit
    need [file join [pdk_root] asap7 netlist asap7sc7p5t_28_$flavour.sp] "cell netlist"
}

proc epsid::kit::model_card {kit corner} {
    variable corners
    check $kit
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    set model [dict get $corners $corner model]
    need [file join [pdk_root] asap7 models ngspice 7nm_$model.pm] "model card"
}

# Names of the .model lines of the corner's model card, read once a card
proc epsid::kit::device_models {kit corner} {
    variable models
    set path [model_card $kit $corner]
    if {![dict exists $models $path]} {
        set names {}
        foreach {line name} [regexp -all -inline -line -nocase {^[ \t]*\.model[ \t]+([^ \t\r]+)} [epsid::util::read_file $path]] {
            lappend names $name
        }
        if {[llength $names] == 0} {
            error "model card $path defines no .model"
        }
        dict set models $path $names
    }
    dict get $models $path
}

# Parameters of one .model of the corner's model card, names in lower case,
# read once a card and model
proc epsid::kit::model_parameters {kit corner model} {
    variable parameters
    set path [model_card $kit $corner]
    set key [list $path [string tolower $model]]
    if {![dict exists $parameters $key]} {
        set found ""
        set inside 0
        foreach line [split [epsid::util::read_file $path] \n] {
            if {[regexp -nocase {^[ \t]*\.model[ \t]+([^ \t\r]+)[ \t]+[^ \t\r]+(.*)$} $line -> name rest]} {
                if {$inside} {
                    break
                }
                set inside [expr {[string tolower $name] eq [lindex $key 1]}]
                set line $rest
            } elseif {$inside && [regexp {^[ \t]*\+(.*)$} $line -> rest]} {
                set line $rest
            } elseif {$inside && [string trim $line] ne "" && ![regexp {^[ \t]*\*} $line]} {
                break
            } else {
                continue
            }
            if {$inside} {
                append found " " $line
            }
        }
        if {$found eq ""} {
            error "model card $path has no .model $model"
        }
        set values {}
        foreach {all name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s=]+)} $found] {
            dict set values [string tolower $name] $value
        }
        dict set parameters $key $values
    }
    dict get $parameters $key
}

# One parameter of a model, a finite number
proc epsid::kit::model_number {kit corner model name} {
    set values [model_parameters $kit $corner $model]
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error ".model $model of [model_card $kit $corner] has no parameter $name"
    }
    set value [dict get $values $name]
    if {![epsid::util::is_number $value]} {
        error ".model $model of [model_card $kit $corner] gives $name as '$value', not a number"
    }
    return $value
}

proc epsid::kit::osdi {kit} {
    check $kit
    need [file join [pdk_root] asap7 models osdi bsimcmg.osdi] "OSDI model"
}

# Reference delay devices
proc epsid::kit::reference_devices {kit} {
    check $kit
    list nmos_rvt pmos_rvt 2e-08
}

proc epsid::kit::corner_names {} {
    variable corners
    dict keys $corners
}

proc epsid::kit::corner_temp {corner} {
    variable corners
    dict get $corners $corner temp
}

# Shipped sequential Liberty
proc epsid::kit::seq_liberty {kit corner} {
    check $kit
    set model [string toupper $corner]
    need [file join [flow_home] platforms asap7 lib NLDM asap7sc7p5t_SEQ_RVT_${model}_nldm_220123.lib] \
        "kit Liberty"
}

# For the arc-set comparison only
proc epsid::kit::shipped_liberties {kit corner} {
    check $kit
    set model [string toupper $corner]
    set dir [file join [flow_home] platforms asap7 lib NLDM]
    set files [list [seq_liberty $kit $corner]]
    foreach group {INVBUF SIMPLE AO OA} {
        set found [lsort [glob -nocomplain -directory $dir asap7sc7p5t_${group}_RVT_${model}_nldm_*.lib*]]
        if {[llength $found] == 0} {
            error "kit Liberty for $group at $corner not found in $dir"
        }
        lappend files [lindex $found 0]
    }
    return $files
}

proc epsid::kit::nominal_voltage {kit} {
    header_voltage [seq_liberty $kit tt]
}

# The one nom_voltage of a Liberty header, in volts to the millivolt
proc epsid::kit::header_voltage {path} {
    set channel [open $path r]
    set head [read $channel 20000]
    close $channel
    set values {}
    foreach {all value} [regexp -all -inline {nom_voltage\s*:\s*([^;\n]*);} $head] {
        set value [string trim $value]
        if {[catch {epsid::util::decimal $value} canonical] || $canonical <= 0} {
            error "nom_voltage '$value' in the header of $path is not a supply in volts"
        }
        if {$canonical ni $values} {
            lappend values $canonical
        }
    }
    if {[llength $values] == 0} {
        error "no nom_voltage in the header of $path"
    }
    if {[llength $values] > 1} {
        error "the header of $path gives nom_voltage as [join $values { and }]"
    }
    lindex $values 0
}
