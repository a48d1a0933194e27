package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char function.tcl]
source [file join $root char liberty.tcl]

set cases [file join $root tests cases char]
set work [file normalize [file join /tmp sicle-function-[pid]]]
file mkdir $work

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

# a scratch copy of a build table with one line changed, and that line must be there
proc altered {cell from to} {
    set source [file join $::root build char $cell.table]
    set data [text $source]
    set index [string first "\n$from\n" $data]
    if {$index < 0} {
        error "$source holds no line '$from'"
    }
    set data [string replace $data [expr {$index + 1}] [expr {$index + [string length $from]}] $to]
    return [put [file join $::work altered $cell.table] $data]
}

# the library's one list of cells, in signoff/sicle.toml, as char/liberty.tcl reads it
proc library_cells {} {
    return [liberty::cells $::root]
}

# next rows of a measured table that differ from the function its topology intends
proc mismatches {table circuit} {
    foreach direction {input output} key {inputs outputs} {
        set pins [function::pins $circuit $direction]
        if {[dict get $table $key] ne $pins} {
            error "table of [dict get $table cell] has $key '[dict get $table $key]', its topology '$pins'"
        }
    }
    set inputs [dict get $table inputs]
    set rows {}
    foreach key [lsort [dict keys [dict get $table next]]] {
        lassign $key vector before
        set after [dict get $table next $key]
        if {[function::intended $circuit $inputs $vector $before] ne $after} {
            lappend rows "next $vector $before $after"
        }
    }
    return $rows
}

proc check_table {path cell} {
    set table [charfiles::read_table $path]
    set circuit [topology::load [file join $::root cells $cell.tcl]]
    return [mismatches $table $circuit]
}

proc run {inputs start settled moved after} {
    return [dict create inputs $inputs start $start settled $settled moved $moved after $after \
        settled_v 0 after_v 0]
}

proc derived {runs inputs outputs} {
    return [lsort -stride 2 [function::derive $runs $inputs $outputs]]
}

# measured tables against the intended function
test function-tables {every library cell's table matches its intended function} -body {
    set result {}
    foreach cell [library_cells] {
        set path [file join $root build char $cell.table]
        set table [charfiles::read_table $path]
        lappend result $cell [dict size [dict get $table next]] [check_table $path $cell]
    }
    set result
} -result {INVX1 4 {} NAND2X1 8 {} MUTEX2X1 16 {} C2X1 8 {} C2PX1 8 {} TIE 4 {} TAP 0 {} FILL1 0 {}}

test function-tables-C2X1-held-one-lost {C2X1 dropping its held 1 gives exactly that row} -body {
    check_table [altered C2X1 "next 01 1 1" "next 01 1 0"] C2X1
} -result {{next 01 1 0}}

test function-tables-C2X1-held-zero-lost {C2X1 dropping its held 0 gives exactly that row} -body {
    check_table [altered C2X1 "next 01 0 0" "next 01 0 1"] C2X1
} -result {{next 01 0 1}}

test function-tables-INVX1-flipped {INVX1 with one entry flipped gives exactly that row} -body {
    check_table [altered INVX1 "next 0 1 1" "next 0 1 0"] INVX1
} -result {{next 0 1 0}}

test function-tables-missing {a missing table is refused} -body {
    check_table [file join $work none.table] INVX1
} -returnCodes error -match glob -result {*/none.table: function table not found}

test function-tables-garbled {a table with a garbled level is refused} -body {
    check_table [altered C2X1 "next 01 1 1" "next 01 1 one"] C2X1
} -returnCodes error -match glob -result {*/C2X1.table:*: outputs after 'one' should have 1 characters}

test function-tables-other-cell {a table held against another cell's topology is refused} -body {
    check_table [file join $root build char C2X1.table] INVX1
} -returnCodes error -result {table of C2X1 has inputs 'A B', its topology 'A'}

# MUTEX2X1's measured table, a copy of build/char/MUTEX2X1.table, against its intended function
proc mutex_case {from to} {
    set source [file join $::cases MUTEX2X1.table]
    set data [text $source]
    if {$from ne ""} {
        set index [string first "\n$from\n" $data]
        if {$index < 0} {error "$source holds no line '$from'"}
        set data [string replace $data [expr {$index + 1}] [expr {$index + [string length $from]}] $to]
    }
    return [put [file join $::work mutex MUTEX2X1.table] $data]
}

test function-mutex-table {MUTEX2X1's measured table matches its intended function} -body {
    set path [mutex_case "" ""]
    list [dict size [dict get [charfiles::read_table $path] next]] [check_table $path MUTEX2X1]
} -result {16 {}}

test function-mutex-intended {a grant stays with its request, and both requests with no grant or both grants give X} -body {
    set circuit [topology::load [file join $root cells MUTEX2X1.tcl]]
    set result {}
    foreach vector {00 01 10 11} {
        foreach before {00 01 10 11} {
            lappend result "$vector $before [function::intended $circuit {R1 R2} $vector $before]"
        }
    }
    set result
} -result {{00 00 00} {00 01 00} {00 10 00} {00 11 00} {01 00 01} {01 01 01} {01 10 01} {01 11 01} {10 00 10} {10 01 10} {10 10 10} {10 11 10} {11 00 XX} {11 01 01} {11 10 10} {11 11 XX}}

test function-mutex-held-lost {a held grant that passes to the other side gives exactly that row} -body {
    check_table [mutex_case "next 11 10 10" "next 11 10 01"] MUTEX2X1
} -result {{next 11 10 01}}

test function-mutex-waiting-lost {the waiting side not granted when the winner releases gives exactly that row} -body {
    check_table [mutex_case "next 01 10 01" "next 01 10 00"] MUTEX2X1
} -result {{next 01 10 00}}

test function-mutex-fixed-winner {a table that names a winner for requests that rose together gives that row} -body {
    list [check_table [mutex_case "next 11 00 XX" "next 11 00 10"] MUTEX2X1] \
        [check_table [mutex_case "next 11 00 XX" "next 11 00 01"] MUTEX2X1]
} -result {{{next 11 00 10}} {{next 11 00 01}}}

test function-mutex-both-granted {a table in which both grants stay high gives that row} -body {
    check_table [mutex_case "next 11 11 XX" "next 11 11 11"] MUTEX2X1
} -result {{next 11 11 11}}

test function-mutex-garbled {a mutex table with a grant level of three characters is refused} -body {
    check_table [mutex_case "next 11 00 XX" "next 11 00 XXX"] MUTEX2X1
} -returnCodes error -match glob -result {*/MUTEX2X1.table:*: outputs after 'XXX' should have 2 characters}

# deriving next outputs from runs
test function-derive-settle {a settle reading alone gives the entry} -body {
    derived [list [run 0 0 1 A 0]] A Y
} -result {{0 0} 1}

test function-derive-move-first {a move from a held state overrides a settle reading, move given first} -body {
    derived [list [run 1 0 0 A 1] [run 0 0 Z A Z]] A Y
} -result {{0 0} 1 {1 0} 0}

test function-derive-move-second {a move from a held state overrides a settle reading, move given second} -body {
    derived [list [run 0 0 Z A Z] [run 1 0 0 A 1]] A Y
} -result {{0 0} 1 {1 0} 0}

test function-derive-unstable-start {a move from a state that did not hold is no reading} -body {
    derived [list [run 1 1 0 A 0] [run 0 1 1 A 0]] A Y
} -result {{0 1} 1 {1 1} 0}

test function-derive-moves-disagree {two move readings that disagree give X} -body {
    set runs [list [run 01 0 0 A 1] [run 10 0 0 B 0] [run 11 0 1 A 1]]
    list [derived $runs {A B} Y] [derived [lreverse $runs] {A B} Y]
} -result {{{01 0} 0 {10 0} 0 {11 0} X} {{01 0} 0 {10 0} 0 {11 0} X}}

test function-derive-settles-disagree {settle readings that disagree give X for that output only} -body {
    set runs [list [run - 00 10 - 10] [run - 00 11 - 11]]
    list [derived $runs {} {HI LO}] [derived [lreverse $runs] {} {HI LO}]
} -result {{{- 00} 1X} {{- 00} 1X}}

test function-derive-order {the real C2X1 runs give the same entries in either order} -body {
    set runs [dict get [charfiles::read_table [file join $root build char C2X1.table]] runs]
    set forward [derived $runs {A B} Y]
    list [expr {$forward eq [derived [lreverse $runs] {A B} Y]}] [dict get $forward {01 1}] [dict get $forward {01 0}]
} -result {1 1 0}

test function-derive-two-outputs {readings of two outputs keep their leading zero} -body {
    derived [list [run 00 00 00 - 00] [run 01 00 01 - 01]] {A B} {P Q}
} -result {{00 00} 00 {01 00} 01}

# vector 11 keeps 01 and 10 by moves, so its settle readings that left 00 and 11 are X
proc latch_runs {} {
    return [list [run 01 01 01 A 01] [run 10 10 10 B 10] [run 11 00 01 A 01] [run 11 11 10 B 10] \
        [run 11 01 10 A 01] [run 11 10 01 B 10]]
}

test function-derive-unset-state {settle readings at a vector that holds two states, which left their start, give X} -body {
    set runs [latch_runs]
    list [derived $runs {A B} {P Q}] [derived [lreverse $runs] {A B} {P Q}]
} -result {{{01 01} 01 {10 10} 10 {11 00} XX {11 01} 01 {11 10} 10 {11 11} XX} {{01 01} 01 {10 10} 10 {11 00} XX {11 01} 01 {11 10} 10 {11 11} XX}}

test function-derive-unset-kept-start {a settle reading there that kept its start stays} -body {
    derived [lreplace [latch_runs] 2 2 [run 11 00 00 A 10]] {A B} {P Q}
} -result {{01 01} 01 {10 10} 10 {11 00} 00 {11 01} 01 {11 10} 10 {11 11} XX}

test function-derive-unset-one-state {a vector at which moves keep one state only keeps its settle readings} -body {
    derived [lmap index {0 2 3 4} {lindex [latch_runs] $index}] {A B} {P Q}
} -result {{01 01} 01 {11 00} 01 {11 01} 01 {11 11} 10}

test function-derive-unknown-input {a run that moves no input of the cell is refused} -body {
    function::derive [list [run 0 0 0 C 1]] A Y
} -returnCodes error -result {run moves 'C', which is not an input}

# levels, with the limits at 10 % and 90 % of the supply
test function-level-low {just below 10 % is 0, just above is Z} -body {
    list [function::level 0.1199 1.2] [function::level 0.1201 1.2]
} -result {0 Z}

test function-level-high {just above 90 % is 1, just below is Z} -body {
    list [function::level 1.0801 1.2] [function::level 1.0799 1.2]
} -result {1 Z}

# Exactly at the limits, in the form ngspice prints, at each corner's supply: 10 % and 90 % are Z, a tenth
# of a millivolt outside them 0 and 1. Shown by a fault: level with <= for its low limit read the 10 % point
# as 0 and passed the two tests above. Before the limits were rounded to the microvolt, 0.108 V at ss read 0.
foreach {corner vdd low high} {tt 1.2 1.200000e-01 1.080000e+00 ss 1.08 1.080000e-01 9.720000e-01 ff 1.32 1.320000e-01 1.188000e+00} {
    test function-level-limits-$corner "10 % and 90 % of $vdd V read Z, and just outside them 0 and 1" -body {
        set supply [dict get [corners::corner $corner] vdd]
        set levels {}
        foreach volts [list [expr {$low - 1e-4}] $low [expr {$low + 1e-4}] [expr {$high - 1e-4}] $high [expr {$high + 1e-4}]] {
            lappend levels [function::level $volts $supply]
        }
        list $supply $levels
    } -result [list $vdd {0 Z Z Z Z 1}]
}

# a settle reading at the 10 % limit and one just below it disagree, in either order
test function-derive-at-limit {a reading at 10 % and one just below give X whichever comes first} -body {
    set at [function::level 1.200000e-01 1.2]
    set below [function::level 1.199000e-01 1.2]
    list $at $below [derived [list [run - 0 $at - $at] [run - 0 $below - $below]] {} Y] \
        [derived [list [run - 0 $below - $below] [run - 0 $at - $at]] {} Y]
} -result {Z 0 {{- 0} X} {{- 0} X}}

# bad input to function::write, each aimed at an output path that already holds a good table
set good_table [text [file join $cases INVX1.table]]
put [file join $work out INVX1.table] $good_table

test function-write-no-netlist {a missing netlist is named} -body {
    function::write INVX1 tt -netlist [file join $work none.spice] \
        -out [file join $work out INVX1.table] -run [file join $work run]
} -returnCodes error -match glob -result {*/none.spice not found, run make layout first}

test function-write-unknown-corner {} -body {
    function::write INVX1 nocorner -out [file join $work out INVX1.table] -run [file join $work run]
} -returnCodes error -result {corner 'nocorner' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}

test function-write-other-description {a description of another cell is refused} -body {
    function::write INVX1 tt -description [file join $root cells C2X1.tcl] \
        -out [file join $work out INVX1.table] -run [file join $work run]
} -returnCodes error -match glob -result {*/cells/C2X1.tcl describes C2X1, not INVX1}

test function-write-missing-port {a subcircuit without the output port is refused} -body {
    function::write INVX1 tt -netlist [file join $cases INVX1_no_y.spice] \
        -out [file join $work out INVX1.table] -run [file join $work run]
} -returnCodes error -match glob -result {*/INVX1_no_y.spice: INVX1 has no port Y}

# shown by a fault: function::write with "file delete -force $out" after "set out ${-out}" passed the old
# check of a path that never held a file, and fails this one
test function-write-good-kept {the refused writes leave the good table in place, unchanged} -body {
    set path [file join $work out INVX1.table]
    list [file exists $path] [expr {[file exists $path] && [text $path] eq $good_table}] \
        [glob -nocomplain -tails -directory [file join $work out] *.part]
} -result {1 1 {}}

file delete -force $work
cleanupTests
