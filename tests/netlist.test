package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow netlist.tcl]
set cases [file join $root tests cases netlist]
set work [file normalize [file join [temporaryDirectory] netlist-cases]]
file mkdir $work

proc text {path} {
    set handle [open $path]
    set data [read $handle]
    close $handle
    return $data
}

# a netlist written to the scratch folder and read back
proc parse {data} {
    set path [file join $::work case.v]
    set handle [open $path w]
    puts -nonewline $handle $data
    close $handle
    return [netlist::read $path]
}

# the refusal of a netlist, with the scratch folder cut from its path
proc refusal {data} {
    if {![catch {parse $data} problem]} {
        return "read without error"
    }
    return [string map [list [file join $::work case.v] case.v] $problem]
}

proc design_keys {design args} {
    return [lmap key $args {dict get $design $key}]
}

set pair {module pair (a, y);
    input a;
    output y;
    wire mid;
    INVX1 first (.A(a), .Y(mid));
    INVX1 second (.A(mid), .Y(y));
endmodule
}

# plain netlists
test netlist-pair {ports, nets, instances and pins of a plain netlist} -body {
    design_keys [parse $pair] top ports directions nets instances cells pins lines
} -result {pair {a y} {a input y output} {a y mid} {first second} {first INVX1 second INVX1} {first {A a Y mid} second {A mid Y y}} {first 5 second 6}}

test netlist-open-pin {an open pin reads as an empty net, and an instance without pins is kept} -body {
    set design [parse [string map {".Y(y));" ".Y());\n    FILL1 filler ();"} $pair]]
    list [dict get $design pins second] [dict get $design pins filler] [dict get $design instances]
} -result {{A mid Y {}} {} {first second filler}}

test netlist-connections {instance pins by net, an unused net with none} -body {
    netlist::connections [parse [string map {"wire mid;" "wire mid, spare;"} $pair]]
} -result {a first:A y second:Y mid {first:Y second:A} spare {}}

test netlist-comments {comments of both kinds are passed over and keep the line count} -body {
    set design [parse [string map {"wire mid;" "/* a\n comment */ wire // here\n mid;"} $pair]]
    list [dict get $design nets] [dict get $design lines second]
} -result {{a y mid} 8}

# files and lines
test netlist-missing {a missing file is refused} -body {
    netlist::read [file join $work none.v]
} -returnCodes error -result "[file join $work none.v]: Verilog netlist not found"

test netlist-garbled {a garbled line is refused with its line number} -body {
    refusal [string map {"INVX1 second (.A(mid), .Y(y));" "INVX1 second (.A(mid), .Y(y)) extra;"} $pair]
} -result {case.v:6: cannot read 'INVX1 second (.A(mid), .Y(y)) extra'}

test netlist-positional {a positional connection is refused} -body {
    refusal [string map {"(.A(mid), .Y(y))" "(mid, y)"} $pair]
} -result {case.v:6: cannot read connection 'mid' of second}

test netlist-constant {a constant in a connection is refused} -body {
    refusal [string map {".A(mid)" ".A(1'b0)"} $pair]
} -result {case.v:6: cannot read connection '.A(1'b0)' of second}

test netlist-unclosed {an unclosed comment is refused with the line it starts on} -body {
    refusal [string map {"wire mid;" "wire mid; /* open"} $pair]
} -result {case.v:4: unclosed comment}

test netlist-no-semicolon {a statement that the file ends in is refused} -body {
    refusal [string range $pair 0 [string last ";" $pair]-1]
} -result {case.v:6: 'INVX1 second (.A(mid), .Y(y))' has no ';'}

test netlist-no-endmodule {a module without endmodule is refused} -body {
    refusal [string map {endmodule ""} $pair]
} -result {case.v:6: module pair has no endmodule}

test netlist-empty {a file with no module is refused} -body {
    list [refusal ""] [refusal "// nothing\n"]
} -result {{case.v:1: no module} {case.v:1: no module}}

test netlist-second-module {a second module is refused, a file holds one} -body {
    refusal "$pair\nmodule other (b);\n    input b;\nendmodule\n"
} -result {case.v:9: module other follows pair, and a netlist file holds one module}

test netlist-after-end {a statement after endmodule is refused} -body {
    refusal "$pair wire late;\n"
} -result {case.v:8: cannot read 'wire late' after endmodule}

# declarations
test netlist-undeclared {a connection to an undeclared net is refused on the instance's line} -body {
    refusal [string map {".A(mid)" ".A(middle)"} $pair]
} -result {case.v:6: second.A connects to middle, which is not declared}

test netlist-pin-twice {a pin connected twice is refused} -body {
    refusal [string map {".Y(y))" ".Y(y), .A(a))"} $pair]
} -result {case.v:6: pin A of second is connected twice}

test netlist-instance-twice {an instance name used twice is refused} -body {
    refusal [string map {"INVX1 second" "INVX1 first"} $pair]
} -result {case.v:6: instance first appears twice}

test netlist-wire-twice {a net declared twice, or a port declared as a wire, is refused} -body {
    list [refusal [string map {"wire mid;" "wire mid;\n    wire mid;"} $pair]] \
        [refusal [string map {"wire mid;" "wire mid;\n    wire y;"} $pair]]
} -result {{case.v:5: net mid is declared twice} {case.v:5: net y is declared twice}}

test netlist-direction {a port without a direction, a direction for no port and one given twice are refused} -body {
    list [refusal [string map {"    output y;\n" ""} $pair]] \
        [refusal [string map {"output y;" "output y, z;"} $pair]] \
        [refusal [string map {"output y;" "output y;\n    inout y;"} $pair]]
} -result {{case.v:1: port y has no direction} {case.v:3: cannot read 'output y, z': 'z' is not a port of pair} {case.v:4: port y is given a direction twice}}

# what the router writes
set buses {module buses (d, y);
    input [1:0] d;
    output y;
    wire [3:0] free;
    wire [0:1] rising;
    INVX1 first (.A(d[1]), .Y(free[3]));
    INVX1 second (.A(free[3]), .Y(rising[0]));
    C2X1 third (.A(rising[0]), .B(d[0]), .Y(y));
endmodule
}

test netlist-bus-bits {buses are read bit by bit in the order of their ranges} -body {
    design_keys [parse $buses] ports directions nets buses
} -result {{{d[1]} {d[0]} y} {{d[1]} input {d[0]} input y output} {{d[1]} {d[0]} y {free[3]} {free[2]} {free[1]} {free[0]} {rising[0]} {rising[1]}} {d {1 0} free {3 0} rising {0 1}}}

test netlist-bus-connections {a bit select connects one bit} -body {
    dict get [parse $buses] pins
} -result {first {A {d[1]} Y {free[3]}} second {A {free[3]} Y {rising[0]}} third {A {rising[0]} B {d[0]} Y y}}

# the product fault: the range check written with '>=' in place of '>', which refuses free[3]
test netlist-bus-limits {a bit at either end of a range is taken, one just past it is refused} -body {
    list [dict get [parse $buses] pins first Y] [dict get [parse [string map {"free[3]));\n" "free[0]));\n"} $buses]] pins first Y] \
        [refusal [string map {".Y(free[3]));\n    INVX1 second" ".Y(free[4]));\n    INVX1 second"} $buses]] \
        [refusal [string map {".Y(rising[0])" ".Y(rising[2])"} $buses]]
} -result {{free[3]} {free[0]} {case.v:6: first.Y connects to free[4], outside free [3:0]} {case.v:7: second.Y connects to rising[2], outside rising [0:1]}}

test netlist-bus-whole {a whole bus on a pin, and a bit of a scalar net, are refused} -body {
    list [refusal [string map {".A(free[3])" ".A(free)"} $buses]] [refusal [string map {".B(d[0])" ".B(y[0])"} $buses]]
} -result {{case.v:7: second.A connects to bus free [3:0], and one bit is taken} {case.v:8: third.B connects to y[0], but y is not a bus}}

test netlist-escaped {escaped names take OpenSTA's form, and one that is a plain name loses its escape} -body {
    set design [parse {module \escaped (\a , y);
    input \a ;
    output y;
    wire \odd[3] ;
    wire \x/y ;
    INVX1 \first (.A(\a ), .Y(\odd[3] ));
    INVX1 \second[0] (.\A (\odd[3] ), .Y(\x/y ));
    INVX1 third (.A(\x/y ), .Y(y));
endmodule
}]
    design_keys $design top ports nets instances pins
} -result {escaped {a y} {a y {odd\[3\]} {x\/y}} {first {second\[0\]} third} {first {A a Y {odd\[3\]}} {second\[0\]} {A {odd\[3\]} Y {x\/y}} third {A {x\/y} Y y}}}

test netlist-escaped-apart {an escaped name with brackets is a net apart from the bit of a bus} -body {
    set design [parse {module apart (y);
    output y;
    wire [3:0] odd;
    wire \odd[3] ;
    INVX1 first (.A(odd[3]), .Y(\odd[3] ));
    INVX1 second (.A(\odd[3] ), .Y(y));
endmodule
}]
    dict get $design pins first
} -result {A {odd[3]} Y {odd\[3\]}}

test netlist-assign {an assign joins two nets under the name of its right-hand side} -body {
    set design [parse [string map {".Y(y));" ".Y(inner));\n    assign y = inner;" "wire mid;" "wire mid, inner;"} $pair]]
    list [dict get $design assigns] [dict get $design pins second] [netlist::name $design y] [netlist::name $design mid] \
        [netlist::joined $design y] [netlist::joined $design inner] [dict get [netlist::connections $design] inner]
} -result {{{7 y inner}} {A mid Y inner} inner mid 7 {} second:Y}

test netlist-assign-chain {a chain of assigns gives every net one name, in either order} -body {
    set body "module chain (a, y);\n    input a;\n    output y;\n    wire b, c;\n    INVX1 first (.A(a), .Y(c));\n    INVX1 second (.A(b), .Y(y));\n"
    set first [parse "$body    assign a = b;\n    assign b = c;\nendmodule\n"]
    set second [parse "$body    assign b = c;\n    assign a = b;\nendmodule\n"]
    lmap design [list $first $second] {
        list [lmap net {a b c} {netlist::name $design $net}] [dict get $design pins second]
    }
} -result {{{c c c} {A c Y y}} {{c c c} {A c Y y}}}

test netlist-assign-refused {an assign to an undeclared net or from a constant is refused} -body {
    list [refusal [string map {endmodule "    assign y = ghost;\nendmodule"} $pair]] \
        [refusal [string map {endmodule "    assign y = 1'b0;\nendmodule"} $pair]]
} -result {{case.v:7: assign names ghost, which is not declared} {case.v:7: cannot read 'assign y = 1'b0'}}

# written by OpenROAD, the handshake block as the router left it (build/blocks/handshake/handshake.v
# from make blocks at commit 14fb3d2), and joined.v after read_verilog, link_design and write_verilog
# with the library's LEF and typical Liberty
test netlist-router-handshake {the routed handshake block, with its bus and fill cells} -body {
    set design [netlist::read [file join $cases handshake.v]]
    set used [lsearch -all -inline -not [dict get $design instances] {[FT][IA][LP]*}]
    list [dict get $design ports] [dict get $design directions VDD] [lrange [dict get $design nets] end-3 end] \
        [llength [dict get $design instances]] $used [dict get $design pins stage2] [dict get $design lines stage2] \
        [dict get [netlist::connections $design] free\[2\]]
} -result {{lack lreq rack rreq VSS VDD} inout {{free[3]} {free[2]} {free[1]} {free[0]}} 69 {empty1 empty2 empty3 empty4 spare_c2 spare_c2p spare_inv stage0 stage1 stage2 stage3 tie} {A c1 B {free[2]} Y c2} 96 {empty3:Y stage2:B}}

test netlist-router-written {joined.v and OpenROAD's write_verilog of it read the same, escaped name and assign included} -body {
    set source [netlist::read [file join $cases joined.v]]
    set written [netlist::read [file join $cases joined_written.v]]
    set keys {top ports directions nets instances cells pins}
    list [expr {[design_keys $source {*}$keys] eq [design_keys $written {*}$keys]}] [dict get $written pins third] \
        [netlist::name $source y] [netlist::name $written y] [netlist::joined $written y]
} -result {1 {A {odd\[3\]} Y z} mid mid 17}

file delete -force $work
cleanupTests
