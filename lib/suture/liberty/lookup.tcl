namespace eval ::suture::liberty {}

# TABLE CHECKS
# A decimal number only: Tcl would also take Inf, NaN, hexadecimal and padded text.
proc ::suture::liberty::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {![catch {expr {abs(double($text)) < Inf}} finite] && $finite}]
}

proc ::suture::liberty::check_index {name index} {
    if {[llength $index] == 0} {
        error "$name is empty"
    }
    set previous {}
    foreach value $index {
        if {![is_number $value]} {
            error "$name holds \"$value\", not a number"
        }
        if {$previous ne {} && $value <= $previous} {
            error "$name does not increase: $value after $previous"
        }
        set previous $value
    }
}

proc ::suture::liberty::check_table {index_1 index_2 rows} {
    check_index index_1 $index_1
    check_index index_2 $index_2
    if {[llength $rows] != [llength $index_1]} {
        error "table has [llength $rows] rows for [llength $index_1] points of index_1"
    }
    set row_number 0
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "table row $row_number has [llength $row] values for [llength $index_2] points of index_2"
        }
        foreach value $row {
            if {![is_number $value]} {
                error "table row $row_number holds \"$value\", not a number"
            }
        }
        incr row_number
    }
}

# AXIS POSITION
# OpenSTA picks the interval that holds the point and, outside the axis, the first or the last
# interval, so a point off the grid is extrapolated along that interval's slope.
proc ::suture::liberty::axis_position {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} {
        return {0 0.0}
    }
    set lower 0
    if {$value >= [lindex $index $last]} {
        set lower [expr {$last - 1}]
    } elseif {$value > [lindex $index 0]} {
        while {[lindex $index [expr {$lower + 1}]] <= $value} {
            incr lower
        }
    }
    set low [lindex $index $lower]
    set high [lindex $index [expr {$lower + 1}]]
    return [list $lower [expr {($value - $low) / double($high - $low)}]]
}

# LOOKUP
proc ::suture::liberty::table_lookup_1d {index values x} {
    check_index index_1 $index
    if {[llength $values] != [llength $index]} {
        error "table has [llength $values] values for [llength $index] points of index_1"
    }
    foreach value [list {*}$values $x] {
        if {![is_number $value]} {
            error "table lookup: \"$value\" is not a number"
        }
    }
    lassign [axis_position $index $x] lower fraction
    if {[llength $index] == 1} {
        return [expr {double([lindex $values 0])}]
    }
    set low [lindex $values $lower]
    set high [lindex $values [expr {$lower + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# A single-point axis makes the table constant along that axis, as in OpenSTA.
proc ::suture::liberty::table_lookup {index_1 index_2 rows x y} {
    check_table $index_1 $index_2 $rows
    foreach value [list $x $y] {
        if {![is_number $value]} {
            error "table lookup: \"$value\" is not a number"
        }
    }
    if {[llength $index_1] == 1} {
        return [table_lookup_1d $index_2 [lindex $rows 0] $y]
    }
    if {[llength $index_2] == 1} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row 0]
        }
        return [table_lookup_1d $index_1 $column $x]
    }
    lassign [axis_position $index_1 $x] i dx
    lassign [axis_position $index_2 $y] j dy
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $v00 + $dx * (1.0 - $dy) * $v10
        + $dx * $dy * $v11 + (1.0 - $dx) * $dy * $v01}]
}
