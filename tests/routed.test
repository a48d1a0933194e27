package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring_post.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases ring]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-routed-[pid]]]
file mkdir $work

# SPEF against the routed Verilog
test routed-spef-unknown-net {a net that the routed Verilog lacks is refused} -body {
    pair pair.v pair_unknown_net.spef.txt
} -returnCodes error -result "[file join $cases pair_unknown_net.spef.txt]:57: the SPEF names net ghost, which the routed Verilog lacks"

test routed-spef-design {a SPEF of another design is refused} -body {
    pair pair.v [variant pair.spef.txt {*DESIGN "pair"} {*DESIGN "ring5"}]
} -returnCodes error -result "[file join $work pair.spef.txt] is for design 'ring5', [file join $cases pair.v] for pair"

test routed-spef-no-net {a routed net with no *D_NET is refused} -body {
    set data [text [file join $cases pair.spef.txt]]
    pair pair.v [save pair.spef.txt [string range $data 0 [string first "*D_NET *3" $data]-1]]
} -returnCodes error -result "[file join $work pair.spef.txt]: net y of the routed Verilog has no *D_NET"

test routed-spef-conn {a pin of the net missing from its *CONN is refused} -body {
    pair pair.v [variant pair.spef.txt "*I *5:A I *D INVX1\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]:31: second:A is on net mid in the routed Verilog but not in its *CONN"

test routed-spef-unreached {a piece that no resistor reaches is refused} -body {
    pair pair.v [variant pair.spef.txt "2 *2:1 *5:A 0.012\n" ""]
} -returnCodes error -result "[file join $work pair.spef.txt]:31: node mid__second_A of net mid is not reached through its *RES"

test routed-spef-zero {a capacitance of zero writes no capacitor} -body {
    set lines [dict get [pair pair.v [variant pair.spef.txt "2 *2:1 0.6" "2 *2:1 0"]] lines]
    lsearch -all -inline $lines {C* mid__1 VSS *}
} -result {}

# a coupling capacitor is written under both of its nets, so its second listing is compared with the first
proc coupling {first second} {
    set data [text [file join $::cases pair.spef.txt]]
    set data [string replace $data [string first "4 *2:1 *5:Y 0.2" $data] [string first "4 *2:1 *5:Y 0.2" $data]+14 "4 *2:1 *5:Y $first"]
    set data [string replace $data [string last "2 *2:1 *5:Y 0.2" $data] [string last "2 *2:1 *5:Y 0.2" $data]+14 "2 *2:1 *5:Y $second"]
    return [lsearch -all -inline [dict get [pair pair.v [save pair.spef.txt $data]] lines] {C* mid__1 y__second_Y *}]
}

test routed-spef-coupling-within {two listings within a millionth of each other give one capacitor} -body {
    list [coupling 0.2 0.2000001] [coupling 0.2000001 0.2]
} -result {{{C5 mid__1 y__second_Y 2e-16}} {{C5 mid__1 y__second_Y 2e-16}}}

test routed-spef-coupling-second-larger {a second listing just over a millionth larger is refused} -body {
    coupling 0.2 0.2000003
} -returnCodes error -result "[file join $work pair.spef.txt]:51: coupling between mid:1 and second:Y is 2.000003e-16 F here and 2e-16 F before"

test routed-spef-coupling-first-larger {a first listing just over a millionth larger is refused} -body {
    coupling 0.2000003 0.2
} -returnCodes error -result "[file join $work pair.spef.txt]:51: coupling between mid:1 and second:Y is 2e-16 F here and 2.000003e-16 F before"

# netlists
test routed-netlist-pair {the pair's netlist: a net without resistors keeps one node, the port or else the driver keeps the net's name, a coupling is written once} -body {
    dict get [pair] lines
} -result {{.subckt pair a y VDD VSS} {Xfirst mid a VDD VSS INVX1} {Xsecond y__second_Y mid__second_A VDD VSS INVX1} {C1 a VSS 5e-16} {R1 mid mid__1 30} {R2 mid__1 mid__second_A 12} {C2 mid VSS 4e-16} {C3 mid__1 VSS 6e-16} {C4 mid__second_A VSS 5e-16} {C5 mid__1 y__second_Y 2e-16} {R3 y__second_Y y 10} {C6 y VSS 4e-16} {.ends pair}}

test routed-spef-units {a SPEF in pF and ohms gives the netlist of the one in fF and kOhm} -body {
    set data [text [file join $cases pair.spef.txt]]
    set data [string map {"*C_UNIT 1 FF" "*C_UNIT 1 PF" "*R_UNIT 1 KOHM" "*R_UNIT 1 OHM"} $data]
    set converted {}
    set section ""
    foreach line [split $data \n] {
        if {[regexp {^\*(CAP|RES|CONN|END)} $line -> section]} {
        } elseif {$section eq "CAP" && [regexp {^(\d+ .* )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value / 1000.0}]"
        } elseif {$section eq "RES" && [regexp {^(\d+ .* )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value * 1000.0}]"
        } elseif {[regexp {^(\*D_NET \S+ )(\S+)$} $line -> head value]} {
            set line "$head[expr {$value / 1000.0}]"
        }
        lappend converted $line
    }
    set path [save pair_pf.spef.txt [join $converted \n]]
    set lines [dict get [pair pair.v $path] lines]
    set same [expr {$lines eq [dict get [pair] lines]}]
    list $same [lsearch -inline $lines {C2 *}] [lsearch -inline $lines {R1 *}]
} -result {1 {C2 mid VSS 4e-16} {R1 mid mid__1 30}}

file delete -force $work
cleanupTests
