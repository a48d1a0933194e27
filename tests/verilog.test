package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-verilog-[pid]]]
file mkdir $work

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc save {path data} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# made-up arcs, not characterisation results. Each delay table holds BASE + slew / 10 + load (ns, pF),
# which bilinear interpolation gives exactly, so at 0.04 ns and 0.007 pF a delay reads BASE + 0.011.
# BASE is 0.05 at ff, 0.1 at tt and 0.2 at ss, plus the offset of the arc below.
set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
set bases {ff {0.05 1.32 -40} tt {0.1 1.2 25} ss {0.2 1.08 125}}
set offsets {
    INVX1 {{A Y rise negative_unate 0} {A Y fall negative_unate 0.4}}
    C2X1 {{A Y rise positive_unate 0.6} {A Y fall positive_unate 0.8} {B Y rise positive_unate 1.0} {B Y fall positive_unate 1.2}}
    TIE {}
    MUTEX2X1 {{R1 G1 rise positive_unate 0} {R1 G1 fall positive_unate 0.2} {R2 G2 rise positive_unate 0.1}
        {R2 G2 fall positive_unate 0.3} {R1 G2 rise negative_unate 0.5} {R2 G1 rise negative_unate 0.4}}
}

proc arcs_text {cell corner} {
    lassign [dict get $::bases $corner] base vdd temp
    set lines [list "cell $cell" "corner $corner vdd $vdd temp $temp" "slews $::slews" "loads $::loads"]
    foreach arc [dict get $::offsets $cell] {
        lassign $arc related pin edge sense offset
        set delays {}
        foreach slew $::slews {
            foreach load $::loads {
                lappend delays [format %.6g [expr {$base + $offset + $slew / 10 + $load}]]
            }
        }
        set transitions [lmap value $delays {format %.6g [expr {$value + 5}]}]
        lappend lines "arc related $related pin $pin edge $edge sense $sense delay {$delays}\
            transition {$transitions} energy {[lrepeat 49 0.01]}"
    }
    return "[join $lines \n]\n"
}

proc arcs {folder corner cell} {
    return [file join $folder build char $corner $cell.arcs]
}

# a scratch project with the sample tables and, unless told, the made-up arcs at every corner
proc tree {name {with_arcs 1}} {
    set folder [file join $::work $name]
    file mkdir [file join $folder build char]
    foreach cell {INVX1 C2X1 TIE TAP} {
        file copy [file join $::cases $cell.table] [file join $folder build char]
    }
    if {$with_arcs} {
        foreach corner {ff tt ss} {
            foreach cell {INVX1 C2X1 TIE} {
                save [arcs $folder $corner $cell] [arcs_text $cell $corner]
            }
        }
    }
    return $folder
}

# replaces the first match after an anchor, and a missing match stops the test so that no test runs on an unchanged file
proc edit {path from to {anchor ""}} {
    set data [text $path]
    set after [expr {$anchor eq "" ? 0 : [string first $anchor $data]}]
    set start [string first $from $data $after]
    if {$after < 0 || $start < 0} {error "test setup: '$from' is not in $path"}
    save $path [string replace $data $start [expr {$start + [string length $from] - 1}] $to]
}

# sets one field of the arc from an input with an edge, or drops the arc for the field "drop"
proc arc_edit {path related edge field {value ""}} {
    set lines {}
    set found 0
    foreach line [split [text $path] \n] {
        if {[lindex $line 0] eq "arc"} {
            set arc [lrange $line 1 end]
            if {[dict get $arc related] eq $related && [dict get $arc edge] eq $edge} {
                set found 1
                if {$field eq "drop"} continue
                dict set arc $field $value
                set line "arc $arc"
            }
        }
        lappend lines $line
    }
    if {!$found} {error "test setup: no arc from $related with edge $edge in $path"}
    save $path [join $lines \n]
}

proc table_file {folder cell inputs outputs next} {
    set lines [list "cell $cell" "inputs $inputs" "outputs $outputs"]
    foreach {inputs before after} $next {lappend lines "next $inputs $before $after"}
    save [file join $folder build char $cell.table] "[join $lines \n]\n"
}

proc rows {path} {
    set rows {}
    foreach line [split [text $path] \n] {
        if {[regexp {^\s+([01x?-][^/]*;)$} $line -> row]} {lappend rows $row}
    }
    return $rows
}

proc udp {folder cell} {
    return [verilog::write $folder udp $cell]
}

proc model {folder cell} {
    return [verilog::write $folder model $cell]
}

proc specify {path} {
    return [lsearch -all -inline -regexp [split [text $path] \n] {=>}]
}

# iverilog's only expected remark is its choice of the typ delays
proc icarus {args} {
    set status [catch {exec iverilog -g2005 {*}$args 2>@1} output]
    set remarks {}
    foreach line [split $output \n] {
        if {$line ne "" && ![string match {*: warning: Choosing typ expression.} $line]} {
            lappend remarks $line
        }
    }
    return [list $status $remarks]
}

proc script {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root char verilog.tcl] {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# UDPs
test verilog-udp-inverter {INVX1 is a combinational UDP without x rows} -body {
    text [udp [tree udp-inverter 0] INVX1]
} -result {// generated by char/verilog.tcl from build/char/INVX1.table

primitive INVX1_Y (Y, A);
    output Y;
    input A;

    table
    // A : Y
        0 : 1;
        1 : 0;
    endtable
endprimitive
}

test verilog-udp-celement {C2X1 holds on unequal inputs and keeps its level through an x that cannot change it} -body {
    set path [udp [tree udp-celement 0] C2X1]
    list [lsearch -inline [split [text $path] \n] primitive*] [lsearch -inline [split [text $path] \n] *reg*] [rows $path]
} -result {{primitive C2X1_Y (Y, A, B);} {    reg Y;} {{0 0 : ? : 0;} {0 1 : ? : -;} {1 0 : ? : -;} {1 1 : ? : 1;} {0 x : 0 : 0;} {1 x : 1 : 1;} {x 0 : 0 : 0;} {x 1 : 1 : 1;}}}

test verilog-udp-and-x {an AND gives 0 for an x beside a 0 and x otherwise} -body {
    set folder [tree udp-and 0]
    table_file $folder AND2 {A B} Y {00 0 0 00 1 0 01 0 0 01 1 0 10 0 0 10 1 0 11 0 1 11 1 1}
    rows [udp $folder AND2]
} -result {{0 0 : 0;} {0 1 : 0;} {1 0 : 0;} {1 1 : 1;} {0 x : 0;} {x 0 : 0;}}

test verilog-udp-float {a Z or X level becomes x} -body {
    set folder [tree udp-float 0]
    table_file $folder TRI A Y {0 0 1 0 1 1 1 0 Z 1 1 Z}
    table_file $folder LATCHX {A B} Y {00 0 0 00 1 1 01 0 0 01 1 1 10 0 0 10 1 0 11 0 X 11 1 X}
    list [rows [udp $folder TRI]] [rows [udp $folder LATCHX]]
} -result {{{0 : 1;} {1 : x;}} {{0 0 : ? : -;} {0 1 : ? : -;} {1 0 : ? : 0;} {1 1 : ? : x;} {0 x : ? : -;} {x 0 : 0 : 0;}}}

test verilog-udp-latch {a latch holds for any data while closed} -body {
    set folder [tree udp-latch 0]
    table_file $folder LATCH {E D} Q {00 0 0 00 1 1 01 0 0 01 1 1 10 0 0 10 1 0 11 0 1 11 1 1}
    rows [udp $folder LATCH]
} -result {{0 0 : ? : -;} {0 1 : ? : -;} {1 0 : ? : 0;} {1 1 : ? : 1;} {0 x : ? : -;} {x 0 : 0 : 0;} {x 1 : 1 : 1;}}

test verilog-udp-state-split {a state that changes the level gives one row per state} -body {
    set folder [tree udp-split 0]
    table_file $folder ODD A Y {0 0 0 0 1 1 1 0 1 1 1 X}
    rows [udp $folder ODD]
} -result {{0 : ? : -;} {1 : 0 : 1;} {1 : 1 : x;}}

test verilog-udp-constant {TIE and TAP get no primitive} -body {
    set folder [tree udp-constant 0]
    list [text [udp $folder TIE]] [text [udp $folder TAP]]
} -result {{// generated by char/verilog.tcl from build/char/TIE.table
} {// generated by char/verilog.tcl from build/char/TAP.table
}}

test verilog-udp-no-arcs {udp mode writes every sample cell with no arcs present} -body {
    set folder [tree udp-alone 0]
    set status [verilog::main [list -root $folder udp INVX1 C2X1 TIE TAP]]
    list $status [llength [glob -nocomplain -directory [file join $folder build char] */*.arcs]] \
        [lsort [glob -tails -directory [file join $folder build] -types f */* */*/*]]
} -result {0 0 {char/C2X1.table char/INVX1.table char/TAP.table char/TIE.table verilog/udp/C2X1.v verilog/udp/INVX1.v verilog/udp/TAP.v verilog/udp/TIE.v}}

test verilog-udp-garbled-table {a next record with a level outside 0, 1, Z and X is refused} -body {
    set folder [tree udp-garbled 0]
    edit [file join $folder build char C2X1.table] "next 11 0 1" "next 11 0 2"
    udp $folder C2X1
} -returnCodes error -match glob -result {*C2X1.table:*: outputs after '2' holds '2' (one of 0, 1, Z, X)}

test verilog-udp-missing-table {a cell without a table is refused} -body {
    udp [tree udp-missing 0] C3X1
} -returnCodes error -match glob -result {*build/char/C3X1.table: function table not found}

test verilog-udp-wrong-cell {a table of another cell is refused} -body {
    set folder [tree udp-wrong 0]
    file copy [file join $folder build char C2X1.table] [file join $folder build char C2X9.table]
    udp $folder C2X9
} -returnCodes error -match glob -result {*C2X9.table: holds cell 'C2X1', not C2X9}

test verilog-udp-pin-name {a pin name that Verilog cannot take is refused} -body {
    set folder [tree udp-pin 0]
    table_file $folder BAD 1A Y {0 0 1 0 1 1 1 0 0 1 1 0}
    udp $folder BAD
} -returnCodes error -match glob -result {*BAD.table: pin name '1A' is not a Verilog identifier}

test verilog-udp-two-outputs {a sequential cell with two outputs is refused} -body {
    set folder [tree udp-two 0]
    table_file $folder HOLD2 A {Y Z} {0 00 00 0 01 01 0 10 10 0 11 11 1 00 11 1 01 11 1 10 11 1 11 11}
    udp $folder HOLD2
} -returnCodes error -result {output Y holds state, and a sequential cell with more than one output (Y, Z) is modelled only as an arbiter: an arbiter has two requests and two grants}

test verilog-udp-two-outputs-arbiter {a two-output table that differs from an arbiter's names its first differing entry} -body {
    set folder [tree udp-two-arbiter 0]
    table_file $folder PAIR {R1 R2} {G1 G2} {00 00 00 00 01 00 00 10 00 00 11 00 01 00 01 01 01 01 01 10 01 01 11 01
        10 00 10 10 01 10 10 10 10 10 11 10 11 00 10 11 01 01 11 10 10 11 11 XX}
    udp $folder PAIR
} -returnCodes error -result {output G1 holds state, and a sequential cell with more than one output (G1, G2) is modelled only as an arbiter: inputs 11 with outputs 00 give 10, not XX}

test verilog-udp-constant-unknown {an output that is X in every state is refused} -body {
    set folder [tree udp-unknown 0]
    table_file $folder DEAD A Y {0 0 X 0 1 X 1 0 X 1 1 X}
    udp $folder DEAD
} -returnCodes error -result {output Y is X in every state, so it has no logic to model}

test verilog-udp-no-inputs {an output without inputs that is not constant is refused} -body {
    set folder [tree udp-noinputs 0]
    table_file $folder KEEP "" Y {- 0 0 - 1 1}
    udp $folder KEEP
} -returnCodes error -result {output Y has no inputs to drive it but is not constant}

# models
test verilog-model-inverter {INVX1's model holds its UDP, its ports and its delays} -body {
    set folder [tree model-inverter]
    udp $folder INVX1
    text [model $folder INVX1]
} -result {// generated by char/verilog.tcl from build/char/INVX1.table and build/char/{ff,tt,ss}/INVX1.arcs
`timescale 1ns/1ps
`celldefine

primitive INVX1_Y (Y, A);
    output Y;
    input A;

    table
    // A : Y
        0 : 1;
        1 : 0;
    endtable
endprimitive

module INVX1 (A, Y);
    input A;
    output Y;

    INVX1_Y core_Y (Y, A);

    specify
        // delays at 0.04 ns input slew and 0.007 pF load
        (A => Y) = (0.061:0.111:0.211, 0.461:0.511:0.611);
    endspecify
endmodule
`endcelldefine
}

test verilog-model-celement {C2X1 has one path from each input, min from ff, typ from tt, max from ss} -body {
    set folder [tree model-celement]
    udp $folder C2X1
    specify [model $folder C2X1]
} -result {{        (A => Y) = (0.661:0.711:0.811, 0.861:0.911:1.011);} {        (B => Y) = (1.061:1.111:1.211, 1.261:1.311:1.411);}}

test verilog-model-tie {TIE's outputs are assigned} -body {
    set folder [tree model-tie]
    udp $folder TIE
    text [model $folder TIE]
} -result {// generated by char/verilog.tcl from build/char/TIE.table and build/char/{ff,tt,ss}/TIE.arcs
`timescale 1ns/1ps
`celldefine

module TIE (HI, LO);
    output HI, LO;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
}

test verilog-model-tap {TAP's module is empty and reads no arcs} -body {
    set folder [tree model-tap 0]
    udp $folder TAP
    text [model $folder TAP]
} -result {// generated by char/verilog.tcl from build/char/TAP.table
`timescale 1ns/1ps
`celldefine

module TAP ();
endmodule
`endcelldefine
}

test verilog-model-one-edge {an input with an arc of one edge uses it for both} -body {
    set folder [tree model-one-edge]
    udp $folder INVX1
    arc_edit [arcs $folder tt INVX1] A fall drop
    arc_edit [arcs $folder ss INVX1] A rise drop
    specify [model $folder INVX1]
} -result {{        (A => Y) = (0.061:0.111:0.611, 0.461:0.111:0.611);}}

test verilog-model-format {delays are printed with four significant digits} -body {
    set folder [tree model-format]
    udp $folder INVX1
    arc_edit [arcs $folder tt INVX1] A rise delay [lrepeat 49 1.33449e-1]
    arc_edit [arcs $folder ff INVX1] A rise delay [lrepeat 49 8.3e-02]
    arc_edit [arcs $folder ss INVX1] A rise delay [lrepeat 49 0.2333333]
    specify [model $folder INVX1]
} -result {{        (A => Y) = (0.083:0.1334:0.2333, 0.461:0.511:0.611);}}

test verilog-model-table-change {a changed table reaches the model only through udp mode} -body {
    set folder [tree model-change]
    udp $folder INVX1
    edit [file join $folder build char INVX1.table] "next 1 0 0\nnext 1 1 0" "next 1 0 Z\nnext 1 1 Z"
    set stale [catch {model $folder INVX1} problem]
    udp $folder INVX1
    list $stale [string match {*INVX1.v is out of date with *INVX1.table, run 'char/verilog.tcl udp INVX1' again} $problem] \
        [rows [model $folder INVX1]]
} -result {1 1 {{0 : 1;} {1 : x;}}}

test verilog-model-no-udp {a model without its UDP file is refused} -body {
    model [tree model-no-udp] INVX1
} -returnCodes error -match glob -result {*build/verilog/udp/INVX1.v: UDP file not found, run 'char/verilog.tcl udp INVX1' first}

# interpolation
proc grid {} {
    set values {}
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 7} {incr column} {lappend values [expr {10 * $row + $column}]}
    }
    return $values
}

# In the first span 0.08 ns lies 0.78718 of the way from 0.0186 to 0.0966 ns, and 5 fF lies 0.17857
# of the way from 1 to 23.4 fF, so the value is 0.06 * 0.21282 * 0.82143 + 0.12 * 0.21282 * 0.17857
# + 0.10 * 0.78718 * 0.82143 + 0.20 * 0.78718 * 0.17857 = 0.10782. In the span of rows 4 and 5 and
# columns 5 and 6, 1 ns lies 0.57731 of the way from 0.6408 to 1.263 ns and 0.2 pF 0.16667 of the
# way from 0.18 to 0.3 pF, which gives 1 * 0.42269 * 0.83333 + 2 * 0.42269 * 0.16667
# + 3 * 0.57731 * 0.83333 + 5 * 0.57731 * 0.16667 = 2.41750.
test verilog-interpolate {a value between table points, with rows by slew and columns by load} -body {
    set values [lrepeat 49 9]
    foreach {index value} {0 0.06 1 0.12 7 0.10 8 0.20 33 1 34 2 40 3 41 5} {lset values $index $value}
    list [format %.5f [tables::interpolate $slews $loads $values 0.08 0.005]] \
        [format %.5f [tables::interpolate $slews $loads $values 1.0 0.2]]
} -result {0.10782 2.41750}

test verilog-interpolate-points {a table point gives its own value, the first and last included} -body {
    lmap {slew load} {0.0186 0.001 0.3294 0.0648 2.5074 0.3 2.5074 0.001 0.0186 0.3 0.0966 0.0234} {
        format %.9g [tables::interpolate $slews $loads [grid] $slew $load]
    }
} -result {0 33 66 60 6 11}

test verilog-interpolate-outside {a slew or load just past either end of the index is refused} -body {
    lmap {slew load} {0.0185 0.001 2.5075 0.001 0.0186 0.0009 0.0186 0.3001} {
        catch {tables::interpolate $slews $loads [grid] $slew $load} problem
        set problem
    }
} -result {{slew 0.0185 is outside the table's 0.0186 to 2.5074} {slew 2.5075 is outside the table's 0.0186 to 2.5074} {load 0.0009 is outside the table's 0.001 to 0.3} {load 0.3001 is outside the table's 0.001 to 0.3}}

test verilog-interpolate-garbled {a table of the wrong size or a point that is not a number is refused} -body {
    list [catch {tables::interpolate $slews $loads [lrange [grid] 0 end-1] 0.04 0.007} short] $short \
        [catch {tables::interpolate $slews $loads [grid] 0.04ns 0.007} unit] $unit
} -result {1 {a table of 48 values for 7 slews and 7 loads} 1 {slew '0.04ns' is not a number}}

# arcs problems
test verilog-arcs-missing-file {a missing arcs file is refused} -body {
    set folder [tree arcs-missing]
    udp $folder INVX1
    file delete [arcs $folder ss INVX1]
    model $folder INVX1
} -returnCodes error -match glob -result {*build/char/ss/INVX1.arcs: arcs not found}

test verilog-arcs-missing-cell {an arcs file of another cell is refused, even for constant outputs} -body {
    set folder [tree arcs-missing-cell]
    udp $folder C2X1
    udp $folder TIE
    edit [arcs $folder ff C2X1] "cell C2X1" "cell C2X9"
    file delete [arcs $folder tt TIE]
    list [catch {model $folder C2X1} one] $one [catch {model $folder TIE} two] $two
} -match glob -result {1 {*build/char/ff/C2X1.arcs: holds cell 'C2X9', not C2X1} 1 {*build/char/tt/TIE.arcs: arcs not found}}

test verilog-arcs-wrong-corner {an arcs file of another corner is refused} -body {
    set folder [tree arcs-wrong-corner]
    udp $folder INVX1
    edit [arcs $folder ss INVX1] "corner ss vdd 1.08 temp 125" "corner tt vdd 1.2 temp 25"
    model $folder INVX1
} -returnCodes error -match glob -result {*build/char/ss/INVX1.arcs: holds corner 'tt', not ss}

test verilog-arcs-missing-arc {an input without an arc is refused} -body {
    set folder [tree arcs-missing-arc]
    udp $folder C2X1
    arc_edit [arcs $folder tt C2X1] B rise drop
    arc_edit [arcs $folder tt C2X1] B fall drop
    model $folder C2X1
} -returnCodes error -match glob -result {*build/char/tt/C2X1.arcs: C2X1 has no arc from B to Y}

test verilog-arcs-duplicate {two arcs from one input with one edge are refused} -body {
    set folder [tree arcs-duplicate]
    udp $folder C2X1
    arc_edit [arcs $folder ss C2X1] B rise related A
    model $folder C2X1
} -returnCodes error -match glob -result {*build/char/ss/C2X1.arcs:7: the arc from A to Y rise appears twice}

test verilog-arcs-foreign-pin {an arc from or to a pin that the table lacks is refused} -body {
    set from [tree arcs-foreign-from]
    udp $from INVX1
    arc_edit [arcs $from ff INVX1] A fall related C
    set to [tree arcs-foreign-to]
    udp $to INVX1
    arc_edit [arcs $to ss INVX1] A fall pin Z
    list [catch {model $from INVX1} one] $one [catch {model $to INVX1} two] $two
} -match glob -result {1 {*ff/INVX1.arcs: INVX1 has an arc from C to Y, but C is not an input of the table} 1 {*ss/INVX1.arcs: INVX1 has an arc from A to Z, but Z is not an output of the table}}

test verilog-arcs-table-size {a delay table of 48 or 50 values is refused} -body {
    set problems {}
    foreach values [list [lrange [grid] 0 end-1] [concat [grid] 1]] {
        set folder [tree arcs-table-size-[llength $values]]
        udp $folder INVX1
        arc_edit [arcs $folder tt INVX1] A rise delay $values
        catch {model $folder INVX1} problem
        lappend problems [regsub {^.*arcs:\d+: } $problem ""]
    }
    set problems
} -result {{delay of A to Y has 48 values, expected 49} {delay of A to Y has 50 values, expected 49}}

test verilog-arcs-index {6 slews or 8 loads are refused} -body {
    set problems {}
    foreach {from to} {"slews 0.0186 0.0966 " "slews 0.0966 " "loads 0.001 " "loads 0.0005 0.001 "} {
        set folder [tree arcs-index-[llength $problems]]
        udp $folder INVX1
        edit [arcs $folder ff INVX1] $from $to
        catch {model $folder INVX1} problem
        lappend problems [regsub {^.*arcs:\d+: } $problem ""]
    }
    set problems
} -result {{slews has 6 values, expected 7} {loads has 8 values, expected 7}}

test verilog-arcs-point-outside {arcs whose index does not reach the point are refused} -body {
    set folder [tree arcs-point-outside]
    udp $folder INVX1
    edit [arcs $folder tt INVX1] "slews 0.0186 " "slews 0.05 "
    model $folder INVX1
} -returnCodes error -match glob -result {*build/char/tt/INVX1.arcs: A to Y rise: slew 0.04 is outside the table's 0.05 to 2.5074}

test verilog-arcs-garbled-number {a value that is not a number is refused} -body {
    set folder [tree arcs-garbled]
    udp $folder INVX1
    set problems {}
    foreach garbled {0.1x3 nan {} 0x10 1e400} {
        set path [save [arcs $folder tt INVX1] [arcs_text INVX1 tt]]
        arc_edit $path A rise delay [lreplace [grid] 24 24 $garbled]
        catch {model $folder INVX1} problem
        lappend problems [regsub {^.*arcs:\d+: } $problem ""]
    }
    set problems
} -result {{delay of A to Y holds '0.1x3', not a number} {delay of A to Y holds 'nan', not a number} {delay of A to Y holds '', not a number} {delay of A to Y holds '0x10', not a number} {delay of A to Y holds '1e400', not a number}}

# arcs files as the models read them
test verilog-arcs-comments {comment and blank lines are skipped, and line numbers hold} -body {
    set folder [tree arcs-comments]
    udp $folder INVX1
    set path [arcs $folder tt INVX1]
    save $path "# a comment\n\n[text $path]"
    arc_edit $path A fall delay [lreplace [grid] 3 3 x]
    model $folder INVX1
} -returnCodes error -match glob -result {*build/char/tt/INVX1.arcs:8: delay of A to Y holds 'x', not a number}

test verilog-arcs-unreadable {a line that is not a list is refused with its number} -body {
    set folder [tree arcs-unreadable]
    udp $folder INVX1
    edit [arcs $folder ff INVX1] "delay \{" "delay \{\{"
    model $folder INVX1
} -returnCodes error -match glob -result {*build/char/ff/INVX1.arcs:5: cannot read 'arc related A pin Y edge rise *'}

test verilog-arcs-records {a missing record, an unknown one and an arc before the index are refused} -body {
    set problems {}
    foreach {from to} [list "corner tt" "# corner tt" "cell INVX1" "cell INVX1\nload 1" \
        "slews $slews\nloads $loads" "arc related A pin Y edge fall sense negative_unate delay {[grid]}"] {
        set folder [tree arcs-records-[llength $problems]]
        udp $folder INVX1
        edit [arcs $folder tt INVX1] $from $to
        catch {model $folder INVX1} problem
        lappend problems [regsub {^.*INVX1.arcs} $problem ""]
    }
    set problems
} -result {{: no 'corner' record} {:2: unknown record 'load'} {:3: an arc before the slews and loads}}

# Icarus
proc project {name} {
    set folder [tree $name]
    foreach cell {INVX1 C2X1 TIE TAP} {
        udp $folder $cell
        model $folder $cell
    }
    return $folder
}

test verilog-icarus-files {iverilog compiles every model and every UDP file} -body {
    set folder [project icarus-files]

    # iverilog refuses a file without a module, so each UDP file is compiled beside an empty one
    set top [save [file join $folder top.v] "module top;\nendmodule\n"]
    set results {}
    foreach cell {INVX1 C2X1 TIE TAP} {
        lappend results $cell [icarus -o /dev/null [file join $folder build verilog $cell.v]]
        lappend results udp/$cell [icarus -o /dev/null [file join $folder build verilog udp $cell.v] $top]
    }
    set results
} -result {INVX1 {0 {}} udp/INVX1 {0 {}} C2X1 {0 {}} udp/C2X1 {0 {}} TIE {0 {}} udp/TIE {0 {}} TAP {0 {}} udp/TAP {0 {}}}

test verilog-icarus-celement {C2X1 follows its inputs when they agree and holds otherwise, also through an x} -body {
    set folder [project icarus-celement]
    set bench [save [file join $folder bench.v] {`timescale 1ns/1ps
module bench;
    reg A, B;
    wire Y, HI, LO, YN;

    C2X1 dut (.A(A), .B(B), .Y(Y));
    INVX1 inverter (.A(Y), .Y(YN));
    TIE tie (.HI(HI), .LO(LO));
    TAP tap ();

    initial begin
        A = 1; B = 1; #5 $write("%b", Y);
        A = 0; #5 $write(" %b", Y);
        B = 0; #5 $write(" %b", Y);
        A = 1; #5 $write(" %b", Y);
        A = 0; #5 B = 1'bx; #5 $write(" %b", Y);
        B = 1; A = 1; #5 B = 1'bx; #5 A = 0; #5 $write(" %b", Y);
        $display(" %b %b %b", YN, HI, LO);
    end
endmodule
}]
    set compiled [icarus -gspecify -o [file join $folder bench.vvp] $bench {*}[glob -directory [file join $folder build verilog] *.v]]
    list $compiled [exec vvp -n [file join $folder bench.vvp]]
} -result {{0 {}} {1 1 0 0 0 x x 1 0}}

# the arbiter, from a copy of MUTEX2X1's measured table and the made-up arcs
proc arbiter {name} {
    set folder [file join $::work $name]
    file mkdir [file join $folder build char]
    file copy [file join $::cases MUTEX2X1.table] [file join $folder build char]
    foreach corner {ff tt ss} {
        save [arcs $folder $corner MUTEX2X1] [arcs_text MUTEX2X1 $corner]
    }
    udp $folder MUTEX2X1
    model $folder MUTEX2X1
    return $folder
}

proc icarus2012 {folder bench} {
    set path [save [file join $folder bench.v] $bench]
    set status [catch {exec iverilog -g2012 -gspecify -o [file join $folder bench.vvp] $path \
        [file join $folder build verilog MUTEX2X1.v] 2>@1} output]
    set remarks [lsearch -all -inline -not [split $output \n] {*: warning: Choosing typ expression.}]
    if {$status || [llength [lsearch -all -inline -not $remarks ""]]} {
        error "iverilog: $output"
    }
    return [exec vvp -n [file join $folder bench.vvp]]
}

test verilog-udp-arbiter {MUTEX2X1's UDP file holds no primitive} -body {
    text [udp [tree udp-arbiter 0] MUTEX2X1]
} -setup {
    file mkdir [file join $work udp-arbiter build char]
    file copy -force [file join $cases MUTEX2X1.table] [file join $work udp-arbiter build char]
} -result {// generated by char/verilog.tcl from build/char/MUTEX2X1.table
}

test verilog-model-arbiter {MUTEX2X1's model: R1 wins a tie, a grant waits for the other to fall, a path from each request to each grant} -body {
    text [file join [arbiter model-arbiter] build verilog MUTEX2X1.v]
} -result {// generated by char/verilog.tcl from build/char/MUTEX2X1.table and build/char/{ff,tt,ss}/MUTEX2X1.arcs
`timescale 1ns/1ps
`celldefine

module MUTEX2X1 (R1, R2, G1, G2);
    input R1, R2;
    output G1, G2;

    reg grant_G1, grant_G2;

    // requests that change in one time step are read together after #0, and R1 wins such a tie
    // a grant rises only after the other grant's output has fallen, so the two are never both 1
    always @(R1 or R2 or G1 or G2) begin
        #0;
        if (R1 !== 1'b1) grant_G1 = R1 === 1'b0 ? 1'b0 : 1'bx;
        if (R2 !== 1'b1) grant_G2 = R2 === 1'b0 ? 1'b0 : 1'bx;
        if (R1 === 1'b1 && grant_G2 === 1'b0 && G2 === 1'b0) grant_G1 = 1'b1;
        if (R2 === 1'b1 && grant_G1 === 1'b0 && G1 === 1'b0) grant_G2 = 1'b1;
    end

    assign G1 = grant_G1;
    assign G2 = grant_G2;

    specify
        // delays at 0.04 ns input slew and 0.007 pF load
        (R1 => G1) = (0.061:0.111:0.211, 0.261:0.311:0.411);
        (R2 => G1) = (0.461:0.511:0.611, 0.461:0.511:0.611);
        (R1 => G2) = (0.561:0.611:0.711, 0.561:0.611:0.711);
        (R2 => G2) = (0.161:0.211:0.311, 0.361:0.411:0.511);
    endspecify
endmodule
`endcelldefine
}

test verilog-arbiter-fixed-winner {a table that names a winner for requests that rose together is refused} -body {
    set folder [file join $work arbiter-fixed]
    file mkdir [file join $folder build char]
    save [file join $folder build char MUTEX2X1.table] \
        [string map {"next 11 00 XX" "next 11 00 01"} [text [file join $cases MUTEX2X1.table]]]
    udp $folder MUTEX2X1
} -returnCodes error -result {output G1 holds state, and a sequential cell with more than one output (G1, G2) is modelled only as an arbiter: inputs 11 with outputs 00 give 01, not XX}

test verilog-yosys-arbiter {yosys reads MUTEX2X1's model} -body {
    set log [exec yosys -p "read_verilog [file join [arbiter yosys-arbiter] build verilog MUTEX2X1.v]" 2>@1]
    list [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}] [regexp {Successfully finished Verilog frontend} $log]
} -result {{} 1}

# both requests rise together: from one process, and from two processes in either order
test verilog-icarus-arbiter-tie {requests that rise in one time step give exactly one grant, G1} -body {
    icarus2012 [arbiter icarus-arbiter-tie] {`timescale 1ns/1ps
module bench;
    reg R1, R2, S1, S2;
    wire G1, G2, H1, H2, K1, K2;

    MUTEX2X1 together (.R1(R1), .R2(R2), .G1(G1), .G2(G2));
    MUTEX2X1 first (.R1(S1), .R2(S2), .G1(H1), .G2(H2));
    MUTEX2X1 second (.R1(S2), .R2(S1), .G1(K1), .G2(K2));

    initial begin
        R1 = 0; R2 = 0; S1 = 0; S2 = 0;
        #5 R1 = 1; R2 = 1;
        #5 $display("%b%b %b%b %b%b", G1, G2, H1, H2, K1, K2);
    end
    initial #5 S1 = 1;
    initial #5 S2 = 1;
endmodule
}
} -result {10 10 10}

test verilog-icarus-arbiter-waiting {the waiting side is granted when the winner releases, after the winner's grant falls} -body {
    icarus2012 [arbiter icarus-arbiter-waiting] {`timescale 1ns/1ps
module bench;
    reg R1, R2;
    wire G1, G2;
    real released;

    MUTEX2X1 dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));

    always @(G1 or G2) if (released > 0) $display("%0.3f %b%b", $realtime - released, G1, G2);

    initial begin
        released = 0;
        R1 = 0; R2 = 0;
        #5 R1 = 1;
        #5 R2 = 1;
        #5 released = $realtime; R1 = 0;
        #5 released = $realtime; R1 = 1;
        #5 released = $realtime; R2 = 0;
    end
endmodule
}
} -result {0.311 00
0.611 01
0.411 00
0.511 10}

# requests that rise and fall at random, some in one time step and many faster than the delays
test verilog-icarus-arbiter-random {over 4000 random request moves the grants are never both 1, and each settles to exactly one for a request} -body {
    icarus2012 [arbiter icarus-arbiter-random] {`timescale 1ns/1ps
module bench;
    reg R1, R2;
    wire G1, G2;
    integer seed, move, both, wrong, served1, served2, gap;

    MUTEX2X1 dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));

    always @(G1 or G2) if (G1 === 1'b1 && G2 === 1'b1) both = both + 1;
    always @(posedge G1) served1 = served1 + 1;
    always @(posedge G2) served2 = served2 + 1;

    initial begin
        seed = 16; both = 0; wrong = 0; served1 = 0; served2 = 0;
        R1 = 0; R2 = 0;
        #5;
        for (move = 0; move < 4000; move = move + 1) begin
            case ($unsigned($random(seed)) % 3)
                0: R1 = ~R1;
                1: R2 = ~R2;
                2: begin R1 = ~R1; R2 = ~R2; end
            endcase
            gap = $unsigned($random(seed)) % 4;
            case (gap)
                0: ;
                1: #0.05;
                2: #0.4;
                3: begin
                    #3;
                    if ((R1 | R2) ? (G1 + G2 != 1 || (G1 && !R1) || (G2 && !R2)) : (G1 | G2)) wrong = wrong + 1;
                end
            endcase
        end
        $display("both %0d wrong %0d served %0d %0d", both, wrong, served1 > 100, served2 > 100);
    end
endmodule
}
} -result {both 0 wrong 0 served 1 1}

# command line
test verilog-main-usage {a call without a mode or a cell is refused} -body {
    list [script] [script model] [script -root /tmp udp] [script sim INVX1]
} -match glob -result {{2 {usage: *}} {2 {usage: *}} {2 {usage: *}} {2 {usage: tclsh char/verilog.tcl \[-root DIR\] udp|model CELL ...}}}

test verilog-main-failures {a failing cell is named and the others are still written} -body {
    set folder [tree main-failures]
    script -root $folder udp INVX1 C2X1
    edit [arcs $folder tt C2X1] "cell C2X1" "cell C2X9"
    set result [script -root $folder model C2X1 INVX1]
    list [lindex $result 0] [string match {verilog: C2X1: *build/char/tt/C2X1.arcs: holds cell 'C2X9', not C2X1} [lindex $result 1]] \
        [file exists [file join $folder build verilog INVX1.v]] [file exists [file join $folder build verilog C2X1.v]]
} -result {1 1 1 0}

test verilog-main-no-arcs {model mode without arcs files writes nothing} -body {
    set folder [tree main-no-arcs 0]
    script -root $folder udp INVX1
    set result [script -root $folder model INVX1]
    list [lindex $result 0] [string match {verilog: INVX1: *build/char/ff/INVX1.arcs: arcs not found} [lindex $result 1]] \
        [file exists [file join $folder build verilog INVX1.v]]
} -result {1 1 0}

file delete -force $work
cleanupTests
