source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::epsid_root tests sim.tcl]
package require epsid::vth

set base [file join $::epsid_root build test vth]
file delete -force $base
file mkdir $base
set rvt {{nmos_rvt n 2e-08} {pmos_rvt p 2e-08}}

# Thresholds as {device saturation linear} in volts
proc measured {step} {
    lmap item [epsid::vth::measure asap7 tt $::rvt 0.70 $step] {
        lassign $item device entry failure
        if {$failure ne ""} {
            error $failure
        }
        list $device [dict get $entry saturation] [dict get $entry linear]
    }
}

# THRESHOLD ROUTINE
test vth-finer-step {thresholds of both types at a step ten times finer lie within 1 mV} -body {
    lmap coarse [measured 1e-3] fine [measured 1e-4] {
        lassign $coarse device saturation linear
        lassign $fine - fineSaturation fineLinear
        list [lindex $device 0] [expr {abs($saturation - $fineSaturation) < 1e-3}] [expr {abs($linear - $fineLinear) < 1e-3}]
    }
} -result {{nmos_rvt 1 1} {pmos_rvt 1 1}}

# The criterion worked out from hfin and tfin of the TT card:
# 100 nA x (2 x 32 nm + 6.5 nm) / 20 nm = 352.5 nA
test vth-criterion-hand {the criterion of a one-fin rvt device is 352.5 nA} -body {
    set w_eff [epsid::vth::fin_width asap7 tt nmos_rvt n]
    list [format %.4g $w_eff] [format %.5g [epsid::vth::criterion $w_eff 2e-08]] \
        [format %.4g [epsid::vth::fin_width asap7 tt pmos_rvt p]]
} -result {7.05e-08 3.525e-07 7.05e-08}

# A second simulation of another kind: an operating point at each extracted
# threshold and its own drain voltage must draw the criterion current, within
# 2%. A saturation threshold put at 50 mV draws another current, so the
# check sees the two swapped, and a factor of two in the criterion.
proc operating_current {device vds vgs} {
    lassign $device model type length
    set sign [expr {$type eq "p" ? -1 : 1}]
    set deck [string cat "* operating point of $model at the extracted threshold\n" \
        ".include \"[epsid::kit::model_card asap7 tt]\"\n.temp 25\n.option [epsid::deck::solver_options main]\n" \
        "vdrain drain 0 [expr {$sign * $vds}]\nvgate gate 0 [expr {$sign * $vgs}]\n" \
        "N1 drain gate 0 0 $model L=$length nfin=1\n.control\nop\nlet current = abs(i(vdrain))\nprint current\n.endc\n.end\n"]
    set result [lindex [epsid::runner::run vth-check [list [dict create deck $deck expect current label "op of $model"]]] 0]
    dict get $result values current
}

test vth-operating-point {each threshold draws the criterion current at its drain voltage, and not at the other one} -body {
    lmap item [measured 1e-3] {
        lassign $item device saturation linear
        set target [epsid::vth::criterion [epsid::vth::fin_width asap7 tt {*}[lrange $device 0 1]] [lindex $device 2]]
        set atSaturation [operating_current $device 0.70 $saturation]
        set atLinear [operating_current $device 0.05 $linear]
        set swapped [operating_current $device 0.05 $saturation]
        list [expr {abs($atSaturation / $target - 1) < 0.02}] [expr {abs($atLinear / $target - 1) < 0.02}] \
            [expr {abs($swapped / $target - 1) > 0.2}] [expr {$linear > $saturation}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

# The nmos threshold lies near 0.2835 V. A sweep that stops just below it
# never reaches the criterion, and one just past it does.
proc sweep_to {stop} {
    set job [epsid::vth::job asap7 tt {nmos_rvt n 2e-08} 0.70 $stop 1e-3]
    epsid::vth::threshold $job [lindex [epsid::runner::run vth [list $job]] 0]
}

test vth-never-reaches {a sweep whose current never reaches the criterion fails and says how far it got} -body {
    list [catch {sweep_to 0.28} message] [string match {*never reaches the criterion 352.5 nA (at most *} $message] \
        [expr {abs([sweep_to 0.29] - [sweep_to 0.70]) < 1e-6}]
} -result {1 1 1}

test vth-failed-run {a sweep whose run fails gives its failure} -body {
    epsid::vth::threshold {label sweep} {failure "deck.sp: no measurement most"}
} -returnCodes error -result {deck.sp: no measurement most}

test vth-type-mismatch {a device whose card gives the other type fails} -body {
    epsid::vth::fin_width asap7 tt pmos_rvt n
} -returnCodes error -match glob -result {.model pmos_rvt has type = -1, which is not an n device}

test vth-measure-failure {a device that the card lacks is a failure of that device only} -body {
    set found [epsid::vth::measure asap7 tt {{nokit_nmos n 2e-08} {nmos_rvt n 2e-08}} 0.70]
    lmap item $found {
        lassign $item device entry failure
        list [lindex $device 0] [expr {$entry ne ""}] [string match {*has no .model nokit_nmos*} $failure]
    }
} -result {{nokit_nmos 0 1} {nmos_rvt 1 0}}

# MODEL CARD
test vth-card-parameters {parameters come from the named .model only, and a missing one fails} -body {
    list [epsid::kit::model_number asap7 tt nmos_rvt hfin] [epsid::kit::model_number asap7 tt pmos_rvt type] \
        [catch {epsid::kit::model_number asap7 tt nmos_rvt nokit_parameter} message] \
        [string match {*has no parameter nokit_parameter} $message]
} -result {3.2e-008 -1 1 1}

# A card of a made-up root: parameters of the named .model only, over
# continuation lines and comments; a garbled value and a model the card lacks
# fail
test vth-card-garbled {a parameter that is not a number, or a .model the card lacks, fails} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set root [file join $::base nokit-root]
    epsid::util::write_file [file join $root asap7 models ngspice 7nm_FF.pm] [join {
        "* made-up card"
        ".model nokit_nmos bsimcmg_va type = 1"
        "*  comment inside the model"
        "+hfin = 3.2e-008   tfin = abc"
        ".model nokit_pmos bsimcmg_va type = -1"
        "+hfin = 4e-008   tfin = 7e-009"
    } \n]
    set ::env(PDK_ROOT) $root
    try {
        list [epsid::kit::model_number asap7 ff nokit_nmos hfin] [epsid::kit::model_number asap7 ff nokit_pmos hfin] \
            [catch {epsid::kit::model_number asap7 ff nokit_nmos tfin} garbled] [string match {*gives tfin as 'abc', not a number} $garbled] \
            [catch {epsid::kit::model_number asap7 ff nokit_lvt hfin} absent] [string match {*has no .model nokit_lvt} $absent]
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
    }
} -result {3.2e-008 4e-008 1 1 1 1}

# DEVICES OF A CELL
test vth-devices {INVx1 uses one rvt device of each type, at 20 nm} -body {
    epsid::vth::devices [dict get [sim::context INVx1_ASAP7_75t_R] netlist]
} -result {{nmos_rvt n 2e-08} {pmos_rvt p 2e-08}}

test vth-devices-length {a device without a positive length fails} -body {
    epsid::vth::devices {devices {{name M0 model nmos_rvt type n l abc}}}
} -returnCodes error -result {device M0 has the length 'abc'}

# SUPPLY LIST
test vth-supplies-trial {thresholds of 0.2835 V give the eleven supplies from 0.70 to 0.20 V} -body {
    epsid::vth::supplies 0.70 0.2835
} -result {0.70 0.65 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25 0.20}

test vth-supplies-around {the larger threshold just below and just above 0.25 V gives lists that end 50 mV apart} -body {
    list [lindex [epsid::vth::supplies 0.70 0.2499] end] [lindex [epsid::vth::supplies 0.70 0.25] end] \
        [lindex [epsid::vth::supplies 0.70 0.2501] end]
} -result {0.15 0.20 0.20}

test vth-supplies-one {a threshold 50 mV over the nominal voltage gives it alone, and one just under gives two} -body {
    list [epsid::vth::supplies 0.70 0.75] [epsid::vth::supplies 0.70 0.7499]
} -result {0.70 {0.70 0.65}}

foreach {name nominal largest message} {
    zero      0.70 0.03  {supply list: no supply above 0 V lies 50 mV below the threshold of 0.0300 V}
    nominal   0.7.0 0.28 {supply list: the nominal voltage '0.7.0' is not a plain decimal number}
    threshold 0.70 abc   {supply list: the larger threshold is 'abc', not a positive number}
    negative  0.70 -0.3  {supply list: the larger threshold is '-0.3', not a positive number}
} {
    test vth-supplies-$name "a supply list with a bad $name fails" -body {
        epsid::vth::supplies $nominal $largest
    } -returnCodes error -result $message
}

test vth-largest {the larger of two thresholds, in both orders} -body {
    list [epsid::vth::largest {{saturation 0.27} {saturation 0.28}}] [epsid::vth::largest {{saturation 0.28} {saturation 0.27}}] \
        [catch {epsid::vth::largest {}}]
} -result {0.28 0.28 1}

# SIGMA
# Worked out: 16% of 283.5 mV is 45.36 mV, and a third of it 15.12 mV
test vth-sigma {16% read as one sigma and as three} -body {
    list [format %.2f [expr {[epsid::vth::sigma 0.2835 one] * 1e3}]] \
        [format %.2f [expr {[epsid::vth::sigma 0.2835 three] * 1e3}]] [catch {epsid::vth::sigma 0.2835 two}]
} -result {45.36 15.12 1}

# NOMINAL VOLTAGE OF A HEADER
proc header {name text} {
    set path [file join $::base $name.lib]
    epsid::util::write_file $path "library (nokit_seq) {\n  time_unit : \"1ps\" ;\n$text\n  cell (nokit_cell) {\n  }\n}\n"
    return $path
}

test vth-header-good {nom_voltage of a header, to the millivolt} -body {
    list [epsid::kit::header_voltage [header good "  nom_voltage : 0.7;"]] \
        [epsid::kit::header_voltage [header twice-same "  nom_voltage : 0.700 ;\n  nom_voltage : 0.70;"]]
} -result {0.70 0.70}

foreach {name text message} {
    absent    {  nom_temperature : 25;}               {no nom_voltage in the header of *}
    garbled   {  nom_voltage : 0.7.0;}                {nom_voltage '0.7.0' in the header of * is not a supply in volts}
    word      {  nom_voltage : seven;}                {nom_voltage 'seven' in the header of * is not a supply in volts}
    zero      {  nom_voltage : 0;}                    {nom_voltage '0' in the header of * is not a supply in volts}
    two       "  nom_voltage : 0.7;\n  nom_voltage : 0.8;" {the header of * gives nom_voltage as 0.70 and 0.80}
} {
    test vth-header-$name "a header with nom_voltage $name fails" -body {
        epsid::kit::header_voltage [header $name $text]
    } -returnCodes error -match glob -result $message
}

# STORED FILE CHECK
set inverter [dict get [sim::context INVx1_ASAP7_75t_R] netlist]
proc good_entries {} {
    list [dict create model nmos_rvt type n length 2e-08 w_eff 7.05e-08 criterion 3.525e-07 saturation 0.2835 linear 0.3016] \
        [dict create model pmos_rvt type p length 2e-08 w_eff 7.05e-08 criterion 3.525e-07 saturation 0.2722 linear 0.2997]
}
set trial {0.70 0.65 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25 0.20}

test vth-check-good {a file as the stage writes it has no problem} -body {
    epsid::vth::problems [good_entries] $trial $inverter 0.70
} -result {}

test vth-check-just-below {a threshold a millivolt below the nominal voltage passes the check} -body {
    set entries [good_entries]
    lset entries 0 [dict replace [lindex $entries 0] saturation 0.699]
    epsid::vth::problems $entries {0.70 0.65 0.60} $inverter 0.70
} -result {}

# The stored criterion may differ from 100 nA x W_eff / L by rounding only
test vth-check-criterion-limit {a criterion 0.5e-9 off its value passes and one 2e-9 off fails} -body {
    set results {}
    foreach share {5e-10 2e-9 -2e-9} {
        set entries [good_entries]
        lset entries 0 [dict replace [lindex $entries 0] criterion [expr {3.525e-07 * (1 + $share)}]]
        lappend results [llength [epsid::vth::problems $entries $trial $inverter 0.70]]
    }
    return $results
} -result {0 1 1}

foreach {name script expected} {
    at-nominal  {lset entries 0 [dict replace [lindex $entries 0] saturation 0.70]; set supplies 0.70}
                {*nmos_rvt saturation threshold 0.70 V is not below the nominal 0.70 V*}
    type        {lset entries 1 [dict replace [lindex $entries 1] type x]} {*pmos_rvt type is 'x', not n or p*}
    number      {lset entries 0 [dict replace [lindex $entries 0] linear 1e999]} {*nmos_rvt linear is '1e999', not a positive number*}
    criterion   {lset entries 0 [dict replace [lindex $entries 0] criterion 3.52501e-07]} {*criterion 3.52501e-07 A is not 100 nA x W_eff / L*}
    name        {lset entries 0 [dict replace [lindex $entries 0] model {nmos rvt}]} {*'nmos rvt' is not a model name*}
    fields      {lset entries 0 [dict remove [lindex $entries 0] linear]} {*an entry does not hold exactly*}
    missing     {set entries [lrange $entries 0 0]} {*pmos_rvt L 2e-08 of the netlist has none*}
    extra       {lappend entries [dict replace [lindex $entries 0] model nmos_lvt]} {*nmos_lvt L 2e-08 is no device of the netlist*}
    twice       {lappend entries [lindex $entries 0]} {*nmos_rvt L 2e-08 is given twice*}
    supplies    {set supplies [lrange $supplies 0 end-1]} {*supplies: 0.70, * 0.25 is not the list 0.70, * 0.20 of the thresholds*}
    not-list    {set entries "\{"} {thresholds: not a list of devices}
} {
    test vth-check-$name "a vth file with a bad $name fails its check" -body {
        set entries [good_entries]
        set supplies $trial
        eval $script
        join [epsid::vth::problems $entries $supplies $inverter 0.70] "; "
    } -match glob -result $expected
}

# STAGE
test vth-stage {bin/epsid vth prints thresholds, both sigmas and the list, and writes a file that loads} -body {
    set out [file join $base stage]
    file mkdir $out
    file link -symbolic [file join $out cache] [file join $::epsid_root build cache]
    set first [lindex [epsid netlist --cells INVx1_ASAP7_75t_R --out $out] 0]
    lassign [epsid vth --cells INVx1_ASAP7_75t_R --jobs 2 --out $out] status output
    set settings [dict create kit asap7 corner tt vdd 0.40 out $out]
    set record [epsid::flow::load $settings INVx1_ASAP7_75t_R {netlist vth}]
    list $first $status [regexp {threshold nmos_rvt L 20 nm: 28\d\.\d mV at \|V_DS\| 0.70 V, \d+\.\d mV at 50 mV; sigma_t 4\d\.\d mV \(16% as one sigma\), 1\d\.\d mV \(as three\)} $output] \
        [string match {*supplies: 0.70, 0.65, 0.60, *, 0.20 V (to at least 50 mV below 283.* mV)*} $output] \
        [dict get $record miss] [llength [dict get $record thresholds]]
} -result {0 0 1 1 {} 2}

test vth-stage-garbled {a stored vth file that fails its check leaves the cell out when it is read} -body {
    set out [file join $base stage]
    set path [file join $out cells INVx1_ASAP7_75t_R vth.json]
    set text [epsid::util::read_file $path]
    epsid::util::write_file $path [string map {"\"supplies\"   : \[0.70," "\"supplies\"   : \[0.75,"} $text]
    set record [epsid::flow::load [dict create kit asap7 corner tt vdd 0.70 out $out] INVx1_ASAP7_75t_R {netlist vth}]
    epsid::util::write_file $path $text
    string match {*cannot read the vth file of INVx1_ASAP7_75t_R*supplies: 0.75, 0.65*} [dict get $record miss]
} -result 1

test vth-stage-other-supply {a vth file records TT and the nominal voltage whatever the run's supply} -body {
    set out [file join $base stage]
    set data [json::json2dict [epsid::util::read_file [file join $out cells INVx1_ASAP7_75t_R vth.json]]]
    list [dict get $data corner] [dict get $data vdd]
} -result {tt 0.70}

cleanupTests
