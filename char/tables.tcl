namespace eval tables {}

# the span of an ascending index that holds a value, the last span for the last value
proc tables::span {index value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$what $value is outside the table's [lindex $index 0] to [lindex $index end]"
    }
    set last [expr {[llength $index] - 2}]
    for {set at 0} {$at < $last} {incr at} {
        if {$value <= [lindex $index $at+1]} break
    }
    return $at
}

# bilinear value of a table with a row for each slew and a column for each load, given as a flat list by rows
proc tables::interpolate {slews loads values slew load} {
    if {[llength $slews] < 2 || [llength $loads] < 2 || [llength $values] != [llength $slews] * [llength $loads]} {
        error "a table of [llength $values] values for [llength $slews] slews and [llength $loads] loads"
    }
    set row [span $slews $slew slew]
    set column [span $loads $load load]

    set low [lindex $slews $row]
    set slew_fraction [expr {($slew - $low) / ([lindex $slews $row+1] - $low)}]
    set low [lindex $loads $column]
    set load_fraction [expr {($load - $low) / ([lindex $loads $column+1] - $low)}]

    set first [expr {$row * [llength $loads] + $column}]
    set next [expr {$first + [llength $loads]}]
    set low_slew [expr {(1 - $load_fraction) * [lindex $values $first] + $load_fraction * [lindex $values $first+1]}]
    set high_slew [expr {(1 - $load_fraction) * [lindex $values $next] + $load_fraction * [lindex $values $next+1]}]
    return [expr {(1 - $slew_fraction) * $low_slew + $slew_fraction * $high_slew}]
}
