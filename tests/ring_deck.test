package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ring_post.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases ring]
set work [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sicle-ring-deck-[pid]]]
file mkdir $work

test ring_deck-start {the start reaches every piece of each named net} -body {
    set bench [ring::bench [file join $cases pair.sp] pair]
    ring::start [lindex [dict get $bench body] 3 1] $bench [dict create pair [pair]]
} -result ".ic\n+ v(in)=0\n+ v(xpair.mid)={vdd} v(xpair.mid__second_a)={vdd} v(xpair.mid__1)={vdd}\n+ v(out)=0 v(xpair.y__second_y)=0"

test ring_deck-start-unknown {a start on a net that the block lacks is refused} -body {
    set bench [ring::bench [variant pair.sp "v(xpair.mid)" "v(xpair.middle)"] pair]
    ring::start [lindex [dict get $bench body] 3 1] $bench [dict create pair [pair]]
} -returnCodes error -result {.ic names xpair.middle, which is no net of the routed block}

test ring_deck-bench-unknown {a deck instance with no routed netlist is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" "xpair in out vdd 0 pair\nxother in out2 vdd 0 other"] pair
} -returnCodes error -result "[file join $work pair.sp]:3: the second run has no netlist for other, only for pair"

test ring_deck-bench-rises {every rise that a figure rests on is found through its parameters} -body {
    ring::rises [ring::bench [file join $root benches ring.sp] {ring5 ring5_kit}] kit_ratio
} -result {{8 ring_start v(y0)={vdd/2}} {8 kit_start v(kit_y0)={vdd/2}} {24 ring_end v(y0)={vdd/2}} {24 kit_end v(kit_y0)={vdd/2}}}

test ring_deck-bench-four-token {the four-token copies sit in the deck's own subcircuit, and their ratio rests on rises of both copies} -body {
    set bench [ring::bench [file join $root benches ring.sp] {ring5 ring5_kit}]
    list [lmap instance [dict get $bench instances] {lindex $instance 0}] [dict get $bench others] \
        [ring::rises $bench four_kit_ratio]
} -result {{xring xkit} {{xfour four_y0 four_kit_y0 vdd four_token}} {{4 four_start v(four_y0)={vdd/2}} {4 four_kit_start v(four_kit_y0)={vdd/2}} {12 four_end v(four_y0)={vdd/2}} {12 four_kit_end v(four_kit_y0)={vdd/2}}}}

# the deck of the second run for the ring deck, with stand-ins for the routed blocks
proc second_deck {figures} {
    set bench [ring::focus [ring::bench [file join $::root benches ring.sp] {ring5 ring5_kit}] $figures]
    set blocks {}
    foreach block {ring5 ring5_kit} {
        set pieces {}
        foreach net {y0 y1 y2 y3 y4 free0 free1 free2 free3 free4 back} {dict set pieces $net [list $net]}
        dict set blocks $block [dict create top $block ports {y0 VSS VDD} pieces $pieces includes {} \
            lines [list ".subckt $block y0 VDD VSS" ".ends $block"]]
    }
    set corner [dict merge [corners::corner tt] {name tt}]
    return [ring::deck $bench $blocks [ring::probes $bench $figures] $corner]
}

# the product fault: the .ic items of the copies kept in ring::focus, so that ngspice is given
# a start on xfour.xring.y1, a node of no instance in the second run
test ring_deck-focus-two-token {the second run of rate_mhz and kit_rate_mhz takes neither the four-token copies nor their starts and measurements} -body {
    set deck [second_deck {rate_mhz kit_rate_mhz}]
    set measures [lmap {- name} [regexp -all -inline -line {^\.meas tran (\S+)} $deck] {set name}]
    list [regexp -nocase {four} $deck] [regexp -all -inline -line {^x\S+} $deck] [regexp -all -line {^\.ic} $deck] $measures
} -result {0 {xring xkit} 2 {ring_start ring_end rate_mhz kit_start kit_end kit_rate_mhz probe_cross1 probe_last1 probe_cross2 probe_last2}}

test ring_deck-focus-none {figures that probe no instance of a routed block are refused} -body {
    second_deck {four_rate_mhz}
} -returnCodes error -result "[file join $root benches ring.sp]: four_rate_mhz probe no instance of a routed block"

test ring_deck-bench-subckt-hides {a subcircuit of the deck named as a routed block is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" ".subckt pair a b c\n.ends pair\nxpair in out vdd 0 pair"] pair
} -returnCodes error -result "[file join $work pair.sp]:2: the deck's subcircuit pair would hide the routed block pair"

test ring_deck-bench-subckt-open {a subcircuit of the deck with no .ends is refused} -body {
    ring::bench [variant pair.sp "xpair in out vdd 0 pair" "xpair in out vdd 0 pair\n.subckt other a b"] pair
} -returnCodes error -result "[file join $work pair.sp]: subcircuit other has no .ends"

test ring_deck-bench-rises-order {the rises are ordered by their count whatever the deck's order} -body {
    set start ".meas tran ring_start when v(y0)=\{vdd/2\} rise=8\n"
    set end ".meas tran ring_end when v(y0)=\{vdd/2\} rise=24\n"
    ring::rises [ring::bench [variant ring5_tt.sp $start$end $end$start] ring5] rate_mhz
} -result {{8 ring_start v(y0)={vdd/2}} {24 ring_end v(y0)={vdd/2}}}

file delete -force $work
cleanupTests
