source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] index.tcl]
source [file join [file dirname [file normalize [info script]]] logic.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator topology.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator corners.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator lef.tcl]

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable delay_template sicle_delay_7x7
    variable energy_template sicle_energy_7x7
    variable internal_node IQ
}
source [file join [file dirname [file normalize [info script]]] liberty_cell.tcl]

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

# cell area from its LEF macro

proc liberty::area {path cell} {
    lassign [lef::size $path $cell] width height
    return [expr {$width * $height}]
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
    set size $table_index::size
    for {set row 0} {$row < $size} {incr row} {
        set first [table_index::point $row 0]
        set text [join [lmap value [lrange $values $first [expr {$first + $size - 1}]] {number $value}] {, }]
        lappend lines "$indent    \"$text\"[expr {$row < $size - 1 ? ", \\" : " \\"}]"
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
        lappend lines "    statetable (\"$inputs\", \"[dict get $behaviour nodes]\") \{"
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
    foreach output $outputs node [expr {[dict exists $behaviour nodes] ? [dict get $behaviour nodes] : {}}] {
        lappend lines "    pin ($output) \{" "      direction : \"output\";"
        if {[dict exists $behaviour statetable]} {
            lappend lines "      internal_node : \"$node\";" "      state_function : \"$node\";"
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
    set corner [corners::corner $corner_name [file join $root signoff sicle.limits.toml]]
    set name [dict get $corner library]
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
