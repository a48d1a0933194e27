source [file join [file dirname [file normalize [info script]]] index.tcl]

namespace eval charfiles {
    variable levels {0 1 Z X}
}

proc charfiles::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: $what not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc charfiles::put {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# subcircuits of a SPICE or CDL netlist by name, each with its ports and its element lines
proc charfiles::subcircuits {path what} {
    set text [slurp $path $what]
    regsub -all {\n\+} $text " " text
    set found {}
    set inside ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {[llength $fields] < 2} {
                error "$path: a .subckt line has no name"
            }
            set inside [lindex $fields 1]
            dict set found $inside [dict create ports [lrange $fields 2 end] elements {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && $fields ne "" && [string index $first 0] ni {* .}} {
            dict with found $inside {lappend elements $fields}
        }
    }
    if {[dict size $found] == 0} {
        error "$path holds no .subckt"
    }
    return $found
}

# one subcircuit, its name matched as SPICE matches it, without regard to case
proc charfiles::subcircuit {path cell what} {
    dict for {name entry} [subcircuits $path $what] {
        if {[string equal -nocase $name $cell]} {
            return $entry
        }
    }
    error "$path holds no subcircuit $cell"
}

proc charfiles::records {path what} {
    set records {}
    set number 0
    foreach line [split [slurp $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line}]} {
            error "$path:$number: cannot read '$line'"
        }
        lappend records [list $number $line]
    }
    return $records
}

proc charfiles::vector {path number text count alphabet what} {
    if {$count == 0} {
        if {$text ne "-"} {error "$path:$number: $what '$text' should be '-' for a cell without them"}
        return $text
    }
    if {[string length $text] != $count} {
        error "$path:$number: $what '$text' should have $count characters"
    }
    foreach char [split $text ""] {
        if {$char ni $alphabet} {
            error "$path:$number: $what '$text' holds '$char' (one of [join $alphabet {, }])"
        }
    }
    return $text
}

# function table: cell, inputs, outputs, then run and next records
proc charfiles::read_table {path} {
    variable levels
    set table [dict create cell "" inputs {} outputs {} runs {} next {}]
    set seen {}
    foreach record [records $path "function table"] {
        lassign $record number line
        set key [lindex $line 0]
        switch -- $key {
            cell {
                if {[llength $line] != 2} {error "$path:$number: 'cell NAME' expected"}
                dict set table cell [lindex $line 1]
                lappend seen cell
            }
            inputs - outputs {
                dict set table $key [lrange $line 1 end]
                lappend seen $key
            }
            run {
                if {[llength $line] != 8} {
                    error "$path:$number: a run needs inputs, start, settled, moved, after and two levels"
                }
                lassign $line - inputs start settled moved after settled_v after_v
                set width [llength [dict get $table inputs]]
                set count [llength [dict get $table outputs]]
                vector $path $number $inputs $width {0 1} inputs
                vector $path $number $start $count {0 1} "start outputs"
                vector $path $number $settled $count $levels "settled outputs"
                if {$moved ne "-" && $moved ni [dict get $table inputs]} {
                    error "$path:$number: moved input '$moved' is not an input"
                }
                vector $path $number $after $count $levels "outputs after"
                dict lappend table runs [dict create inputs $inputs start $start settled $settled \
                    moved $moved after $after settled_v $settled_v after_v $after_v]
            }
            next {
                if {[llength $line] != 4} {
                    error "$path:$number: 'next INPUTS BEFORE AFTER' expected"
                }
                lassign $line - inputs before after
                vector $path $number $inputs [llength [dict get $table inputs]] {0 1} inputs
                vector $path $number $before [llength [dict get $table outputs]] {0 1} "outputs before"
                vector $path $number $after [llength [dict get $table outputs]] $levels "outputs after"
                if {[dict exists [dict get $table next] "$inputs $before"]} {
                    error "$path:$number: inputs $inputs with outputs $before appear twice"
                }
                dict set table next "$inputs $before" $after
            }
            default {
                error "$path:$number: unknown record '$key'"
            }
        }
    }
    foreach key {cell inputs outputs} {
        if {$key ni $seen} {error "$path: no '$key' record"}
        if {[llength [lsearch -all -exact $seen $key]] > 1} {error "$path: more than one '$key' record"}
    }
    set pins [concat [dict get $table inputs] [dict get $table outputs]]
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "$path: a pin is named twice in the inputs and outputs ([join $pins { }])"
    }

    # a complete table has every input vector with every output start
    set width [llength [dict get $table inputs]]
    set count [llength [dict get $table outputs]]
    if {$count > 0} {
        foreach inputs [vectors $width] {
            foreach before [vectors $count] {
                if {![dict exists [dict get $table next] "$inputs $before"]} {
                    error "$path: no next record for inputs $inputs with outputs $before"
                }
            }
        }
    }
    return $table
}

# states (input vector and outputs) that the table keeps
proc charfiles::stable {table} {
    set states {}
    dict for {key after} [dict get $table next] {
        lassign $key vector before
        if {$after eq $before} {lappend states [list $vector $before]}
    }
    return [lsort $states]
}

# output edges caused by an input moving alone from a state that the table keeps
proc charfiles::moves {table} {
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set next [dict get $table next]
    set moves {}
    foreach state [stable $table] {
        lassign $state vector before
        foreach input $inputs {
            set index [lsearch -exact $inputs $input]
            set level [expr {[string index $vector $index] eq "1" ? 0 : 1}]
            set moved [string replace $vector $index $index $level]
            set after [dict get $next "$moved $before"]
            set input_edge [expr {$level == 1 ? "rise" : "fall"}]
            foreach output $outputs {
                set position [lsearch -exact $outputs $output]
                set from [string index $before $position]
                set to [string index $after $position]
                if {$from eq $to || $to ni {0 1}} continue
                lappend moves [dict create state $state input $input input_edge $input_edge \
                    output $output edge [expr {$to eq "1" ? "rise" : "fall"}]]
            }
        }
    }
    return $moves
}

# every 0/1 string of a width, "-" for none
proc charfiles::vectors {width} {
    if {$width == 0} {return -}
    set result {}
    for {set value 0} {$value < (1 << $width)} {incr value} {
        set text ""
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            append text [expr {($value >> $bit) & 1}]
        }
        lappend result $text
    }
    return $result
}

proc charfiles::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,2})?$} $text]
}

proc charfiles::numbers {path number values count what} {
    if {[llength $values] != $count} {
        error "$path:$number: $what has [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![number $value]} {
            error "$path:$number: $what holds '$value', not a number"
        }
    }
    return $values
}

proc charfiles::ascending {path number values what} {
    set previous ""
    foreach value $values {
        if {$value <= 0 || ($previous ne "" && $value <= $previous)} {
            error "$path:$number: $what must rise from above zero: [join $values {, }]"
        }
        set previous $value
    }
}

# arcs at one corner: slews and loads, then arc, capacitance and leakage records
proc charfiles::read_arcs {path} {
    set arcs [dict create cell "" corner {} slews {} loads {} arcs {} capacitance {} leakage {}]
    set seen {}
    foreach record [records $path arcs] {
        lassign $record number line
        set key [lindex $line 0]
        set rest [lrange $line 1 end]
        switch -- $key {
            cell {
                if {[llength $line] != 2} {error "$path:$number: 'cell NAME' expected"}
                dict set arcs cell [lindex $line 1]
                lappend seen cell
            }
            corner {
                if {[llength $rest] != 5 || [lindex $rest 1] ne "vdd" || [lindex $rest 3] ne "temp"} {
                    error "$path:$number: 'corner NAME vdd V temp T' expected"
                }
                numbers $path $number [list [lindex $rest 2] [lindex $rest 4]] 2 "corner vdd and temp"
                dict set arcs corner [dict create name [lindex $rest 0] {*}[lrange $rest 1 end]]
                lappend seen corner
            }
            slews - loads {
                set size $table_index::size
                if {[llength $rest] != $size} {
                    error "$path:$number: $key has [llength $rest] values, expected $size"
                }
                numbers $path $number $rest $size $key
                ascending $path $number $rest $key
                dict set arcs $key $rest
                lappend seen $key
            }
            arc {
                if {"slews" ni $seen || "loads" ni $seen} {
                    error "$path:$number: an arc before the slews and loads"
                }
                set fields {related pin edge sense delay transition energy}
                if {[llength $rest] != 2 * [llength $fields]} {
                    error "$path:$number: an arc holds exactly the fields [join $fields {, }]"
                }
                foreach field $fields {
                    if {![dict exists $rest $field]} {error "$path:$number: arc has no $field"}
                }
                foreach arc [dict get $arcs arcs] {
                    if {[dict get $arc related] eq [dict get $rest related] && [dict get $arc pin] eq [dict get $rest pin]
                        && [dict get $arc edge] eq [dict get $rest edge]} {
                        error "$path:$number: the arc from [dict get $rest related] to [dict get $rest pin] [dict get $rest edge] appears twice"
                    }
                }
                if {[dict get $rest edge] ni {rise fall}} {
                    error "$path:$number: arc edge '[dict get $rest edge]' is not rise or fall"
                }
                if {[dict get $rest sense] ni {positive_unate negative_unate non_unate}} {
                    error "$path:$number: arc sense '[dict get $rest sense]' is unknown"
                }
                foreach field {delay transition energy} {
                    numbers $path $number [dict get $rest $field] [table_index::points] "$field of [dict get $rest related] to [dict get $rest pin]"
                }
                dict lappend arcs arcs $rest
            }
            capacitance {
                if {[llength $rest] != 6 || [lindex $rest 0] ne "pin" || [lindex $rest 2] ne "rise" || [lindex $rest 4] ne "fall"} {
                    error "$path:$number: 'capacitance pin P rise C fall C' expected"
                }
                if {[dict exists [dict get $arcs capacitance] [dict get $rest pin]]} {
                    error "$path:$number: a second capacitance for pin [dict get $rest pin]"
                }
                numbers $path $number [list [dict get $rest rise] [dict get $rest fall]] 2 "capacitance of [dict get $rest pin]"
                dict set arcs capacitance [dict get $rest pin] [dict create rise [dict get $rest rise] fall [dict get $rest fall]]
            }
            leakage {
                if {[llength $rest] != 4 || [lindex $rest 0] ne "when" || [lindex $rest 2] ne "power"} {
                    error "$path:$number: 'leakage when {PIN LEVEL ...} power P' expected"
                }
                foreach entry [dict get $arcs leakage] {
                    if {[lindex $entry 0] eq [dict get $rest when]} {
                        error "$path:$number: a second leakage for [dict get $rest when]"
                    }
                }
                numbers $path $number [list [dict get $rest power]] 1 "leakage"
                dict lappend arcs leakage [list [dict get $rest when] [dict get $rest power]]
            }
            default {
                error "$path:$number: unknown record '$key'"
            }
        }
    }
    foreach key {cell corner slews loads} {
        if {$key ni $seen} {error "$path: no '$key' record"}
        if {[llength [lsearch -all -exact $seen $key]] > 1} {error "$path: more than one '$key' record"}
    }
    return $arcs
}
