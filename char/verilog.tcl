source [file join [file dirname [info script]] files.tcl]

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator char/verilog.tcl
    variable corners {
        min sicle_ff_1p32V_m40C.lib
        typ sicle_tt_1p20V_25C.lib
        max sicle_ss_1p08V_125C.lib
    }
    variable size 7
    variable middle 3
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
        error "output $output holds state, and a sequential cell with more than one output\
            ([join [dict get $table outputs] {, }]) is not modelled yet"
    }
    return [list sequential {}]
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
        if {$kind ne "constant"} {
            lappend blocks [primitive $table $index $kind]
        }
        incr index
    }
    return "[join $blocks \n\n]\n"
}

# Liberty reader

proc verilog::lib_tokens {path text} {
    # a backslash before a line break becomes a space, and the break stays so that line numbers hold
    regsub -all {\\(?=[ \t]*\r?\n)} $text " " text

    set cleaned ""
    set from 0
    foreach span [regexp -all -inline -indices {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/} $text] {
        lassign $span start end
        append cleaned [string range $text $from [expr {$start - 1}]]
        set piece [string range $text $start $end]
        if {[string match {/\**} $piece]} {
            regsub -all {[^\n]} $piece " " piece
        }
        append cleaned $piece
        set from [expr {$end + 1}]
    }
    append cleaned [string range $text $from end]

    set tokens {}
    set line 1
    set from 0
    foreach span [regexp -all -inline -indices {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+|"} $cleaned] {
        lassign $span start end
        set token [string range $cleaned $start $end]
        incr line [regexp -all {\n} [string range $cleaned $from [expr {$start - 1}]]]
        set from $start
        if {$token eq "\""} {error "$path:$line: unterminated string"}
        if {[string index $token 0] ne "\"" && [string first /* $token] >= 0} {
            error "$path:$line: unterminated comment"
        }
        lappend tokens [list $token $line]
    }
    return $tokens
}

proc verilog::lib_take {path tokens position} {
    upvar 1 $position at
    if {$at >= [llength $tokens]} {
        error "$path: ends in the middle of a statement"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc verilog::lib_expect {path tokens position wanted} {
    upvar 1 $position at
    lassign [lib_take $path $tokens at] token line
    if {$token ne $wanted} {
        error "$path:$line: '$wanted' expected, found '$token'"
    }
}

proc verilog::lib_unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# statements as {attribute NAME VALUE LINE}, {complex NAME ARGS LINE} or {group NAME ARGS BODY LINE}
proc verilog::lib_statements {path tokens position inside} {
    upvar 1 $position at
    set statements {}
    while {1} {
        if {$at >= [llength $tokens]} {
            if {$inside} {error "$path: a group is not closed"}
            return $statements
        }
        lassign [lib_take $path $tokens at] name line
        if {$name eq "\}"} {
            if {!$inside} {error "$path:$line: '\}' without a group"}
            return $statements
        }
        if {[string index $name 0] eq "\"" || $name in {\{ ( ) : ; ,}} {
            error "$path:$line: a name expected, found '$name'"
        }

        lassign [lib_take $path $tokens at] token token_line
        switch -- $token {
            : {
                lassign [lib_take $path $tokens at] value value_line
                if {$value in {\{ \} ( ) : ; ,}} {
                    error "$path:$value_line: a value for $name expected, found '$value'"
                }
                lib_expect $path $tokens at \;
                lappend statements [list attribute $name [lib_unquote $value] $line]
            }
            ( {
                set arguments {}
                set wanted value
                while {1} {
                    lassign [lib_take $path $tokens at] value value_line
                    if {$value eq ")" && $wanted ne "separator" && [llength $arguments]} {
                        error "$path:$value_line: an argument of $name expected after ','"
                    }
                    if {$value eq ")"} break
                    if {$wanted eq "separator"} {
                        if {$value ne ","} {error "$path:$value_line: ',' or ')' expected in $name, found '$value'"}
                        set wanted value
                        continue
                    }
                    if {$value in {\{ \} ( : ; ,}} {
                        error "$path:$value_line: an argument of $name expected, found '$value'"
                    }
                    lappend arguments [lib_unquote $value]
                    set wanted separator
                }
                lassign [lib_take $path $tokens at] next next_line
                if {$next eq ";"} {
                    lappend statements [list complex $name $arguments $line]
                } elseif {$next eq "\{"} {
                    lappend statements [list group $name $arguments [lib_statements $path $tokens at 1] $line]
                } else {
                    error "$path:$next_line: ';' or '\{' expected after $name (...), found '$next'"
                }
            }
            default {
                error "$path:$token_line: ':' or '(' expected after $name, found '$token'"
            }
        }
    }
}

proc verilog::read_liberty {path} {
    set tokens [lib_tokens $path [charfiles::slurp $path "Liberty file"]]
    set at 0
    set statements [lib_statements $path $tokens at 0]
    set libraries [lib_groups $statements library]
    if {[llength $statements] != 1 || [llength $libraries] != 1} {
        error "$path: one library group expected"
    }
    return [lindex $libraries 0]
}

proc verilog::lib_groups {statements name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc verilog::lib_member {path parent kind name} {
    set found {}
    foreach group [lib_groups [lindex $parent 3] $kind] {
        if {$name in [lindex $group 2]} {lappend found $group}
    }
    if {[llength $found] == 0} {
        error "$path: no $kind $name in [lindex $parent 1] [lindex $parent 2]"
    }
    if {[llength $found] > 1} {
        error "$path: $kind $name appears [llength $found] times in [lindex $parent 1] [lindex $parent 2]"
    }
    return [lindex $found 0]
}

proc verilog::lib_attribute {group name} {
    set values {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            lappend values [lindex $statement 2]
        }
    }
    return $values
}

proc verilog::lib_complex {group name} {
    set found {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc verilog::numbers {path line text count what} {
    set values {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![charfiles::number $field]} {
            error "$path:$line: $what holds '$field', not a number"
        }
        lappend values $field
    }
    if {[llength $values] != $count} {
        error "$path:$line: $what has [llength $values] values, expected $count"
    }
    return $values
}

# value of a 7x7 delay table at the middle point, the 4th slew and the 4th load
proc verilog::middle_value {path group what} {
    variable size
    variable middle
    set line [lindex $group 4]
    foreach index {index_1 index_2} {
        set found [lib_complex $group $index]
        if {[llength $found] > 1} {error "$path:$line: $what has $index twice"}
        if {[llength $found] == 1} {
            lassign [lindex $found 0] - - arguments index_line
            if {[llength $arguments] != 1} {error "$path:$index_line: $index of $what should be one string"}
            numbers $path $index_line [lindex $arguments 0] $size "$index of $what"
        }
    }
    set found [lib_complex $group values]
    if {[llength $found] != 1} {
        error "$path:$line: $what has [llength $found] values tables, expected 1"
    }
    lassign [lindex $found 0] - - rows values_line
    if {[llength $rows] != $size} {
        error "$path:$values_line: $what has [llength $rows] rows, expected $size"
    }
    set table {}
    foreach row $rows {
        lappend table [numbers $path $values_line $row $size "a row of $what"]
    }
    return [lindex $table $middle $middle]
}

# middle-point rise and fall delays of each arc to an output, by related pin
proc verilog::lib_delays {path library cell output} {
    set cell_group [lib_member $path $library cell $cell]
    set pin [lib_member $path $cell_group pin $output]
    set delays [dict create]
    foreach timing [lib_groups [lindex $pin 3] timing] {
        set line [lindex $timing 4]
        set related [lib_attribute $timing related_pin]
        if {[llength $related] != 1 || [llength [lindex $related 0]] == 0} {
            error "$path:$line: a timing group of $cell $output needs one related_pin"
        }
        set found {}
        foreach edge {rise fall} {
            set tables [lib_groups [lindex $timing 3] cell_$edge]
            if {[llength $tables] > 1} {
                error "$path:$line: timing group of $cell $output has cell_$edge twice"
            }
            if {[llength $tables] == 1} {
                dict set found $edge [middle_value $path [lindex $tables 0] "cell_$edge of $cell $output"]
            }
        }
        if {[dict size $found] == 0} {
            error "$path:$line: timing group of $cell $output has neither cell_rise nor cell_fall"
        }

        # a group with one edge gives it to both
        foreach edge {rise fall} other {fall rise} {
            if {![dict exists $found $edge]} {dict set found $edge [dict get $found $other]}
        }
        foreach input [lindex $related 0] {
            if {[dict exists $delays $input]} {
                error "$path:$line: $cell has two timing groups from $input to $output"
            }
            dict set delays $input $found
        }
    }
    return $delays
}

proc verilog::libraries {root} {
    variable corners
    set libraries [dict create]
    foreach {role file} $corners {
        set path [file join $root build lib $file]
        dict set libraries $role [dict create path $path library [read_liberty $path]]
    }
    return $libraries
}

proc verilog::delay {value} {
    return [format %.4g $value]
}

proc verilog::specify_lines {table output libraries} {
    set cell [dict get $table cell]
    set arcs {}
    foreach role {min typ max} {
        set path [dict get $libraries $role path]
        set delays [lib_delays $path [dict get $libraries $role library] $cell $output]
        foreach input [dict keys $delays] {
            if {$input ni [dict get $table inputs]} {
                error "$path: $cell has a timing group from $input to $output, but $input is not an input of the table"
            }
        }
        foreach input [dict get $table inputs] {
            if {![dict exists $delays $input]} {
                error "$path: $cell has no timing group from $input to $output"
            }
            foreach edge {rise fall} {
                dict lappend arcs $input,$edge [delay [dict get $delays $input $edge]]
            }
        }
    }

    set lines {}
    foreach input [dict get $table inputs] {
        set rise [join [dict get $arcs $input,rise] :]
        set fall [join [dict get $arcs $input,fall] :]
        lappend lines "($input => $output) = ($rise, $fall);"
    }
    return $lines
}

proc verilog::model_text {root cell libraries} {
    variable generator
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

    foreach role {min typ max} {
        lib_member [dict get $libraries $role path] [dict get $libraries $role library] cell $cell
    }

    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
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
        } else {
            lappend logic "    ${cell}_$output core_$output ($output, [join $inputs {, }]);"
            lappend specify {*}[specify_lines $table $output $libraries]
        }
        incr index
    }
    if {[llength $logic]} {lappend body "" {*}$logic}
    if {[llength $specify]} {
        lappend body "" "    specify" "        // delays at the 4th slew and 4th load of each 7x7 table"
        foreach line $specify {lappend body "        $line"}
        lappend body "    endspecify"
    }

    set lines [list \
        "// generated by $generator from build/char/$cell.table and build/lib/sicle_*.lib" \
        "`timescale 1ns/1ps" \
        "`celldefine"]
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

proc verilog::write {root mode cell {libraries {}}} {
    set paths [paths $root $cell]
    if {$mode eq "udp"} {
        set text [udp_text [load_table [dict get $paths table] $cell]]
    } else {
        set text [model_text $root $cell $libraries]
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

    set libraries {}
    if {$mode eq "model" && [catch {libraries $folder} libraries]} {
        puts stderr "verilog: $libraries"
        return 1
    }
    set status 0
    foreach cell $cells {
        if {[catch {write $folder $mode $cell $libraries} problem]} {
            puts stderr "verilog: $cell: $problem"
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [verilog::main $argv]
}
