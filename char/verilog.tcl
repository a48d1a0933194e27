source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] tables.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] generator corners.tcl]

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator char/verilog.tcl

    # input slew (ns) and output load (pF) of the specify delays, the rounded medians over the C-element
    # and inverter arcs of the routed handshake block, which tests/sta.test measures again
    variable point {slew 0.04 load 0.007}
}

proc verilog::paths {root cell} {
    return [dict create \
        table [file join $root build char $cell.table] \
        udp [file join $root build verilog udp $cell.v] \
        model [file join $root build verilog $cell.v]]
}

proc verilog::identifier {name what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a Verilog identifier"
    }
}

proc verilog::load_table {path cell} {
    set table [charfiles::read_table $path]
    if {[dict get $table cell] ne $cell} {
        error "$path: holds cell '[dict get $table cell]', not $cell"
    }
    identifier $cell "$path: cell name"
    set pins {}
    foreach pin [concat [dict get $table inputs] [dict get $table outputs]] {
        identifier $pin "$path: pin name"
        if {$pin in $pins} {error "$path: pin $pin is listed twice"}
        lappend pins $pin
    }
    return $table
}

# function of each output

proc verilog::symbol {level} {
    return [expr {$level in {0 1} ? $level : "x"}]
}

proc verilog::level_after {table inputs before index} {
    return [string index [dict get $table next "$inputs $before"] $index]
}

# constant, combinational or sequential, with the level of a constant
proc verilog::behaviour {table index} {
    set cell [dict get $table cell]
    set output [lindex [dict get $table outputs] $index]
    set count [llength [dict get $table outputs]]
    set levels {}
    set stateful 0
    foreach inputs [charfiles::vectors [llength [dict get $table inputs]]] {
        set seen {}
        foreach before [charfiles::vectors $count] {
            set level [level_after $table $inputs $before $index]
            if {$level ni $seen} {lappend seen $level}
            if {$level ni $levels} {lappend levels $level}
        }
        if {[llength $seen] > 1} {set stateful 1}
    }

    if {[llength $levels] == 1} {
        if {$levels ni {0 1}} {
            error "output $output is $levels in every state, so it has no logic to model"
        }
        return [list constant $levels]
    }
    if {[llength [dict get $table inputs]] == 0} {
        error "output $output has no inputs to drive it but is not constant"
    }
    if {!$stateful} {
        return [list combinational {}]
    }
    if {$count > 1} {
        if {[catch {arbiter $table} problem]} {
            error "output $output holds state, and a sequential cell with more than one output\
                ([join [dict get $table outputs] {, }]) is modelled only as an arbiter: $problem"
        }
        return [list arbiter {}]
    }
    return [list sequential {}]
}

# an arbiter's table, each input the request of the output in its place, in which a grant stays
# while its request is high, a request high alone is granted, and both requests high with no grant
# or both grants give X on both
proc verilog::arbiter {table} {
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    if {[llength $inputs] != 2 || [llength $outputs] != 2} {
        error "an arbiter has two requests and two grants"
    }
    foreach vector [charfiles::vectors 2] {
        foreach before [charfiles::vectors 2] {
            set high [regexp -all 1 $vector]
            set held [join [lmap request [split $vector ""] grant [split $before ""] {expr {$request && $grant}}] ""]
            if {[regexp -all 1 $held] == 1} {
                set want $held
            } elseif {$held eq "00" && $high < 2} {
                set want $vector
            } else {
                set want XX
            }
            set after [dict get $table next "$vector $before"]
            if {$after ne $want} {
                error "inputs $vector with outputs $before give $after, not $want"
            }
        }
    }
}

# every pattern over 0, 1 and x, those without x first
proc verilog::patterns {width} {
    set patterns {""}
    for {set bit 0} {$bit < $width} {incr bit} {
        set longer {}
        foreach pattern $patterns {
            foreach char {0 1 x} {lappend longer $pattern$char}
        }
        set patterns $longer
    }
    set plain [lsearch -all -inline -not $patterns *x*]
    return [concat $plain [lsearch -all -inline $patterns *x*]]
}

proc verilog::completions {pattern} {
    set results {""}
    foreach char [split $pattern ""] {
        set longer {}
        foreach result $results {
            if {$char eq "x"} {
                lappend longer ${result}0 ${result}1
            } else {
                lappend longer $result$char
            }
        }
        set results $longer
    }
    return $results
}

proc verilog::spaced {pattern} {
    return [join [split $pattern ""] " "]
}

proc verilog::combinational_rows {table index} {
    set rows {}
    set before [string repeat 0 [llength [dict get $table outputs]]]
    foreach pattern [patterns [llength [dict get $table inputs]]] {
        set known [expr {[string first x $pattern] < 0}]
        set seen {}
        foreach inputs [completions $pattern] {
            set level [symbol [level_after $table $inputs $before $index]]
            if {$level ni $seen} {lappend seen $level}
        }
        if {[llength $seen] == 1 && ($known || $seen in {0 1})} {
            lappend rows "[spaced $pattern] : $seen;"
        }
    }
    return $rows
}

proc verilog::sequential_rows {table} {
    set rows {}
    foreach pattern [patterns [llength [dict get $table inputs]]] {
        set known [expr {[string first x $pattern] < 0}]
        set seen {}
        set holds 1
        set by_state {0 {} 1 {}}
        foreach inputs [completions $pattern] {
            foreach state {0 1} {
                set level [symbol [level_after $table $inputs $state 0]]
                if {$level ni $seen} {lappend seen $level}
                if {$level ni [dict get $by_state $state]} {dict lappend by_state $state $level}
                if {$level ne $state} {set holds 0}
            }
        }

        # a level that the state cannot change also covers an x state
        if {[llength $seen] == 1 && ($known || $seen in {0 1})} {
            lappend rows "[spaced $pattern] : ? : $seen;"
        } elseif {$holds} {
            lappend rows "[spaced $pattern] : ? : -;"
        } else {
            foreach state {0 1} {
                set levels [dict get $by_state $state]
                if {[llength $levels] == 1 && ($known || $levels in {0 1})} {
                    lappend rows "[spaced $pattern] : $state : $levels;"
                }
            }
        }
    }
    return $rows
}

proc verilog::primitive {table index kind} {
    set cell [dict get $table cell]
    set inputs [dict get $table inputs]
    set output [lindex [dict get $table outputs] $index]
    set lines [list "primitive ${cell}_$output ($output, [join $inputs {, }]);" "    output $output;"]
    if {$kind eq "sequential"} {lappend lines "    reg $output;"}
    lappend lines "    input [join $inputs {, }];" "" "    table"
    if {$kind eq "sequential"} {
        lappend lines "    // [join $inputs] : $output : $output+"
        set rows [sequential_rows $table]
    } else {
        lappend lines "    // [join $inputs] : $output"
        set rows [combinational_rows $table $index]
    }
    foreach row $rows {
        lappend lines "        $row"
    }
    lappend lines "    endtable" "endprimitive"
    return [join $lines \n]
}

proc verilog::udp_text {table} {
    variable generator
    set cell [dict get $table cell]
    set blocks [list "// generated by $generator from build/char/$cell.table"]
    set index 0
    foreach output [dict get $table outputs] {
        lassign [behaviour $table $index] kind
        if {$kind ni {constant arbiter}} {
            lappend blocks [primitive $table $index $kind]
        }
        incr index
    }
    return "[join $blocks \n\n]\n"
}

# arcs of the three corners

# the corner whose arcs give each value of a specify triple
# the fastest, typical and slowest corners of the limits file's table
proc verilog::corners {} {
    set roles {min ff typ tt max ss}
    set names [corners::names]
    foreach {role corner} $roles {
        if {$corner ni $names} {
            error "the $role delay is read at corner $corner, which signoff/sicle.limits.toml does not have (it has [join $names {, }])"
        }
    }
    return $roles
}

proc verilog::arcs_path {root corner cell} {
    return [file join $root build char $corner $cell.arcs]
}

proc verilog::load_arcs {root cell} {
    set found [dict create]
    foreach {role corner} [corners] {
        set path [arcs_path $root $corner $cell]
        set arcs [charfiles::read_arcs $path]
        if {[dict get $arcs cell] ne $cell} {
            error "$path: holds cell '[dict get $arcs cell]', not $cell"
        }
        if {[dict get $arcs corner name] ne $corner} {
            error "$path: holds corner '[dict get $arcs corner name]', not $corner"
        }
        dict set found $role [dict create path $path arcs $arcs]
    }
    return $found
}

# rise and fall delays at the point of each arc to an output, by related pin
proc verilog::arc_delays {path arcs table output} {
    variable point
    set cell [dict get $table cell]
    set delays [dict create]
    foreach arc [dict get $arcs arcs] {
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        if {$pin ni [dict get $table outputs]} {
            error "$path: $cell has an arc from $related to $pin, but $pin is not an output of the table"
        }
        if {$pin ne $output} continue
        if {$related ni [dict get $table inputs]} {
            error "$path: $cell has an arc from $related to $output, but $related is not an input of the table"
        }
        set edge [dict get $arc edge]
        if {[catch {tables::interpolate [dict get $arcs slews] [dict get $arcs loads] [dict get $arc delay] \
                [dict get $point slew] [dict get $point load]} delay]} {
            error "$path: $related to $output $edge: $delay"
        }
        dict set delays $related $edge $delay
    }

    # an input that moves the output one way only (C2PX1's P) gives that edge to both
    foreach input [dict get $table inputs] {
        if {![dict exists $delays $input]} {
            error "$path: $cell has no arc from $input to $output"
        }
        foreach edge {rise fall} other {fall rise} {
            if {![dict exists $delays $input $edge]} {
                dict set delays $input $edge [dict get $delays $input $other]
            }
        }
    }
    return $delays
}

proc verilog::delay {value} {
    return [format %.4g $value]
}

proc verilog::specify_lines {table output corners} {
    set values {}
    foreach role {min typ max} {
        set delays [arc_delays [dict get $corners $role path] [dict get $corners $role arcs] $table $output]
        foreach input [dict get $table inputs] {
            foreach edge {rise fall} {
                dict lappend values $input,$edge [delay [dict get $delays $input $edge]]
            }
        }
    }

    set lines {}
    foreach input [dict get $table inputs] {
        set rise [join [dict get $values $input,rise] :]
        set fall [join [dict get $values $input,fall] :]
        lappend lines "($input => $output) = ($rise, $fall);"
    }
    return $lines
}

proc verilog::arbiter_lines {inputs outputs} {
    lassign $inputs first second
    lassign $outputs one other
    return [list "    reg grant_$one, grant_$other;" "" \
        "    // requests that change in one time step are read together after #0, and $first wins such a tie" \
        "    // a grant rises only after the other grant's output has fallen, so the two are never both 1" \
        "    always @($first or $second or $one or $other) begin" \
        "        #0;" \
        "        if ($first !== 1'b1) grant_$one = $first === 1'b0 ? 1'b0 : 1'bx;" \
        "        if ($second !== 1'b1) grant_$other = $second === 1'b0 ? 1'b0 : 1'bx;" \
        "        if ($first === 1'b1 && grant_$other === 1'b0 && $other === 1'b0) grant_$one = 1'b1;" \
        "        if ($second === 1'b1 && grant_$one === 1'b0 && $one === 1'b0) grant_$other = 1'b1;" \
        "    end" "" \
        "    assign $one = grant_$one;" \
        "    assign $other = grant_$other;"]
}

proc verilog::model_text {root cell} {
    variable generator
    variable point
    set paths [paths $root $cell]
    set table [load_table [dict get $paths table] $cell]

    # the UDP file must match the table as it is now
    if {![file readable [dict get $paths udp]]} {
        error "[dict get $paths udp]: UDP file not found, run '$generator udp $cell' first"
    }
    set udp [charfiles::slurp [dict get $paths udp] "UDP file"]
    if {$udp ne [udp_text $table]} {
        error "[dict get $paths udp] is out of date with [dict get $paths table], run '$generator udp $cell' again"
    }
    set primitives [string trim [join [lrange [split $udp \n] 1 end] \n]]

    # a cell with an output has arcs at every corner, even when its outputs are constant
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    set sources "build/char/$cell.table"
    if {[llength $outputs]} {
        set corners [load_arcs $root $cell]
        set names [lmap {role corner} [corners] {set corner}]
        append sources " and build/char/{[join $names ,]}/$cell.arcs"
    }

    set body {}
    if {[llength $inputs]} {lappend body "    input [join $inputs {, }];"}
    if {[llength $outputs]} {lappend body "    output [join $outputs {, }];"}
    set logic {}
    set specify {}
    set index 0
    foreach output $outputs {
        lassign [behaviour $table $index] kind level
        if {$kind eq "constant"} {
            lappend logic "    assign $output = 1'b$level;"
        } elseif {$kind eq "arbiter"} {
            if {$index == 0} {lappend logic {*}[arbiter_lines $inputs $outputs]}
            lappend specify {*}[specify_lines $table $output $corners]
        } else {
            lappend logic "    ${cell}_$output core_$output ($output, [join $inputs {, }]);"
            lappend specify {*}[specify_lines $table $output $corners]
        }
        incr index
    }
    if {[llength $logic]} {lappend body "" {*}$logic}
    if {[llength $specify]} {
        lappend body "" "    specify" \
            "        // delays at [dict get $point slew] ns input slew and [dict get $point load] pF load"
        foreach line $specify {lappend body "        $line"}
        lappend body "    endspecify"
    }

    set lines [list "// generated by $generator from $sources" "`timescale 1ns/1ps" "`celldefine"]
    if {$primitives ne ""} {lappend lines "" $primitives}
    lappend lines "" "module $cell ([join [concat $inputs $outputs] {, }]);" {*}$body "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

proc verilog::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
    return $path
}

proc verilog::write {root mode cell} {
    set paths [paths $root $cell]
    if {$mode eq "udp"} {
        set text [udp_text [load_table [dict get $paths table] $cell]]
    } else {
        set text [model_text $root $cell]
    }
    return [write_file [dict get $paths $mode] $text]
}

proc verilog::main {arguments} {
    variable root
    set usage "usage: tclsh char/verilog.tcl \[-root DIR\] udp|model CELL ..."
    set folder $root
    if {[lindex $arguments 0] eq "-root"} {
        if {[llength $arguments] < 2} {
            puts stderr $usage
            return 2
        }
        set folder [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    set cells [lassign $arguments mode]
    if {$mode ni {udp model} || [llength $cells] == 0} {
        puts stderr $usage
        return 2
    }

    set status 0
    foreach cell $cells {
        if {[catch {write $folder $mode $cell} problem]} {
            puts stderr "verilog: $cell: $problem"
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [verilog::main $argv]
}
