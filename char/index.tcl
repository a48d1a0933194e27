namespace eval table_index {
    # the kit's sg13g2_stdcell index for single-drive cells: input slew (ns) and load (pF)
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable size 7

    # the fourth slew and the fourth load, where single figures such as pin charge are read
    variable middle 3
}

proc table_index::check {values what} {
    variable size
    if {[llength $values] != $size} {
        error "$what index has [llength $values] values, expected $size"
    }
    set previous ""
    foreach value $values {
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || ![string is double -strict $value] || $value <= 0} {
            error "$what index value '$value' is not a number above zero"
        }
        if {$previous ne "" && $value <= $previous} {
            error "$what index is out of order at $previous, $value"
        }
        set previous $value
    }
    return $values
}

# table points are numbered row by row, a row to a slew
proc table_index::point {row column} {
    variable size
    return [expr {$row * $size + $column}]
}

proc table_index::points {} {
    variable size
    return [expr {$size * $size}]
}

proc table_index::middle_point {} {
    variable middle
    return [point $middle $middle]
}

# the slew and load of a point, or nothing for a number past the table
proc table_index::at {point} {
    variable slews
    variable loads
    variable size
    if {![string is integer -strict $point] || $point < 0 || $point >= [points]} {
        return {}
    }
    return [list [lindex $slews [expr {$point / $size}]] [lindex $loads [expr {$point % $size}]]]
}

table_index::check $table_index::slews slew
table_index::check $table_index::loads load
