source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::libread

configure -tmpdir [file join /tmp epsid-libread-[pid]]

set demoPath [file join $::epsid_root tests cases libread_demo.lib]
set demo [epsid::libread::parse_file $demoPath]

# LIBRARY
test libread-library-1 {library name, simple and complex attributes} -body {
    list [epsid::libread::library_name $demo] \
        [epsid::libread::attribute $demo nom_voltage] \
        [epsid::libread::attribute $demo time_unit] \
        [epsid::libread::complex $demo capacitive_load_unit] \
        [epsid::libread::complex $demo voltage_map]
} -result {demo_lib 0.7 1ps {{1 ff}} {{VDD 0.7} {VSS 0}}}

test libread-library-2 {cells in file order} -body {
    epsid::libread::cells $demo
} -result {INVx1_demo DLATCH_demo DFF_demo}

test libread-group-1 {nested groups and a continued values table} -body {
    set pin [epsid::libread::pin [epsid::libread::cell $demo INVx1_demo] Y]
    set table [lindex [epsid::libread::groups [lindex [epsid::libread::groups $pin timing] 0] cell_rise] 0]
    list [epsid::libread::node_args $table] [epsid::libread::complex $table values] \
        [epsid::libread::complex $table index_1]
} -result {delay_2x2 {{{1.0, 2.0} {3.0, 4.0}}} {{{5, 10}}}}

test libread-group-2 {attribute ended by a line end} -body {
    epsid::libread::attribute [epsid::libread::cell $demo DLATCH_demo] area
} -result 0.3

# PINS AND TIMING
test libread-pin-1 {pin direction, function and clock flag} -body {
    set cell [epsid::libread::cell $demo DLATCH_demo]
    lmap name [epsid::libread::pins $cell] {
        set pin [epsid::libread::pin $cell $name]
        list $name [epsid::libread::attribute $pin direction] [epsid::libread::attribute $pin function] \
            [epsid::libread::attribute $pin clock false]
    }
} -result {{CLK input {} true} {D input {} false} {Q output IQ false}}

test libread-pin-2 {one pin group naming two pins} -body {
    set cell [epsid::libread::cell $demo DFF_demo]
    list [epsid::libread::pins $cell] [epsid::libread::attribute [epsid::libread::pin $cell CLK2] clock]
} -result {{CLK CLK2 D QN} true}

test libread-timing-1 {timing type defaults to combinational, absent sense is empty} -body {
    set cell [epsid::libread::cell $demo DLATCH_demo]
    set result {}
    foreach name {D Q} {
        foreach group [epsid::libread::timing [epsid::libread::pin $cell $name]] {
            lappend result [dict remove $group node]
        }
    }
    set result
} -result {{related_pin CLK timing_type setup_falling timing_sense {} when {}} {related_pin D timing_type combinational timing_sense positive_unate when CLK} {related_pin CLK timing_type rising_edge timing_sense non_unate when {}}}

test libread-cell-1 {missing cell} -body {
    epsid::libread::cell $demo NOPE
} -returnCodes error -result {cell 'NOPE' not found in library 'demo_lib'}

# SELECTED CELLS
test libread-cells-1 {only the named cells are kept} -body {
    set tree [epsid::libread::parse_file $demoPath -cells {DFF_demo INVx1_demo}]
    list [epsid::libread::cells $tree] [llength [epsid::libread::groups $tree lu_table_template]]
} -result {{INVx1_demo DFF_demo} 1}

test libread-cells-2 {selected cell equals the same cell of a full parse} -body {
    set tree [epsid::libread::parse_file $demoPath -cells DLATCH_demo]
    expr {[epsid::libread::cell $tree DLATCH_demo] eq [epsid::libread::cell $demo DLATCH_demo]}
} -result 1

test libread-cells-3 {skipping respects braces in strings and comments} -body {
    set tree [epsid::libread::parse_file $demoPath -cells NONE]
    list [epsid::libread::cells $tree] [epsid::libread::attribute $tree delay_model]
} -result {{} table_lookup}

# FILES
test libread-file-1 {gzip-compressed file} -setup {
    set path [makeFile {} demo.lib]
    file copy -force $demoPath $path
    exec gzip -f $path
} -body {
    epsid::libread::cells [epsid::libread::parse_file $path.gz]
} -cleanup {
    file delete -force $path.gz
} -result {INVx1_demo DLATCH_demo DFF_demo}

test libread-file-2 {unreadable file} -body {
    epsid::libread::parse_file /nonexistent/none.lib
} -returnCodes error -result {cannot read Liberty file /nonexistent/none.lib}

test libread-file-3 {corrupt gzip file} -setup {
    set path [makeFile {not gzip data} broken.lib.gz]
} -body {
    epsid::libread::parse_file $path
} -cleanup {
    removeFile broken.lib.gz
} -returnCodes error -match glob -result {cannot decompress Liberty file *}

# GARBLED TEXT
# Each edit of the base text must fail on its line

set base {library (demo) {
  cell (A) {
    area : 1;
    pin (Y) {
      direction : output;
    }
  }
}
}

proc edit {from to} {
    string map [list $from $to] $::base
}

foreach {name text line message} [list \
    missing-close [string range $base 0 end-2] 8 \
        {*group 'library (demo)' opened on line 1 is not closed} \
    extra-close "$base\}\n" 9 {*'\}' without an open group} \
    missing-open [edit "pin (Y) \{" "pin (Y)"] 8 {*'\}' without an open group} \
    simple-semicolon [edit "area : 1;" "area : 1 direction : input;"] 3 \
        {*missing ';' after attribute 'area'*} \
    complex-semicolon [edit "area : 1;" "index_1 (\"1, 2\") area : 1;"] 3 \
        {*missing ';' after 'index_1 (1, 2)'*} \
    truncated [string range $base 0 [string first outp $base]+3] 5 \
        {*unexpected end of text in attribute 'direction'} \
    string [edit "output;" "\"output;"] 5 {*unterminated string} \
    comment [edit "area : 1;" "area : 1; /* area"] 3 {*unterminated comment} \
    no-value [edit "area : 1;" "area : ;"] 3 {*attribute 'area' has no value} \
    no-name [edit "area : 1;" ": 1;"] 3 {*expected an attribute or group name, found ':'} \
    argument [edit "pin (Y)" "pin (Y; Z)"] 4 {*';' in the arguments of 'pin'} \
] {
    test libread-garbled-$name "garbled Liberty: $name" -body {
        epsid::libread::parse $text
    } -returnCodes error -match glob -result "Liberty text line $line: $message"
}

test libread-garbled-outside {attribute outside any group} -body {
    epsid::libread::parse "area : 1;\n$base"
} -returnCodes error -result {Liberty text line 1: attribute 'area' outside any group}

test libread-garbled-empty {no group at all} -body {
    epsid::libread::parse "/* nothing */\n"
} -returnCodes error -result {Liberty text line 2: no Liberty group found}

test libread-garbled-after {text after the library} -body {
    epsid::libread::parse "$base\nlibrary (again) \{\n\}\n"
} -returnCodes error -result {Liberty text line 10: text after the end of the library group}

test libread-garbled-skipped {unclosed cell while skipping} -body {
    epsid::libread::parse [string range $base 0 end-6] -cells NONE
} -returnCodes error -match glob -result {Liberty text line 7: *opened on line 2 is not closed}

test libread-garbled-file {file name in the message} -setup {
    set path [makeFile [string map [list "area : 1;" "area : 1 2 \{"] $base] garbled.lib]
} -body {
    epsid::libread::parse_file $path
} -cleanup {
    removeFile garbled.lib
} -returnCodes error -match glob -result {*garbled.lib line 3: missing ';' after attribute 'area'*}

cleanupTests
file delete -force [temporaryDirectory]
