source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator topology.tcl]

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable delay_template sicle_delay_7x7
    variable energy_template sicle_energy_7x7
    variable internal_node IQ
    variable best {}
}

proc liberty::number {value} {
    return [format %.6g $value]
}

# the readers take nan, inf and hex as doubles, so every figure is checked again here
proc liberty::plain {path what values} {
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || ![regexp {^[-+]?[0-9.]+(e[-+][0-9]+)?$} [number $value]]} {
            error "$path: $what holds '$value', not a finite decimal number"
        }
    }
}

# corners

proc liberty::corner {path name} {
    set names {}
    foreach entry [limits::tables $path corner] {
        if {![dict exists $entry name]} {
            error "$path: a \[\[corner\]\] table has no name"
        }
        lappend names [dict get $entry name]
        if {[dict get $entry name] ne $name} continue
        foreach key {vdd temp} {
            if {![dict exists $entry $key]} {
                error "$path: corner $name has no $key"
            }
            plain $path "$key of corner $name" [list [dict get $entry $key]]
        }
        return $entry
    }
    error "corner '$name' is not in $path (one of [join $names {, }])"
}

proc liberty::library_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set degrees [string map {- m . p} [number [dict get $corner temp]]]
    return "sicle_[dict get $corner name]_${volts}V_${degrees}C"
}

# cell area from its LEF macro

proc liberty::area {path cell} {
    variable root
    if {[info commands ::lef::size] eq ""} {
        source [file join $root generator lef.tcl]
    }
    lassign [lef::size $path $cell] width height
    return [expr {$width * $height}]
}

# output functions from the next records

proc liberty::pattern {width value} {
    return [format %0*b $width $value]
}

proc liberty::combine {first second} {
    set position -1
    for {set index 0} {$index < [string length $first]} {incr index} {
        set one [string index $first $index]
        set other [string index $second $index]
        if {$one eq $other} continue
        if {$one eq "-" || $other eq "-" || $position >= 0} {
            return ""
        }
        set position $index
    }
    if {$position < 0} {
        return ""
    }
    return [string replace $first $position $position -]
}

proc liberty::primes {terms} {
    set primes {}
    while {[llength $terms]} {
        set merged {}
        set used {}
        foreach first $terms {
            foreach second $terms {
                set joined [combine $first $second]
                if {$joined ne ""} {
                    lappend merged $joined
                    lappend used $first $second
                }
            }
        }
        foreach term $terms {
            if {$term ni $used} {lappend primes $term}
        }
        set terms [lsort -unique $merged]
    }
    return [lsort -unique $primes]
}

proc liberty::covers {product minterm} {
    return [string match [string map {- ?} $product] $minterm]
}

proc liberty::literals {products} {
    return [string length [string map {- ""} [join $products ""]]]
}

# products in input order, true literals ahead of inverted ones ahead of absent ones
proc liberty::arrange {products} {
    set keys [lsort [lmap product $products {string map {1 a 0 b - c} $product}]]
    return [lmap key $keys {string map {a 1 b 0 c -} $key}]
}

# least cover by branch and bound: fewest products, then fewest literals
proc liberty::search {primes uncovered chosen} {
    variable best
    if {[llength $uncovered] == 0} {
        set chosen [arrange $chosen]
        if {$best eq ""
            || [llength $chosen] < [llength $best]
            || ([llength $chosen] == [llength $best] && [literals $chosen] < [literals $best])
            || ([llength $chosen] == [llength $best] && [literals $chosen] == [literals $best]
                && [string compare $chosen $best] < 0)} {
            set best $chosen
        }
        return
    }
    if {$best ne "" && [llength $chosen] >= [llength $best]} return

    set fewest ""
    foreach minterm $uncovered {
        set over {}
        foreach prime $primes {
            if {[covers $prime $minterm]} {lappend over $prime}
        }
        if {$fewest eq "" || [llength $over] < [llength $fewest]} {
            set fewest $over
        }
    }
    foreach prime $fewest {
        set rest {}
        foreach minterm $uncovered {
            if {![covers $prime $minterm]} {lappend rest $minterm}
        }
        search $primes $rest [linsert $chosen end $prime]
    }
}

proc liberty::sum_of_products {names ones} {
    variable best
    set width [llength $names]
    if {[llength $ones] == 0} {return 0}
    if {[llength $ones] == (1 << $width)} {return 1}

    set minterms [lmap value $ones {pattern $width $value}]
    set best ""
    search [primes $minterms] $minterms {}
    set products $best

    set terms {}
    foreach product $products {
        set factors {}
        foreach name $names bit [split $product ""] {
            switch -- $bit {
                1 {lappend factors $name}
                0 {lappend factors !$name}
            }
        }
        set term [join $factors *]
        if {[llength $products] > 1 && [llength $factors] > 1} {
            set term ($term)
        }
        lappend terms $term
    }
    return [join $terms +]
}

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
        if {[llength $outputs] != 1} {
            error "$path: $cell holds state on its outputs [join $outputs {, }], and a statetable is written for one output only"
        }
        if {[llength $inputs] == 0} {
            error "$path: $cell holds state but has no inputs"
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
        return [dict create statetable $rows]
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
        dict set functions $output [sum_of_products $inputs $ones]
    }
    return [dict create functions $functions]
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
    dict for {pin by_related} $groups {
        dict for {related edges} $by_related {
            foreach edge {rise fall} {
                set made [dict exists $edges $edge]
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

# Liberty text

proc liberty::index {values} {
    return "(\"[join [lmap value $values {number $value}] {, }]\")"
}

proc liberty::lookup {group template slews loads values indent} {
    set lines [list "$indent$group ($template) \{" \
        "$indent  index_1 [index $slews];" \
        "$indent  index_2 [index $loads];" \
        "$indent  values ( \\"]
    for {set row 0} {$row < 7} {incr row} {
        set first [expr {$row * 7}]
        set text [join [lmap value [lrange $values $first [expr {$first + 6}]] {number $value}] {, }]
        lappend lines "$indent    \"$text\"[expr {$row < 6 ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return $lines
}

proc liberty::physical_cell {cell kind area} {
    set lines [list "  cell ($cell) \{" \
        "    area : [number $area];" \
        "    cell_leakage_power : 0;" \
        "    dont_touch : true;" \
        "    dont_use : true;"]
    if {$kind eq "fill"} {
        lappend lines "    is_filler_cell : true;"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::logic_cell {path table area arcs} {
    variable delay_template
    variable energy_template
    variable internal_node
    set cell [dict get $table cell]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set slews [dict get $arcs slews]
    set loads [dict get $arcs loads]
    set behaviour [behaviour $path $table]
    set groups [timing $path $table $arcs]

    dict for {pin values} [dict get $arcs capacitance] {
        if {$pin ni $inputs} {
            error "$path: capacitance given for $pin, not an input of $cell"
        }
    }
    foreach input $inputs {
        if {![dict exists [dict get $arcs capacitance] $input]} {
            error "$path: no capacitance for input $input"
        }
    }
    set leakage [dict get $arcs leakage]
    if {[llength $leakage] == 0} {
        error "$path: no leakage records for $cell"
    }

    # leakage
    set total 0.0
    foreach record $leakage {
        set total [expr {$total + [lindex $record 1]}]
    }
    set lines [list "  cell ($cell) \{" \
        "    area : [number $area];" \
        "    cell_leakage_power : [number [expr {$total / [llength $leakage]}]];"]
    set conditions {}
    foreach record $leakage {
        lassign $record when power
        set condition [condition $path [concat $inputs $outputs] $when]
        set terms [lsort [split $condition &]]
        if {$terms in $conditions} {
            error "$path: two leakage records for [join $terms &]"
        }
        lappend conditions $terms
        lappend lines "    leakage_power () \{" \
            "      value : [number $power];" \
            "      when : \"$condition\";" \
            "    \}"
    }

    if {[dict exists $behaviour statetable]} {
        set rows [dict get $behaviour statetable]
        lappend lines "    statetable (\"$inputs\", \"$internal_node\") \{"
        set count [llength $rows]
        for {set index 0} {$index < $count} {incr index} {
            set row [lindex $rows $index]
            set lead [expr {$index == 0 ? "      table : \"" : "               "}]
            set tail [expr {$index == $count - 1 ? "\";" : ", \\"}]
            lappend lines "$lead$row$tail"
        }
        lappend lines "    \}"
    }

    # output pins with their arcs
    foreach output $outputs {
        lappend lines "    pin ($output) \{" "      direction : \"output\";"
        if {[dict exists $behaviour statetable]} {
            lappend lines "      internal_node : \"$internal_node\";" "      state_function : \"$internal_node\";"
        } else {
            lappend lines "      function : \"[dict get $behaviour functions $output]\";"
        }
        lappend lines "      max_capacitance : [number [tcl::mathfunc::max {*}$loads]];"
        foreach input $inputs {
            if {![dict exists $groups $output $input]} continue
            # an input that moves the output one way only (C2PX1's P) has that edge alone
            set edges [dict get $groups $output $input]
            set senses [lsort -unique [lmap arc [dict values $edges] {dict get $arc sense}]]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend lines "      timing () \{" \
                "        related_pin : \"$input\";" \
                "        timing_sense : $sense;" \
                "        timing_type : combinational;"
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} continue
                set arc [dict get $edges $edge]
                lappend lines {*}[lookup cell_$edge $delay_template $slews $loads [dict get $arc delay] "        "]
                lappend lines {*}[lookup ${edge}_transition $delay_template $slews $loads [dict get $arc transition] "        "]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} continue
                lappend lines {*}[lookup ${edge}_power $energy_template $slews $loads [dict get $edges $edge energy] "        "]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    foreach input $inputs {
        set rise [dict get $arcs capacitance $input rise]
        set fall [dict get $arcs capacitance $input fall]
        lappend lines "    pin ($input) \{" \
            "      direction : \"input\";" \
            "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" \
            "      fall_capacitance : [number $fall];" \
            "      max_transition : [number [tcl::mathfunc::max {*}$slews]];" \
            "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::header {name corner_name corner slews loads} {
    variable delay_template
    variable energy_template
    set temp [number [dict get $corner temp]]
    set vdd [number [dict get $corner vdd]]
    set lines [list "/* generated by char/liberty.tcl from build/char at $corner_name */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_max_capacitance : [number [tcl::mathfunc::max {*}$loads]];" \
        "  default_max_transition : [number [tcl::mathfunc::max {*}$slews]];" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;"]
    foreach {group template variable} [list lu_table_template $delay_template input_net_transition \
            power_lut_template $energy_template input_transition_time] {
        lappend lines "  $group ($template) \{" \
            "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 [index $slews];" \
            "    index_2 [index $loads];" \
            "  \}"
    }
    return $lines
}

# whole library: name and text

proc liberty::library {root corner_name cells} {
    set corner [corner [file join $root signoff sicle.limits.toml] $corner_name]
    set name [library_name $corner]
    set first ""
    set slews {}
    set loads {}
    set bodies {}
    set done {}
    foreach cell $cells {
        if {$cell in $done} {
            error "cell $cell is named twice"
        }
        lappend done $cell
        set table_path [file join $root build char $cell.table]
        set table [charfiles::read_table $table_path]
        if {[dict get $table cell] ne $cell} {
            error "$table_path: table of cell [dict get $table cell], expected $cell"
        }
        set kind [dict get [topology::load [file join $root cells $cell.tcl]] kind]
        set area [area [file join $root build lef $cell.lef] $cell]
        set inputs [dict get $table inputs]
        set outputs [dict get $table outputs]

        if {[llength $inputs] == 0 && [llength $outputs] == 0} {
            if {$kind ni {tap fill}} {
                error "$table_path: $cell has no pins but is of kind $kind"
            }
            lappend bodies {*}[physical_cell $cell $kind $area]
            continue
        }
        if {$kind in {tap fill}} {
            error "$table_path: $cell is of kind $kind but has pins"
        }
        if {[llength $outputs] == 0} {
            error "$table_path: $cell has inputs but no outputs"
        }

        set path [file join $root build char $corner_name $cell.arcs]
        set arcs [charfiles::read_arcs $path]
        check_arcs $path $cell $corner $arcs

        # one pair of indices for the whole library
        if {$first eq ""} {
            set first $path
            set slews [dict get $arcs slews]
            set loads [dict get $arcs loads]
        } else {
            foreach key {slews loads} ours [list $slews $loads] {
                foreach value [dict get $arcs $key] reference $ours {
                    if {$value != $reference} {
                        error "$path: $key [join [dict get $arcs $key] { }] differ from those of $first ([join $ours { }])"
                    }
                }
            }
        }
        lappend bodies {*}[logic_cell $path $table $area $arcs]
    }
    if {$first eq ""} {
        error "no cell with arcs among [join $cells {, }], so the library has no table indices"
    }

    set lines [concat [header $name $corner_name $corner $slews $loads] $bodies [list "\}"]]
    return [dict create name $name text "[join $lines \n]\n"]
}

# the library's cells: the one list in signoff/sicle.toml's [library] table
proc liberty::cells {root} {
    set path [file join $root signoff sicle.toml]
    set library [limits::table $path library]
    if {![dict exists $library cells]} {
        error "$path: \[library\] has no cells"
    }
    set cells [limits::strings $path "cells of \[library\]" [dict get $library cells]]
    if {[llength $cells] == 0} {
        error "$path: cells of \[library\] is empty"
    }
    set seen {}
    foreach cell $cells {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $cell]} {
            error "$path: cells of \[library\] names '$cell', not a cell name"
        }
        if {$cell in $seen} {
            error "$path: cells of \[library\] names $cell twice"
        }
        lappend seen $cell
    }
    return $cells
}

# the cells with an output, which are characterised; taps and fills are physical only
proc liberty::timed_cells {root} {
    set timed {}
    foreach cell [cells $root] {
        if {[dict get [topology::load [file join $root cells $cell.tcl]] kind] ni {tap fill}} {
            lappend timed $cell
        }
    }
    return $timed
}

# the whole library, written aside and put in place only when complete, so that a run that
# fails leaves the last good file as it was
proc liberty::write {root corner_name} {
    set library [library $root $corner_name [cells $root]]
    set folder [file join $root build lib]
    file mkdir $folder
    set path [file join $folder [dict get $library name].lib]
    set part $path.part
    if {[catch {
        set handle [open $part w]
        fconfigure $handle -translation lf -encoding utf-8
        puts -nonewline $handle [dict get $library text]
        close $handle
    } problem]} {
        catch {close $handle}
        file delete -force $part
        error "$part: $problem"
    }
    file rename -force $part $path
    return $path
}

# cells may be named only as the whole list of signoff/sicle.toml, in its order; -cells prints that
# list and -timed the cells of it that have an output
proc liberty::main {arguments} {
    variable root
    set folder $root
    if {[lindex $arguments 0] eq "-root"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {$folder eq "" || [llength $arguments] < 1} {
        puts stderr "usage: tclsh char/liberty.tcl \[-root DIR\] CORNER \[CELL ...\]\n       tclsh char/liberty.tcl \[-root DIR\] -cells|-timed"
        return 2
    }
    set named [lassign $arguments corner_name]
    set folder [file normalize $folder]

    # the lists alone, for the Makefile's CELLS and TIMED
    if {$corner_name in {-cells -timed} && [llength $named] == 0} {
        set command [dict get {-cells cells -timed timed_cells} $corner_name]
        if {[catch {$command $folder} result]} {
            puts stderr "liberty: $result"
            return 1
        }
        puts [join $result { }]
        return 0
    }
    if {[catch {
        if {[llength $named] > 0 && $named ne [cells $folder]} {
            error "cells '[join $named { }]' are not the library's '[join [cells $folder] { }]'\
                from signoff/sicle.toml \[library\]; name all of them in that order, or none"
        }
        write $folder $corner_name
    } result]} {
        puts stderr "liberty: $result"
        return 1
    }
    puts "liberty: wrote $result"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [liberty::main $argv]
}
