package provide epsid::interp 0.1

namespace eval epsid::interp {}

# Interval of a sorted axis holding value: index of its lower end
proc epsid::interp::interval {axis value extrapolate} {
    set count [llength $axis]
    if {$count < 2} {
        error "axis needs two values at least"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $axis $index] <= [lindex $axis [expr {$index - 1}]]} {
            error "axis is not increasing: $axis"
        }
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        if {!$extrapolate} {
            error "value $value lies outside the axis [lindex $axis 0] to [lindex $axis end]"
        }
        return [expr {$value < [lindex $axis 0] ? 0 : $count - 2}]
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis [expr {$index + 1}]]} {
            return $index
        }
    }
    return [expr {$count - 2}]
}

# Bilinear interpolation; rows follow index_1 (x), columns index_2 (y)
proc epsid::interp::bilinear {xs ys table x y {extrapolate 0}} {
    if {[llength $table] != [llength $xs]} {
        error "table has [llength $table] rows for [llength $xs] index_1 values"
    }
    foreach row $table {
        if {[llength $row] != [llength $ys]} {
            error "table row has [llength $row] values for [llength $ys] index_2 values"
        }
    }
    set i [interval $xs $x $extrapolate]
    set j [interval $ys $y $extrapolate]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $table $i $j]
    set f01 [lindex $table $i [expr {$j + 1}]]
    set f10 [lindex $table [expr {$i + 1}] $j]
    set f11 [lindex $table [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}
}
