set path $::env(EPSID_LIB)
set library $::env(EPSID_LIBRARY)
set cells $::env(EPSID_CELLS)

read_liberty $path

if {[llength [get_libs -quiet $library]] == 0} {
    puts "Error: no library $library in $path"
    exit 1
}

set missing {}
foreach cell $cells {
    if {[llength [get_lib_cells -quiet $library/$cell]] == 0} {
        lappend missing $cell
    }
}
if {[llength $missing] > 0} {
    puts "Error: $library lacks [join $missing {, }]"
    exit 1
}

puts "sta_read: $library holds all [llength $cells] cells"
