source [file join [file dirname [file normalize [info script]]] common.tcl]
package require epsid::interp

# f = 1 + 2x + 3y + 0.5xy on x {0 1 3} and y {0 2 4}, with 2 added at the
# corner (3, 4). Inside the last cell the value is f + 2uv, elsewhere f.
set xs {0 1 3}
set ys {0 2 4}
set table {{1 7 13} {3 10 17} {7 16 27}}

proc at {x y {extrapolate 0}} {
    format %.6g [epsid::interp::bilinear $::xs $::ys $::table $x $y $extrapolate]
}

# Inside the table

test interp-inside-1 {off the grid in both axes in the first cell} -body {
    at 0.25 0.5
} -result 3.0625

test interp-inside-2 {off the grid in the last interval of both axes} -body {
    at 2 3.5
} -result 19.75

test interp-inside-3 {exactly on grid points, including the last corner} -body {
    list [at 1 2] [at 0 4] [at 3 4]
} -result {10 13 27}

test interp-inside-4 {on an inner grid line and on the outer edge} -body {
    list [at 1 3] [at 2 4] [at 3 1]
} -result {13.5 22 11.5}

# Outside the table

test interp-outside-1 {beyond the last x value} -body {
    at 3.5 3
} -returnCodes error -match glob -result {value 3.5 lies outside the axis 0 to 3}

test interp-outside-2 {below the first y value} -body {
    at 1 -0.5
} -returnCodes error -match glob -result {value -0.5 lies outside the axis 0 to 4}

test interp-outside-3 {extrapolation follows the last cell} -body {
    list [at 4 5 1] [at 2 5 1]
} -result {38.5 26.5}

# Malformed tables

test interp-bad-1 {an axis with a repeated value} -body {
    epsid::interp::bilinear {0 1 1} $ys $table 0.5 1
} -returnCodes error -match glob -result {axis is not increasing*}

test interp-bad-2 {a decreasing axis} -body {
    epsid::interp::bilinear $xs {0 4 2} $table 0.5 1
} -returnCodes error -match glob -result {axis is not increasing*}

test interp-bad-3 {a row of the wrong length} -body {
    epsid::interp::bilinear $xs $ys {{1 7 13} {3 10} {7 16 27}} 0.5 1
} -returnCodes error -match glob -result {table row has 2 values for 3 index_2 values}

cleanupTests
