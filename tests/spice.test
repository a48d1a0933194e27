package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char files.tcl]
set cases [file join $root tests cases spice]
set work [file join [temporaryDirectory] spice-reader]
file delete -force $work
file mkdir $work

test spice-ports {ports of each subcircuit in order, continuation lines joined} -body {
    dict map {name entry} [charfiles::subcircuits [file join $cases two.sp] netlist] {dict get $entry ports}
} -result {inv {A Y VDD VSS} BUF {A Y VDD VSS}}

test spice-elements {element lines of one subcircuit, comments left out} -body {
    lmap fields [dict get [charfiles::subcircuit [file join $cases two.sp] BUF netlist] elements] {lindex $fields 0}
} -result {x1 x2}

test spice-case {a name is matched without regard to case, as SPICE matches it} -body {
    dict get [charfiles::subcircuit [file join $cases two.sp] INV netlist] ports
} -result {A Y VDD VSS}

test spice-unknown {a subcircuit the netlist lacks is refused} -body {
    charfiles::subcircuit [file join $cases two.sp] nand2 netlist
} -returnCodes error -match glob -result {*two.sp holds no subcircuit nand2}

test spice-none {a netlist with no subcircuit is refused} -body {
    charfiles::subcircuits [charfiles::put [file join $work none.sp] "* nothing\nR1 a b 1k\n"] netlist
} -returnCodes error -match glob -result {*none.sp holds no .subckt}

test spice-nameless {a .subckt line without a name is refused} -body {
    charfiles::subcircuits [charfiles::put [file join $work nameless.sp] ".subckt\n.ends\n"] netlist
} -returnCodes error -match glob -result {*nameless.sp: a .subckt line has no name}

test spice-missing {a missing netlist is refused} -body {
    charfiles::subcircuits [file join $work absent.sp] "CDL library"
} -returnCodes error -match glob -result {*absent.sp: CDL library not found}

file delete -force $work
cleanupTests
