# output functions from the next records

proc liberty::state {level} {
    return [dict get {0 L 1 H Z X X X} $level]
}

proc liberty::behaviour {path table} {
    variable internal_node
    set cell [dict get $table cell]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set next [dict get $table next]
    set vectors [charfiles::vectors [llength $inputs]]
    set befores [charfiles::vectors [llength $outputs]]

    # levels after, one per output state before
    set sequential 0
    set afters {}
    foreach vector $vectors {
        for {set index 0} {$index < [llength $outputs]} {incr index} {
            set levels {}
            foreach before $befores {
                lappend levels [string index [dict get $next "$vector $before"] $index]
            }
            dict set afters $vector $index $levels
            if {[llength [lsort -unique $levels]] > 1} {
                set sequential 1
            }
        }
    }

    if {$sequential} {
        if {[llength $inputs] == 0} {
            error "$path: $cell holds state but has no inputs"
        }
        if {[llength $outputs] > 1} {
            return [statetable_outputs $path $table]
        }
        if {$internal_node in $inputs || $internal_node in $outputs} {
            error "$path: $cell has a pin named $internal_node, the name of its internal node"
        }
        set rows {}
        foreach vector $vectors {
            set levels [join [lmap bit [split $vector ""] {state $bit}] " "]
            lassign [dict get $afters $vector 0] low high
            if {$low eq "0" && $high eq "1"} {
                lappend rows "$levels : - : N"
            } elseif {$low eq $high} {
                lappend rows "$levels : - : [state $low]"
            } else {
                lappend rows "$levels : L : [state $low]" "$levels : H : [state $high]"
            }
        }
        return [dict create statetable $rows nodes [list $internal_node]]
    }

    set functions {}
    for {set index 0} {$index < [llength $outputs]} {incr index} {
        set output [lindex $outputs $index]
        set ones {}
        set position 0
        foreach vector $vectors {
            set level [lindex [dict get $afters $vector $index] 0]
            if {$level ni {0 1}} {
                error "$path: output $output of $cell is $level for inputs $vector, so it has no function"
            }
            if {$level} {lappend ones $position}
            incr position
        }
        dict set functions $output [logic::sum_of_products $inputs $ones]
    }
    return [dict create functions $functions]
}

# a statetable with an internal node for each output (IG1 for G1), one row for a vector whose
# outputs do not depend on their levels before and one row for each level before otherwise
proc liberty::statetable_outputs {path table} {
    set cell [dict get $table cell]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set nodes [lmap output $outputs {string cat I $output}]
    foreach node $nodes {
        if {$node in $inputs || $node in $outputs} {
            error "$path: $cell has a pin named $node, the name of an internal node"
        }
    }
    set befores [charfiles::vectors [llength $outputs]]
    set anything [join [lrepeat [llength $outputs] -] " "]
    set rows {}
    foreach vector [charfiles::vectors [llength $inputs]] {
        set levels [join [lmap bit [split $vector ""] {state $bit}] " "]
        set afters [lsort -unique [lmap before $befores {dict get $table next "$vector $before"}]]
        if {[llength $afters] == 1} {
            lappend rows "$levels : $anything : [join [lmap level [split $afters ""] {state $level}] { }]"
            continue
        }
        foreach before $befores {
            set after [dict get $table next "$vector $before"]
            set now [join [lmap level [split $before ""] {state $level}] " "]
            set then [lmap was [split $before ""] level [split $after ""] {
                expr {$level eq $was ? "N" : [state $level]}
            }]
            lappend rows "$levels : $now : [join $then { }]"
        }
    }
    return [dict create statetable $rows nodes $nodes]
}

# arcs, capacitance and leakage of one cell

proc liberty::condition {path pins when} {
    if {[llength $when] == 0 || [llength $when] % 2} {
        error "$path: leakage condition '$when' must be pin and level pairs"
    }
    set terms {}
    set seen {}
    foreach {pin level} $when {
        if {$pin ni $pins} {
            error "$path: leakage condition '$when' names $pin, not a pin of the cell"
        }
        if {$pin in $seen} {
            error "$path: leakage condition '$when' names $pin twice"
        }
        lappend seen $pin
        switch -- $level {
            0 {lappend terms !$pin}
            1 {lappend terms $pin}
            default {error "$path: leakage condition '$when' gives $pin the level '$level', not 0 or 1"}
        }
    }
    return [join $terms &]
}

proc liberty::timing {path table arcs} {
    set cell [dict get $table cell]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set groups {}
    foreach arc [dict get $arcs arcs] {
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set edge [dict get $arc edge]
        if {$pin ni $outputs} {
            error "$path: arc from $related names pin $pin, not an output of $cell"
        }
        if {$related ni $inputs} {
            error "$path: arc to $pin names related pin $related, not an input of $cell"
        }
        if {[dict exists $groups $pin $related $edge]} {
            error "$path: two $edge arcs from $related to $pin"
        }
        foreach field {delay transition energy} {
            plain $path "$field of $related to $pin" [dict get $arc $field]
        }
        dict set groups $pin $related $edge $arc
    }

    # exactly the edges that the function table's single moves give, and no pin left untimed
    set expected {}
    foreach move [charfiles::moves $table] {
        dict set expected [dict get $move output] [dict get $move input] [dict get $move edge] 1
    }
    foreach pin $outputs {
        foreach related $inputs {
            foreach edge {rise fall} {
                set made [dict exists $groups $pin $related $edge]
                set wanted [dict exists $expected $pin $related $edge]
                if {$wanted && !$made} {
                    error "$path: arc from $related to $pin has no $edge edge"
                } elseif {$made && !$wanted} {
                    error "$path: arc from $related to $pin has a $edge edge that no move in the function table gives"
                }
            }
        }
    }
    foreach input $inputs {
        set timed 0
        foreach output $outputs {
            if {[dict exists $groups $output $input]} {set timed 1}
        }
        if {!$timed} {
            error "$path: input $input of $cell has no timing arc"
        }
    }
    if {[llength $inputs]} {
        foreach output $outputs {
            if {![dict exists $groups $output]} {
                error "$path: output $output of $cell has no timing arc"
            }
        }
    }
    return $groups
}

proc liberty::check_arcs {path cell corner arcs} {
    if {[dict get $arcs cell] ne $cell} {
        error "$path: arcs of cell [dict get $arcs cell], expected $cell"
    }
    set stated [dict get $arcs corner]
    foreach key {vdd temp} {
        if {![dict exists $stated $key]} {
            error "$path: corner record has no $key"
        }
        plain $path "$key of the corner record" [list [dict get $stated $key]]
    }
    if {[dict get $stated name] ne [dict get $corner name]
        || [dict get $stated vdd] != [dict get $corner vdd]
        || [dict get $stated temp] != [dict get $corner temp]} {
        error "$path: arcs for corner [dict get $stated name] at [dict get $stated vdd] V and\
            [dict get $stated temp] C, not [dict get $corner name] at [dict get $corner vdd] V and\
            [dict get $corner temp] C"
    }
    plain $path slews [dict get $arcs slews]
    plain $path loads [dict get $arcs loads]
    dict for {pin values} [dict get $arcs capacitance] {
        plain $path "capacitance of $pin" [dict values $values]
    }
    foreach record [dict get $arcs leakage] {
        plain $path "leakage" [list [lindex $record 1]]
    }
}
