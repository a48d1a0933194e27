package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]

set cases [file join $root tests cases char]
set work [file normalize [file join /tmp sicle-liberty-[pid]]]
file mkdir $work
set cells {INVX1 C2X1 C2PX1 TIE TAP FILL1 MUTEX2X1}
set widths {INVX1 1.440 C2X1 3.840 C2PX1 3.840 TIE 1.920 TAP 0.960 FILL1 0.480 MUTEX2X1 6.240}

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

proc put {path data} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# a tree of the sample tables and arcs, one-line LEF macros, the cell files and the limits file, whose
# [library] lists the sample cells
proc tree {name} {
    set top [file join $::work $name]
    file mkdir [file join $top build char tt]
    foreach path [glob -directory $::cases *.table] {
        file copy -force $path [file join $top build char]
    }
    put [file join $top build char FILL1.table] \
        [string map {"cell TAP" "cell FILL1"} [text [file join $::cases TAP.table]]]
    foreach path [glob -directory [file join $::cases tt] *.arcs] {
        file copy -force $path [file join $top build char tt]
    }
    foreach cell $::cells {
        put [file join $top cells $cell.tcl] [text [file join $::root cells $cell.tcl]]
        put [file join $top build lef $cell.lef] \
            "MACRO $cell\n  CLASS CORE ;\n  SIZE [dict get $::widths $cell] BY 5.040 ;\nEND $cell\n"
    }
    put [file join $top signoff sicle.limits.toml] [text [file join $::root signoff sicle.limits.toml]]
    set list [join [lmap cell $::cells {string cat \" $cell \"}] ", "]
    put [file join $top signoff sicle.toml] \
        [regsub -line {^cells = .*$} [text [file join $::root signoff sicle.toml]] "cells = \[$list\]"]
    return $top
}

# changes a file of a tree, and fails if the pattern is not there
proc edit {top name pattern replacement} {
    set path [file join $top {*}[file split $name]]
    if {![regsub -line $pattern [text $path] $replacement changed]} {
        error "$name holds no '$pattern'"
    }
    put $path $changed
}

proc library {top {corner tt} {names ""}} {
    if {$names eq ""} {set names $::cells}
    return [dict get [liberty::library $top $corner $names] text]
}

proc cell_text {text cell} {
    set start [string first "  cell ($cell) \{" $text]
    if {$start < 0} {error "no cell $cell"}
    return [string range $text $start [string first "\n  \}\n" $text $start]]
}

proc attribute {text name} {
    return [lmap {- value} [regexp -all -inline -line "^\\s*$name : (.*);\$" $text] {string trim $value \"}]
}

set good [tree good]
set sample [library $good]

test liberty-header-tt {operating conditions and the greatest slew and load at tt} -body {
    list [attribute $sample nom_voltage] [attribute $sample nom_temperature] \
        [attribute $sample default_operating_conditions] \
        [attribute $sample default_max_transition] [attribute $sample default_max_capacitance]
} -result {1.2 25 sicle_tt_1p20V_25C 2.5074 0.3}

test liberty-file-ss {the ss library is written under its own name} -body {
    set top [tree ss]
    file mkdir [file join $top build char ss]
    foreach cell {INVX1 C2X1 C2PX1 TIE MUTEX2X1} {
        put [file join $top build char ss $cell.arcs] [string map {"corner tt vdd 1.2 temp 25" "corner ss vdd 1.08 temp 125"} \
            [text [file join $top build char tt $cell.arcs]]]
    }
    set path [liberty::write $top ss]
    set data [text $path]
    list [file tail $path] [attribute $data nom_voltage] [attribute $data temperature]
} -result {sicle_ss_1p08V_125C.lib 1.08 125}

test liberty-corner-mismatch {an arcs file of another corner is refused} -body {
    set top [tree mismatch]
    edit $top build/char/tt/TIE.arcs {^corner tt vdd 1.2 temp 25$} {corner ss vdd 1.08 temp 125}
    library $top
} -returnCodes error -match glob -result {*/build/char/tt/TIE.arcs: arcs for corner ss at 1.08 V and 125 C, not tt at 1.2 V and 25 C}

test liberty-corner-voltage {an arcs file of the right name at another voltage is refused} -body {
    set top [tree voltage]
    edit $top build/char/tt/INVX1.arcs {^corner tt vdd 1.2 } {corner tt vdd 1.21 }
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: arcs for corner tt at 1.21 V and 25 C, not tt at 1.2 V and 25 C}

# functions
test liberty-function-INVX1 {the inverter's function} -body {
    attribute [cell_text $sample INVX1] function
} -result {!A}

test liberty-function-TIE {the tie cell's constants} -body {
    set pairs {}
    foreach {- pin function} [regexp -all -inline {pin \((\w+)\) \{\s+direction : "output";\s+function : "(\w+)";} \
            [cell_text $sample TIE]] {
        lappend pairs $pin $function
    }
    set pairs
} -result {HI 1 LO 0}

test liberty-statetable-C2X1 {the C-element's statetable and state output} -body {
    set cell [cell_text $sample C2X1]
    regexp {statetable \("A B", "IQ"\) \{\s+table : "([^"]*)";} $cell -> rows
    list [lmap row [split [string map {"\\\n" ""} $rows] ,] {string trim $row}] \
        [attribute $cell internal_node] [attribute $cell state_function] [attribute $cell function]
} -result {{{L L : - : L} {L H : - : N} {H L : - : N} {H H : - : H}} IQ IQ {}}

test liberty-statetable-levels {rows split by the level before, a floating level written X} -body {
    set path [put [file join $work hold.table] "cell HOLD\ninputs A\noutputs Y\nnext 0 0 0\nnext 0 1 0\nnext 1 0 1\nnext 1 1 Z\n"]
    liberty::behaviour $path [charfiles::read_table $path]
} -result {statetable {{L : - : L} {H : L : H} {H : H : X}} nodes IQ}

test liberty-statetable-two-outputs {a cell holding state on two outputs has an internal node for each, and N where an output keeps its level} -body {
    set path [put [file join $work pair.table] "cell PAIR\ninputs A\noutputs P Q\n\
        next 0 00 00\nnext 0 01 01\nnext 0 10 10\nnext 0 11 00\n\
        next 1 00 11\nnext 1 01 11\nnext 1 10 11\nnext 1 11 11\n"]
    liberty::behaviour $path [charfiles::read_table $path]
} -result {statetable {{L : L L : N N} {L : L H : N N} {L : H L : N N} {L : H H : L L} {H : - - : H H}} nodes {IP IQ}}

test liberty-statetable-mutex {MUTEX2X1's statetable, with X on both grants where requests rose together or both grants are held} -body {
    set cell [cell_text $sample MUTEX2X1]
    regexp {statetable \("R1 R2", "IG1 IG2"\) \{\s+table : "([^"]*)";} $cell -> rows
    list [lmap row [split [string map {"\\\n" ""} $rows] ,] {string trim $row}] \
        [attribute $cell internal_node] [attribute $cell state_function] [attribute $cell function]
} -result {{{L L : - - : L L} {L H : - - : L H} {H L : - - : H L} {H H : L L : X X} {H H : L H : N N} {H H : H L : N N} {H H : H H : X X}} {IG1 IG2} {IG1 IG2} {}}

test liberty-statetable-node-clash {a two-output cell with a pin named as an internal node is refused} -body {
    set path [put [file join $work nodeclash.table] "cell CLASH\ninputs A\noutputs P IP\n\
        next 0 00 00\nnext 0 01 01\nnext 0 10 10\nnext 0 11 00\n\
        next 1 00 11\nnext 1 01 11\nnext 1 10 11\nnext 1 11 11\n"]
    liberty::behaviour $path [charfiles::read_table $path]
} -returnCodes error -match glob -result {*nodeclash.table: CLASH has a pin named IP, the name of an internal node}

test liberty-function-undecided {an output at X for both levels before has no function} -body {
    set path [put [file join $work undecided.table] "cell ODD\ninputs A\noutputs Y\nnext 0 0 1\nnext 0 1 1\nnext 1 0 X\nnext 1 1 X\n"]
    liberty::behaviour $path [charfiles::read_table $path]
} -returnCodes error -match glob -result {*undecided.table: output Y of ODD is X for inputs 1, so it has no function}

# leakage and pin capacitance
test liberty-when-strings {leakage conditions of C2X1 in record order} -body {
    attribute [cell_text $sample C2X1] when
} -result {!A&!B&!Y !A&B&!Y !A&B&Y A&!B&!Y A&!B&Y A&B&Y}

test liberty-leakage-mean {cell leakage is the mean of the records} -body {
    lmap cell {INVX1 C2X1 TIE TAP} {attribute [cell_text $sample $cell] cell_leakage_power}
} -result {62.53 149.717 55.2 0}

test liberty-leakage-none {an arcs file without leakage records is refused} -body {
    set top [tree noleak]
    edit $top build/char/tt/TIE.arcs {^leakage .*$} ""
    library $top
} -returnCodes error -match glob -result {*/TIE.arcs: no leakage records for TIE}

test liberty-leakage-unknown-pin {a leakage condition on a pin the cell lacks is refused} -body {
    set top [tree leakpin]
    edit $top build/char/tt/INVX1.arcs {^leakage when \{A 0 Y 1\}} {leakage when {A 0 Q 1}}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: leakage condition 'A 0 Q 1' names Q, not a pin of the cell}

test liberty-leakage-level {a leakage level other than 0 or 1 is refused} -body {
    set top [tree leaklevel]
    edit $top build/char/tt/INVX1.arcs {^leakage when \{A 0 Y 1\}} {leakage when {A 0 Y 2}}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: leakage condition 'A 0 Y 2' gives Y the level '2', not 0 or 1}

test liberty-leakage-twice {two leakage records of one condition are refused} -body {
    set top [tree leaktwice]
    edit $top build/char/tt/INVX1.arcs {^leakage when \{A 1 Y 0\}} {leakage when {Y 1 A 0}}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: two leakage records for !A&Y}

test liberty-capacitance {input capacitance is the mean of rise and fall} -body {
    set cell [cell_text $sample C2X1]
    list [attribute $cell capacitance] [attribute $cell rise_capacitance] [attribute $cell fall_capacitance]
} -result {{0.00305 0.00335} {0.0031 0.0035} {0.003 0.0032}}

test liberty-capacitance-missing {an input without capacitance is refused} -body {
    set top [tree nocap]
    edit $top build/char/tt/C2X1.arcs {^capacitance pin B .*$} ""
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs: no capacitance for input B}

test liberty-capacitance-output {capacitance given for an output is refused} -body {
    set top [tree outcap]
    edit $top build/char/tt/C2X1.arcs {^capacitance pin B } {capacitance pin Y }
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs: capacitance given for Y, not an input of C2X1}

# indices and tables
test liberty-greatest-on-pins {pins take the greatest slew and load} -body {
    set cell [cell_text $sample INVX1]
    list [attribute $cell max_transition] [attribute $cell max_capacitance]
} -result {2.5074 0.3}

test liberty-slews-descending {slews in falling order are refused, so the greatest is always last} -body {
    set top [tree descending]
    edit $top build/char/tt/INVX1.arcs {^slews .*$} {slews 2.5074 1.263 0.6408 0.3294 0.174 0.0966 0.0186}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs:4: slews must rise from above zero: 2.5074, *}

test liberty-slews-differ {arcs files with differing slews are refused} -body {
    set top [tree slews]
    edit $top build/char/tt/C2X1.arcs {^slews (.*) 2.5074$} {slews \1 2.6}
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs: slews * 2.6 differ from those of */INVX1.arcs (* 2.5074)}

test liberty-loads-differ {arcs files with differing loads are refused} -body {
    set top [tree loads]
    edit $top build/char/tt/TIE.arcs {^loads 0.001 } {loads 0.002 }
    library $top
} -returnCodes error -match glob -result {*/TIE.arcs: loads 0.002 * differ from those of */INVX1.arcs (0.001 *)}

test liberty-arc-48 {an arc with 48 delay values is refused} -body {
    set top [tree short]
    edit $top build/char/tt/INVX1.arcs {^(arc related A pin Y edge rise .* delay \{)\S+ } {\1}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs:6: delay of A to Y has 48 values, expected 49}

test liberty-arc-50 {an arc with 50 energy values is refused} -body {
    set top [tree long]
    edit $top build/char/tt/INVX1.arcs {^(arc related A pin Y edge fall .* energy \{)} {\10.001 }
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs:7: energy of A to Y has 50 values, expected 49}

test liberty-arc-nan {a value the reader takes as a double but is not a number is refused} -body {
    set top [tree nan]
    edit $top build/char/tt/INVX1.arcs {^(arc related A pin Y edge fall .* transition \{)\S+ } {\1nan }
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs:7: transition of A to Y holds 'nan', not a number}

test liberty-table-rows {values rows follow the slews, columns the loads} -body {
    set cell [cell_text $sample INVX1]
    regexp {cell_rise \(sicle_delay_7x7\) \{.*?values \( \\\n(.*?)\n\s+\);} $cell -> rows
    set rows [lmap line [split $rows \n] {string trim $line { ,\"}}]
    list [llength $rows] [lindex $rows 1]
} -result {7 {0.01993, 0.08937, 0.13773, 0.21771, 0.35163, 0.57483, 0.94683}}

# arcs
test liberty-timing-groups {one timing and one internal_power group per related pin} -body {
    set cell [cell_text $sample C2X1]
    list [attribute $cell related_pin] [attribute $cell timing_sense] [attribute $cell timing_type]
} -result {{A A B B} {positive_unate positive_unate} {combinational combinational}}

test liberty-timing-sense {rise and fall arcs that disagree in either order give non_unate} -body {
    set top [tree sense]
    edit $top build/char/tt/C2X1.arcs {^(arc related A pin Y edge rise sense )positive_unate} {\1negative_unate}
    edit $top build/char/tt/C2X1.arcs {^(arc related B pin Y edge fall sense )positive_unate} {\1negative_unate}
    set data [library $top]
    list [attribute [cell_text $data C2X1] timing_sense] [attribute [cell_text $data INVX1] timing_sense]
} -result {{non_unate non_unate} negative_unate}

test liberty-timing-mutex {each grant is timed from its own request both ways and from the other request rising alone} -body {
    set cell [cell_text $sample MUTEX2X1]
    set groups {}
    foreach pin {G1 G2} {
        regexp "pin \\($pin\\) \\{(.*?)\n    \\}" $cell -> body
        foreach timing [regexp -all -inline {timing \(\) \{.*?\n      \}} $body] {
            lappend groups [list $pin [attribute $timing related_pin] [attribute $timing timing_sense] \
                [regexp -all -inline {cell_rise|cell_fall} $timing]]
        }
    }
    set groups
} -result {{G1 R1 positive_unate {cell_rise cell_fall}} {G1 R2 negative_unate cell_rise} {G2 R1 negative_unate cell_rise} {G2 R2 positive_unate {cell_rise cell_fall}}}

test liberty-arc-waiting-missing {arcs without the waiting side's grant rising on the winner's release are refused} -body {
    set top [tree waiting]
    edit $top build/char/tt/MUTEX2X1.arcs {^arc related R1 pin G2 edge rise .*$} ""
    library $top
} -returnCodes error -match glob -result {*/MUTEX2X1.arcs: arc from R1 to G2 has no rise edge}

test liberty-arc-unknown-pin {an arc to a pin that is not an output is refused} -body {
    set top [tree pin]
    edit $top build/char/tt/INVX1.arcs {^arc related A pin Y edge fall } {arc related A pin Q edge fall }
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: arc from A names pin Q, not an output of INVX1}

test liberty-arc-unknown-related {an arc from a pin that is not an input is refused} -body {
    set top [tree related]
    edit $top build/char/tt/C2X1.arcs {^arc related B pin Y edge rise } {arc related C pin Y edge rise }
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs: arc to Y names related pin C, not an input of C2X1}

test liberty-arc-missing-edge {an arc without its fall edge is refused} -body {
    set top [tree edge]
    edit $top build/char/tt/C2X1.arcs {^arc related B pin Y edge fall .*$} ""
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs: arc from B to Y has no fall edge}

test liberty-arc-one-edge {an input that only raises the output has a rise arc alone} -body {
    set cell [cell_text $sample C2PX1]
    set groups [regexp -all -inline {related_pin : "P";.*?\n      \}} $cell]
    list [attribute $cell related_pin] [attribute $cell timing_sense] \
        [regexp -all {cell_rise|rise_transition|rise_power} [lindex $groups 0]] \
        [regexp -all {cell_fall|fall_transition|fall_power} [lindex $groups 0]] \
        [regexp -all {cell_fall|fall_transition} $cell]
} -result {{A A P P} {positive_unate positive_unate} 2 0 2}

test liberty-arc-extra-edge {a fall arc that no move of the function table gives is refused} -body {
    set top [tree extra]
    set path [file join $top build char tt C2PX1.arcs]
    set data [text $path]
    regexp -line {^arc related P pin Y edge rise .*$} $data line
    put $path "$data[string map {"edge rise" "edge fall"} $line]\n"
    library $top
} -returnCodes error -match glob -result {*/C2PX1.arcs: arc from P to Y has a fall edge that no move in the function table gives}

test liberty-arc-twice {two rise arcs of one pair are refused} -body {
    set top [tree twice]
    edit $top build/char/tt/C2X1.arcs {^arc related B pin Y edge fall } {arc related B pin Y edge rise }
    library $top
} -returnCodes error -match glob -result {*/C2X1.arcs:9: the arc from B to Y rise appears twice}

# cells and files
test liberty-area {area from the LEF size} -body {
    lmap cell $cells {attribute [cell_text $sample $cell] area}
} -result {7.2576 19.3536 19.3536 9.6768 4.8384 2.4192 31.4496}

test liberty-physical {tap and filler cells have no pins, only the filler is marked} -body {
    lmap cell {TAP FILL1} {
        set cell [cell_text $sample $cell]
        list [attribute $cell dont_touch] [attribute $cell dont_use] [attribute $cell is_filler_cell] \
            [string match "*pin (*" $cell]
    }
} -result {{true true {} 0} {true true true 0}}

test liberty-missing-arcs {a missing arcs file is refused by name} -body {
    set top [tree noarcs]
    file delete [file join $top build char tt C2X1.arcs]
    library $top
} -returnCodes error -match glob -result {*/build/char/tt/C2X1.arcs: arcs not found}

test liberty-missing-table {a missing function table is refused by name} -body {
    set top [tree notable]
    file delete [file join $top build char FILL1.table]
    library $top
} -returnCodes error -match glob -result {*/build/char/FILL1.table: function table not found}

test liberty-missing-lef {a missing LEF view is refused by name} -body {
    set top [tree nolef]
    file delete [file join $top build lef TIE.lef]
    library $top
} -returnCodes error -match glob -result {*/build/lef/TIE.lef: LEF not found}

test liberty-lef-garbled {a garbled or missing LEF size is refused} -body {
    set top [tree lefsize]
    edit $top build/lef/TIE.lef {BY 5.040} {BY 5.O40}
    edit $top build/lef/TAP.lef {^  SIZE .*$} ""
    list [catch {library $top {tt} {TIE}} first] $first [catch {library $top tt {INVX1 TAP}} second] $second
} -match glob -result {1 {*/TIE.lef:3: SIZE of TIE holds '5.O40', not a decimal number above zero} 1 {*/TAP.lef:1: MACRO TAP has no SIZE}}

test liberty-kind-mismatch {a cell with no pins that is not a tap or filler is refused} -body {
    set top [tree kind]
    put [file join $top build char INVX1.table] "cell INVX1\ninputs\noutputs\n"
    library $top
} -returnCodes error -match glob -result {*/INVX1.table: INVX1 has no pins but is of kind inverter}

test liberty-kind-pins {a tap cell with pins is refused} -body {
    set top [tree tappins]
    put [file join $top build char TAP.table] "cell TAP\ninputs A\noutputs Y\nnext 0 0 1\nnext 0 1 1\nnext 1 0 0\nnext 1 1 0\n"
    library $top
} -returnCodes error -match glob -result {*/TAP.table: TAP is of kind tap but has pins}

test liberty-no-outputs {a cell with inputs and no outputs is refused} -body {
    set top [tree sink]
    put [file join $top build char INVX1.table] "cell INVX1\ninputs A\noutputs\n"
    library $top
} -returnCodes error -match glob -result {*/INVX1.table: INVX1 has inputs but no outputs}

test liberty-table-other-cell {a table of another cell is refused} -body {
    set top [tree othertable]
    edit $top build/char/C2X1.table {^cell C2X1$} {cell C2X2}
    library $top
} -returnCodes error -match glob -result {*/C2X1.table: table of cell C2X2, expected C2X1}

test liberty-arcs-other-cell {arcs of another cell are refused} -body {
    set top [tree otherarcs]
    edit $top build/char/tt/INVX1.arcs {^cell INVX1$} {cell INVX2}
    library $top
} -returnCodes error -match glob -result {*/INVX1.arcs: arcs of cell INVX2, expected INVX1}

test liberty-internal-node-clash {a state-holding cell with a pin named IQ is refused} -body {
    set path [put [file join $work clash.table] "cell CLASH\ninputs IQ\noutputs Y\nnext 0 0 0\nnext 0 1 1\nnext 1 0 1\nnext 1 1 1\n"]
    liberty::behaviour $path [charfiles::read_table $path]
} -returnCodes error -match glob -result {*clash.table: CLASH has a pin named IQ, the name of its internal node}

test liberty-cell-twice {a cell named twice is refused} -body {
    library $good tt {INVX1 TIE INVX1}
} -returnCodes error -result {cell INVX1 is named twice}

test liberty-no-arcs {a library of tap and filler cells alone has no indices and is refused} -body {
    library $good tt {TAP FILL1}
} -returnCodes error -result {no cell with arcs among TAP, FILL1, so the library has no table indices}

# the library's cells, from signoff/sicle.toml alone
test liberty-cells {the cells come from signoff/sicle.toml [library]} -body {
    liberty::cells $root
} -result {INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE TAP FILL1}

test liberty-cells-makefile {the Makefile's CELLS is that list, as the script prints it} -body {
    list [exec tclsh [file join $root char liberty.tcl] -cells] \
        [exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -s -C $root --eval {sicle-cells: ; @echo $(CELLS)} sicle-cells]
} -result {{INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE TAP FILL1} {INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE TAP FILL1}}

test liberty-timed-makefile {the Makefile's TIMED is the list's cells with an output} -body {
    list [exec tclsh [file join $root char liberty.tcl] -timed] \
        [exec env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make --no-print-directory -s -C $root --eval {sicle-timed: ; @echo $(TIMED)} sicle-timed]
} -result {{INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE} {INVX1 NAND2X1 MUTEX2X1 C2X1 C2PX1 TIE}}

test liberty-timed-edited {a tree's own list gives its own timed cells, taps and fills left out in either order} -body {
    set top [tree timedlist]
    edit $top signoff/sicle.toml {^cells = .*$} {cells = ["TAP", "C2X1", "FILL1", "INVX1"]}
    liberty::timed_cells $top
} -result {C2X1 INVX1}

test liberty-cells-edited {a tree's own list is read, and the library written from it} -body {
    set top [tree shortlist]
    edit $top signoff/sicle.toml {^cells = .*$} {cells = ["INVX1", "TAP",]}
    set data [text [liberty::write $top tt]]
    list [liberty::cells $top] [regexp -all -inline {cell \((\w+)\)} $data]
} -result {{INVX1 TAP} {{cell (INVX1)} INVX1 {cell (TAP)} TAP}}

foreach {name line message} {
    none {cells = []} {*/signoff/sicle.toml: cells of \[library\] is empty}
    twice {cells = ["INVX1", "TAP", "INVX1"]} {*/signoff/sicle.toml: cells of \[library\] names INVX1 twice}
    bare {cells = ["INVX1", TAP]} {*/signoff/sicle.toml: cells of \[library\] holds 'TAP', not a plain string}
    word {cells = "INVX1"} {*/signoff/sicle.toml: cells of \[library\] is 'INVX1', not an array of strings}
    lower {cells = ["INVX1", "tap"]} {*/signoff/sicle.toml: cells of \[library\] names 'tap', not a cell name}
    missing {layout = "x"} {*/signoff/sicle.toml: \[library\] has no cells}
} {
    test liberty-cells-$name "a list that cannot be read is refused: $name" -body {
        set top [tree cells-$name]
        edit $top signoff/sicle.toml {^cells = .*$} $line
        liberty::write $top tt
    } -returnCodes error -match glob -result $message
}

test liberty-cells-two-tables {two [library] tables are refused} -body {
    set top [tree cells-two]
    put [file join $top signoff sicle.toml] "[text [file join $top signoff sicle.toml]]\n\[library\]\ncells = \[\"TAP\"\]\n"
    liberty::cells $top
} -returnCodes error -match glob -result {*/signoff/sicle.toml: 2 \[library\] tables, expected one}

# the script
test liberty-usage {the script without a corner prints its usage} -body {
    list [catch {exec tclsh [file join $root char liberty.tcl]} output] $output
} -result {1 {usage: tclsh char/liberty.tcl [-root DIR] CORNER [CELL ...]
       tclsh char/liberty.tcl [-root DIR] -cells|-timed}}

test liberty-script-error {the script names the problem and exits nonzero} -body {
    list [catch {exec tclsh [file join $root char liberty.tcl] -root $good xx} output] $output
} -match glob -result {1 {liberty: corner 'xx' is not in */signoff/sicle.limits.toml (one of tt, ss, ff)}}

test liberty-repeat {two runs write the same bytes, first line naming the generator} -body {
    set top [tree repeat]
    set script [file join $root char liberty.tcl]
    exec tclsh $script -root $top tt
    set path [file join $top build lib sicle_tt_1p20V_25C.lib]
    set first [text $path]
    file delete $path
    exec tclsh $script -root $top tt {*}$cells
    list [expr {$first eq [text $path]}] [lindex [split $first \n] 0]
} -result {1 {/* generated by char/liberty.tcl from build/char at tt */}}

# Before the list came from signoff/sicle.toml, a corner with one cell named replaced the six-cell
# library with a one-cell file; shown again by a fault: main without its check of the named cells
# (which then wrote the whole library and exited 0) fails this.
test liberty-script-one-cell {a corner with one cell named is refused and the library is left as it was} -body {
    set top [tree onecell]
    set script [file join $root char liberty.tcl]
    set path [file join $top build lib sicle_tt_1p20V_25C.lib]
    exec tclsh $script -root $top tt
    set before [text $path]
    set results {}
    foreach named {INVX1 {INVX1 C2X1 C2PX1 TIE TAP FILL1} {C2X1 INVX1 C2PX1 TIE TAP FILL1 MUTEX2X1}} {
        lappend results [catch {exec tclsh $script -root $top tt {*}$named} output] $output
    }
    list $results [expr {[text $path] eq $before}] [regexp -all {\n  cell \(} $before]
} -result {{1 {liberty: cells 'INVX1' are not the library's 'INVX1 C2X1 C2PX1 TIE TAP FILL1 MUTEX2X1' from signoff/sicle.toml [library]; name all of them in that order, or none} 1 {liberty: cells 'INVX1 C2X1 C2PX1 TIE TAP FILL1' are not the library's 'INVX1 C2X1 C2PX1 TIE TAP FILL1 MUTEX2X1' from signoff/sicle.toml [library]; name all of them in that order, or none} 1 {liberty: cells 'C2X1 INVX1 C2PX1 TIE TAP FILL1 MUTEX2X1' are not the library's 'INVX1 C2X1 C2PX1 TIE TAP FILL1 MUTEX2X1' from signoff/sicle.toml [library]; name all of them in that order, or none}} 1 7}

test liberty-failed-library-kept {a library that fails leaves the last good file as it was} -body {
    set top [tree failedlib]
    set path [put [file join $top build lib sicle_tt_1p20V_25C.lib] "/* the last good library */\n"]
    file delete [file join $top build char tt C2X1.arcs]
    list [catch {liberty::write $top tt} message] [string match {*/C2X1.arcs: arcs not found} $message] \
        [text $path] [glob -nocomplain -tails -directory [file join $top build lib] *]
} -result {1 1 {/* the last good library */
} sicle_tt_1p20V_25C.lib}

# A write cut short (here by a full disk: the file written aside is a link to /dev/full) must leave the
# last good library and no part file. Shown by a fault: write with "set part $path", writing in place,
# passed the old tests and fails this one.
test liberty-cut-write-kept {a write cut short leaves the last good library in place} -body {
    set top [tree cutwrite]
    set path [put [file join $top build lib sicle_tt_1p20V_25C.lib] "/* the last good library */\n"]
    file link -symbolic $path.part /dev/full
    list [catch {liberty::write $top tt} message] [string match {*.lib.part: *no space left*} [string tolower $message]] \
        [text $path] [glob -nocomplain -tails -directory [file join $top build lib] *]
} -result {1 1 {/* the last good library */
} sicle_tt_1p20V_25C.lib}

test liberty-sta {OpenSTA reads the library without a warning} -body {
    set path [liberty::write $good tt]
    set script [put [file join $work read.tcl] \
        "read_liberty $path\nputs \"cells \[llength \[get_lib_cells sicle_tt_1p20V_25C/*\]\]\"\n"]
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    list [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}] [lsearch -inline [split $log \n] {cells *}]
} -result {{} {cells 7}}

test liberty-yosys {yosys reads the library as cell types} -body {
    set path [liberty::write $good tt]
    set log [exec yosys -p "read_liberty -lib $path" 2>@1]
    list [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}] [regexp {Imported 7 cell types} $log]
} -result {{} 1}

if {[string match /tmp/sicle-liberty-* $work]} {
    file delete -force $work
}
cleanupTests
