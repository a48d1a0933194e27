package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mutex_calc.tcl]
source [file join $root benches mutex_post.tcl]
source [file join $root tests helpers.tcl]
set work [file normalize [file join [temporaryDirectory] mutex-calc]]
file delete -force $work
file mkdir $work
set mutex_calc::work [file join $work runs]
set schematic [file join $root build cdl MUTEX2X1.cdl]

# ngspice::run sets PDK for ngspice, and it is put back before cleanupTests compares the environment
set pdk [expr {[info exists env(PDK)] ? [list $env(PDK)] : ""}]

# MUTEX2X1's schematic with one edit
proc edited {name from to} {
    set data [text $::schematic]
    set start [string first $from $data]
    if {$start < 0} {error "test setup: '$from' is not in build/cdl/MUTEX2X1.cdl"}
    return [save $name [string replace $data $start [expr {$start + [string length $from] - 1}] $to]]
}

# a difference of start volts growing with time constant tau, count samples a step apart from zero
proc exponential {start tau count step {sign 1}} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $step}]
        set difference [expr {$sign * $start * exp($time / $tau)}]
        lappend samples [list $time [expr {0.6 + $difference / 2}] [expr {0.6 - $difference / 2}]]
    }
    return $samples
}

# growth with time constant first up to the middle level of the fit, then second
proc bent {first second} {
    set middle [expr {sqrt(0.01 * 0.1)}]
    set samples {}
    for {set k 0} {$k < 8000} {incr k} {
        set time [expr {$k * 1e-14}]
        set difference [expr {1e-3 * exp($time / $first)}]
        if {$difference > $middle} {
            set turn [expr {$first * log($middle / 1e-3)}]
            set difference [expr {$middle * exp(($time - $turn) / $second)}]
        }
        lappend samples [list $time $difference 0.0]
    }
    return $samples
}

proc swapped {samples} {
    return [lmap sample $samples {lassign $sample time first second; list $time $second $first}]
}

proc picoseconds {fit} {
    return [format %.3f [expr {[dict get $fit tau_s] * 1e12}]]
}

proc message {script} {
    catch {uplevel 1 $script} result
    return $result
}

# a build tree with only the given files
proc tree {name args} {
    set top [file join $::work $name]
    file delete -force $top
    foreach path $args {
        file mkdir [file dirname [file join $top $path]]
        file copy [file join $::root $path] [file join $top $path]
    }
    return $top
}

proc in_tree {top script} {
    set saved $mutex_calc::root
    set mutex_calc::root $top
    try {
        return [uplevel 1 $script]
    } finally {
        set mutex_calc::root $saved
    }
}

proc command {args} {
    set status [catch {exec tclsh [file join $::root benches mutex_calc.tcl] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# runs at tt, each made once
proc growth_tt {} {
    if {![info exists ::growth_tt]} {
        set ::growth_tt [mutex_calc::node_growth $::schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt -name forward]
    }
    return $::growth_tt
}

proc peak_tt {} {
    if {![info exists ::peak_tt]} {
        set ::peak_tt [mutex_calc::loser_peak tt]
    }
    return $::peak_tt
}

# the growth fit
test mutex_calc-growth-exponential {a pure exponential gives its own time constant} -body {
    list [picoseconds [mutex_calc::growth [exponential 1e-4 20e-12 2000 1e-13]]] \
        [picoseconds [mutex_calc::growth [exponential 1e-4 80e-12 1000 1e-12]]]
} -result {20.000 80.000}

test mutex_calc-growth-orders {the nodes may be given in either order, and either node may win} -body {
    set samples [exponential 1e-4 20e-12 2000 1e-13]
    set falling [exponential 1e-4 20e-12 2000 1e-13 -1]
    lmap case [list $samples [swapped $samples] $falling [swapped $falling]] {picoseconds [mutex_calc::growth $case]}
} -result {20.000 20.000 20.000 20.000}

test mutex_calc-growth-window {the window runs between the crossings of 10 mV and 100 mV} -body {
    set fit [mutex_calc::growth [exponential 1e-3 10e-12 1000 1e-13]]
    list [format %.3f [expr {[dict get $fit lower_s] * 1e12}]] [format %.3f [expr {[dict get $fit upper_s] * 1e12}]] \
        [llength [dict get $fit segments_s]]
} -result {23.026 46.052 4}

test mutex_calc-growth-upper {a difference that stops just short of 100 mV is refused, one just past it is fitted} -body {
    set short [lmap sample [exponential 1e-3 10e-12 1000 1e-13] {
        lassign $sample time first second
        list $time [expr {min($first - $second, 0.0999)}] 0.0
    }]
    set past [lmap sample $short {lassign $sample time first; list $time [expr {$first >= 0.0999 ? 0.1001 : $first}] 0.0}]
    list [message {mutex_calc::growth $short}] [expr {[dict get [mutex_calc::growth $past] tau_s] > 0}]
} -result {{the node difference never reaches 100 mV (largest 99.9 mV)} 1}

test mutex_calc-growth-shrinks {a difference that falls back between the levels is refused} -body {
    set samples [lmap sample [exponential 1e-3 10e-12 1000 1e-13] {
        lassign $sample time first second
        set difference [expr {$first - $second}]
        if {$time >= 35e-12 && $time < 36e-12} {set difference 0.02}
        list $time $difference 0.0
    }]
    mutex_calc::growth $samples
} -returnCodes error -result {the node difference shrinks from 32.8 to 20 mV at 35 ps, between 10 and 100 mV}

test mutex_calc-growth-decays {a difference that starts high and decays is refused} -body {
    mutex_calc::growth [exponential 0.2 -10e-12 1000 1e-13]
} -returnCodes error -result {the node difference starts at 200 mV, not below 10 mV, so its growth from there is not seen}

test mutex_calc-growth-sign {a difference that jumps from one sign to the other inside the window is refused} -body {
    set samples [lmap sample [exponential 1e-3 10e-12 1000 1e-13] {
        lassign $sample time first second
        set difference [expr {$first - $second}]
        if {$time >= 35e-12 && $time < 36e-12} {set difference -0.05}
        list $time $difference 0.0
    }]
    mutex_calc::growth $samples
} -returnCodes error -result {the node difference changes sign at 35 ps, between 10 and 100 mV}

# Halfway the time constant turns from a to b, so the fit reads their mean and each segment lies
# (b - a) / (a + b) from it: 9.1 % for b = 1.2 a, 11.1 % for b = 1.25 a.
test mutex_calc-growth-bent {segments 9 % from the fit are taken, 11 % are refused} -body {
    list [picoseconds [mutex_calc::growth [bent 10e-12 12e-12]]] [message {mutex_calc::growth [bent 10e-12 12.5e-12]}]
} -result {11.000 {the node difference does not grow exponentially between 10 and 100 mV: its segments take 10, 10, 12.5, 12.5 ps against 11.25 ps fitted}}

test mutex_calc-growth-garbled {garbled samples and levels are refused} -body {
    set good [exponential 1e-3 10e-12 1000 1e-13]
    list [message {mutex_calc::growth [lrange $good 0 0]}] \
        [message {mutex_calc::growth [lreplace $good 5 5 {5e-13 0.6}]}] \
        [message {mutex_calc::growth [lreplace $good 5 5 {5e-13 0.6 x}]}] \
        [message {mutex_calc::growth [lreplace $good 5 5 {1e-13 0.6 0.6}]}] \
        [message {mutex_calc::growth $good 0.1 0.01}] \
        [message {mutex_calc::growth $good 0 0.1}]
} -result {{node growth needs at least two samples} {sample 6 '5e-13 0.6' is not a time and two node voltages} {sample 6 '5e-13 0.6 x' holds 'x', not a number} {sample 6 at 1e-13 s lies before the one ahead of it} {growth levels 0.1 and 0.01 V must rise from above zero} {growth levels 0 and 0.1 V must rise from above zero}}

# the margins
test mutex_calc-margin-unit {the unit case takes 20 % either way and refuses a little more} -body {
    lmap loaded {59.9 40.1 60.1 39.9} {mutex_calc::unit_agrees 50e-12 [expr {$loaded * 1e-12}]}
} -result {within within {balanced 50 ps, loaded 60.1 ps} {balanced 50 ps, loaded 39.9 ps}}

test mutex_calc-margin-peak {the loser's peak takes 20 % or 1 mV, and refuses a factor of two and the winner's level} -body {
    list [lmap filter {14.3e-3 9.7e-3 14.5e-3 9.5e-3 24e-3 6e-3 1.2} {mutex_calc::peak_agrees 12e-3 $filter}] \
        [lmap filter {2.9e-3 1.1e-3 3.1e-3 0.9e-3} {mutex_calc::peak_agrees 2e-3 $filter}]
} -result {{within within {arbiter 12 mV, filter stage 14.5 mV} {arbiter 12 mV, filter stage 9.5 mV} {arbiter 12 mV, filter stage 24 mV} {arbiter 12 mV, filter stage 6 mV} {arbiter 12 mV, filter stage 1.2e+03 mV}} {within within {arbiter 2 mV, filter stage 3.1 mV} {arbiter 2 mV, filter stage 0.9 mV}}}

# the process limit's choice
test mutex_calc-fastest {the least time constant is picked wherever it lies, the first of a tie} -body {
    list [mutex_calc::fastest {{0.15 0.15 20e-12} {0.3 0.3 25e-12} {0.6 0.6 30e-12}}] \
        [mutex_calc::fastest {{0.6 0.6 30e-12} {0.3 0.3 25e-12} {0.15 0.15 20e-12}}] \
        [mutex_calc::fastest {{0.3 0.3 20e-12} {0.15 0.15 20e-12}}] \
        [message {mutex_calc::fastest {}}] [message {mutex_calc::fastest {{0.3 0.3}}}]
} -result {{0.15 0.15 20e-12} {0.15 0.15 20e-12} {0.3 0.3 20e-12} {no sizing was tried} {sizing '0.3 0.3' is not wn, wp and a time constant}}

test mutex_calc-grid-edges {a fastest pair at the widest nMOS or at an end of the ratios is named} -body {
    list [mutex_calc::grid_edges 0.15 0.15] [mutex_calc::grid_edges 9.6 14.4] [mutex_calc::grid_edges 0.6 0.3] \
        [mutex_calc::grid_edges 0.6 1.8]
} -result {{} {{wn = 9.6 um, the widest}} {{p/n ratio 0.5, an end of the ratios}} {{p/n ratio 3, an end of the ratios}}}

test mutex_calc-pair-width {a device narrower than the kit's least width is refused} -body {
    list [message {mutex_calc::pair_netlist [file join $work pair.cdl] 0.15 0.14}] \
        [message {mutex_calc::pair_netlist [file join $work pair.cdl] wide 0.3}]
} -result {{wp = '0.14' um is not a width of at least the kit's 0.15 um} {wn = 'wide' um is not a width of at least the kit's 0.15 um}}

# bad input to node growth, refused before ngspice
test mutex_calc-input-netlist {a missing netlist, or one without the cell, is refused} -body {
    list [message {mutex_calc::node_growth [file join $work none.cdl] MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}] \
        [message {mutex_calc::node_growth [edited other.cdl ".SUBCKT MUTEX2X1 " ".SUBCKT MUTEX2X2 "] MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}] \
        [message {mutex_calc::node_growth [edited rail.cdl "R1 R2 G1 G2 VDD VSS" "R1 R2 G1 G2 VDD GND"] MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}]
} -result [list "[file join $work none.cdl]: netlist not found" "[file join $work other.cdl] holds no subcircuit MUTEX2X1" \
    "[file join $work rail.cdl]: MUTEX2X1 has no port VSS"]

test mutex_calc-input-garbled {a cut device line or an element of an unknown kind is refused} -body {
    list [message {mutex_calc::node_growth [edited cut.cdl "MN2B Q2 Q1 SN2 VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1" "MN2B Q2 Q1"] \
        MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}] \
        [message {mutex_calc::node_growth [edited kind.cdl "MN2B Q2 Q1 SN2 VSS" "DN2B Q2 Q1 SN2 VSS"] MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}]
} -result [list "[file join $work cut.cdl]: 'MN2B Q2 Q1' is cut short" \
    "[file join $work kind.cdl]: element DN2B is neither a transistor, capacitor, resistor nor instance"]

test mutex_calc-input-nodes {latch nodes that are missing, supplies, single or the same are refused} -body {
    lmap nodes {{Q1 Q3} {Q1 VDD} Q1 {Q1 q1}} {message {mutex_calc::node_growth $schematic MUTEX2X1 $nodes {R1 1 R2 1} tt}}
} -result [list "$schematic: MUTEX2X1 has no node Q3" {latch node VDD is a supply} {a latch needs two nodes, not 'Q1'} \
    {a latch needs two nodes, not 'Q1 q1'}]

test mutex_calc-input-levels {levels on a stranger, a supply or a latch node, levels other than 0 and 1, and odd lists are refused} -body {
    lmap levels {{R3 1} {VDD 1} {Q1 1} {R1 2} {R1}} {message {mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} $levels tt}}
} -result {{input R3 is not a signal port of the cell (R1 R2 G1 G2 VDD VSS Q1 Q2)} {input VDD is not a signal port of the cell (R1 R2 G1 G2 VDD VSS Q1 Q2)} {input Q1 is a latch node} {input R1 is given level '2', not 0 or 1} {input levels come as PORT LEVEL pairs: 'R1'}}

test mutex_calc-input-loads {a load on a stranger or one that is no capacitance is refused} -body {
    list [message {mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt -loads {SN1 0.1f}}] \
        [message {mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt -loads {Q1 0.1x}}] \
        [message {mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt -load {Q1 0.1f}}]
} -result {{load on SN1, which is no node of the probe (R1 R2 G1 G2 VDD VSS Q1 Q2)} {load on Q1 reads '0.1x', not a capacitance such as 0.1f} {unknown option '-load' (one of -loads, -name)}}

test mutex_calc-input-corner-cell {an unknown corner or a garbled cell name is refused} -body {
    list [message {mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} nokit}] \
        [message {mutex_calc::node_growth $schematic ../MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt}] \
        [message {in_tree [tree empty] {mutex_calc::arbiter tt}}]
} -result {{corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)} {'../MUTEX2X1' is not a cell name} {no schematic of MUTEX2X1 in build/cdl, run make first}}

test mutex_calc-kit-missing {a kit arbiter without the extracted sg13g2_inv_1 is refused} -body {
    set top [tree kit build/extracted/sg13g2_nand2_1.spice]
    in_tree $top {mutex_calc::kit_arbiter tt}
} -returnCodes error -result "[file join $work kit build extracted sg13g2_inv_1.spice]: extracted netlist not found"

test mutex_calc-skew-zero {a skew of zero, or one that is no number, is refused} -body {
    list [message {mutex_calc::loser_peak tt -skew_fs 0}] [message {mutex_calc::loser_peak tt -skew_fs 1x}]
} -result {{skew '0' fs is not a number away from zero} {skew '1x' fs is not a number away from zero}}

test mutex_calc-filter-device {a schematic whose pull-up of G2 is an nMOS is refused} -body {
    mutex_calc::loser_peak tt -netlist [edited filter.cdl "MPG2 G2 Q2 Q1 VDD sg13_lv_pmos" "MPG2 G2 Q2 Q1 VSS sg13_lv_nmos"]
} -returnCodes error -result "[file join $work filter.cdl]: MUTEX2X1 has 2 nMOS on G2, where its filter has one"

test mutex_calc-filter-stray {a device on a grant that reaches another net is refused} -body {
    set path [edited stray.cdl "MPG2 G2 Q2 Q1 VDD" "MPG2 G2 Q2 SN1 VDD"]
    mutex_calc::filter_elements $path [charfiles::subcircuit $path MUTEX2X1 netlist]
} -returnCodes error -result "[file join $work stray.cdl]: MPG2 on a grant connects to SN1, which is no grant, latch node or supply"

test mutex_calc-filter-sense-stray {a device gated by a grant that reaches a stack node is refused} -body {
    set path [edited sense.cdl "MNI1 GB1 G1 VSS" "MNI1 SN2 G1 VSS"]
    mutex_calc::filter_elements $path [charfiles::subcircuit $path MUTEX2X1 netlist]
} -returnCodes error -result "[file join $work sense.cdl]: MNI1 gated by a grant connects to SN2, which is no grant's complement or supply"

test mutex_calc-filter-extracted {the filter and the grants' sense inverters are found by their nets in signoff's extraction, with the wiring among their nets} -body {
    set path [file join $root build extracted MUTEX2X1.spice]
    set lines [mutex_calc::filter_elements $path [charfiles::subcircuit $path MUTEX2X1 netlist]]
    set devices [lsearch -all -inline -regexp $lines {^[xX]}]
    set capacitors [lsearch -all -inline -regexp $lines {^[cC]}]
    list [llength $devices] [expr {[llength $capacitors] > 0}] [lsearch -regexp $capacitors {(?i) r[12] }]
} -result {8 1 -1}

test mutex_calc-command {an unknown corner or a stray argument stops the command} -body {
    list [command -corner nokit] [command -corner] [command -compare -out]
} -result {{1 {mutex_calc: nokit: corner 'nokit' is not in signoff/sicle.limits.toml (one of tt, ss, ff)}} {2 {usage: tclsh benches/mutex_calc.tcl ?-corner NAME? | -compare ?-out PATH?}} {2 {usage: tclsh benches/mutex_calc.tcl ?-corner NAME? | -compare ?-out PATH?}}}

# node growth in ngspice at tt
test mutex_calc-arbiter-growth {MUTEX2X1 starts at its balance point and grows exponentially from 10 to 100 mV} -body {
    set fit [growth_tt]
    lassign [dict get $fit start_v] first second
    list [expr {$first == $second && $first > 0.4 && $first < 0.8}] [expr {[dict get $fit tau_s] > 10e-12 && [dict get $fit tau_s] < 200e-12}] \
        [lmap value [dict get $fit segments_s] {expr {abs($value / [dict get $fit tau_s] - 1) < 0.01}}]
} -result {1 1 {1 1 1 1}}

test mutex_calc-arbiter-orders {the latch nodes in either order give the same time constant} -body {
    set forward [dict get [growth_tt] tau_s]
    set backward [dict get [mutex_calc::node_growth $schematic MUTEX2X1 {Q2 Q1} {R1 1 R2 1} tt -name backward] tau_s]
    expr {abs($backward / $forward - 1) < 0.005}
} -result 1

test mutex_calc-arbiter-closed {with R1 low the latch has no balance point, and the run says so} -body {
    mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 0 R2 1} tt -name closed
} -returnCodes error -match glob -result {MUTEX2X1 at tt: the DC solution left q1 at 1.2 V and q2 at * V, not at a balance point between them}

test mutex_calc-arbiter-kick {a kick that alone carries the difference past 10 mV is refused} -body {
    set saved $mutex_calc::kick
    dict set mutex_calc::kick current 100u
    try {
        mutex_calc::node_growth $schematic MUTEX2X1 {Q1 Q2} {R1 1 R2 1} tt -name kick
    } finally {
        set mutex_calc::kick $saved
    }
} -returnCodes error -match glob -result {MUTEX2X1 at tt: the kick alone moves the node difference to * mV by its end at 1.9 ps, past the lower level of 10 mV}

test mutex_calc-unit-case {0.1 fF on Q1 of the schematic arbiter moves its time constant by less than 20 %, and slows it} -body {
    set unit [mutex_calc::unit_case tt]
    list [mutex_calc::unit_agrees [dict get $unit balanced_s] [dict get $unit loaded_s]] [expr {[dict get $unit ratio] > 1}]
} -result {within 1}

test mutex_calc-kit-arbiter {the kit arbiter resolves, more slowly than MUTEX2X1} -body {
    set kit [mutex_calc::kit_arbiter tt]
    expr {[dict get $kit tau_s] > [dict get [growth_tt] tau_s]}
} -result 1

test mutex_calc-limit {a grid of four sizings picks its fastest pair} -body {
    set saved [list $mutex_calc::widths $mutex_calc::ratios]
    set mutex_calc::widths {0.15 0.3}
    set mutex_calc::ratios {1 2}
    try {
        set limit [mutex_calc::limit tt]
    } finally {
        lassign $saved mutex_calc::widths mutex_calc::ratios
    }
    set least [tcl::mathfunc::min {*}[lmap sizing [dict get $limit tried] {lindex $sizing 2}]]
    list [lmap sizing [dict get $limit tried] {lrange $sizing 0 1}] [expr {[dict get $limit tau_s] == $least}]
} -result {{{0.15 0.15} {0.15 0.3} {0.3 0.3} {0.3 0.6}} 1}

# the loser's peak by the filter stage alone
test mutex_calc-peak-agrees {with R1 1 fs ahead G1 wins, and the filter stage alone gives G2's peak within the margin} -body {
    set peak [peak_tt]
    list [dict get $peak winner] [dict get $peak filter_loser] [mutex_calc::peak_agrees [dict get $peak arbiter_v] [dict get $peak filter_v]] \
        [expr {[dict get $peak arbiter_v] > 1e-3}]
} -result {G1 G2 within 1}

test mutex_calc-peak-order {with R2 1 fs ahead G2 wins in both simulations} -body {
    set peak [mutex_calc::loser_peak tt -skew_fs -1]
    list [dict get $peak winner] [dict get $peak filter_loser] [mutex_calc::peak_agrees [dict get $peak arbiter_v] [dict get $peak filter_v]]
} -result {G2 G1 within}

test mutex_calc-peak-swapped {the filter stage driven with the latch nodes swapped gives G2 the grant, which the margin refuses} -body {
    set samples [ngspice::waveforms [dict get [peak_tt] waveforms] {v(xdut.q1) v(xdut.q2)}]
    set peak [mutex_calc::loser_peak tt -samples [swapped $samples]]
    list [dict get $peak winner] [dict get $peak filter_loser] \
        [string match {arbiter * mV, filter stage * mV} [mutex_calc::peak_agrees [dict get $peak arbiter_v] [dict get $peak filter_v]]]
} -result {G1 G1 1}

# against bench mutex at tt
test mutex_calc-bench-tau {MUTEX2X1's node-growth time constant at tt lies within 20 % of bench mutex's fitted tau_ps} -body {
    set post [file join $root benches mutex_post.tcl]
    set log [file join $root tests cases mutex tt.log.txt]
    foreach path [list $post $log] {
        if {![file readable $path]} {error "[mutex_calc::relative $path] not found, so bench mutex's tau_ps cannot be read"}
    }
    source $post
    set result [mutex::figures [text $log] [dict get [corners::corner tt] vdd]]
    if {![dict exists $result figures tau_ps]} {
        error "bench mutex printed no tau_ps: [join [dict get $result notes] {; }]"
    }
    set bench [dict get $result figures tau_ps]
    set growth [expr {[dict get [mutex_calc::arbiter tt] tau_s] * 1e12}]
    if {abs($growth / $bench - 1) <= 0.2} {
        set verdict within
    } else {
        set verdict "bench $bench ps, node growth [format %.4g $growth] ps"
    }
} -result within

if {$pdk eq ""} {
    unset -nocomplain env(PDK)
} else {
    set env(PDK) [lindex $pdk 0]
}
file delete -force $work
# the bench's loser's peak at one point against the arbiter run again and its filter stage alone
test mutex_calc-bench-peak {at 1 ps past s0 in bench mutex's tt case log, the loser's peak is the extracted arbiter's own within the margin, and the filter stage alone agrees} -body {
    set log [text [file join $root tests cases mutex tt.log.txt]]
    set points [ngspice::points $log]
    set found ""
    dict for {name values} $points {
        if {![string match balance_* $name]} continue
        set point [mutex::point $points $name]
        if {abs([dict get $point offset_fs] - 1000) < 1} {set found $point}
    }
    if {$found eq ""} {error "test setup: no point 1 ps past s0 in the case log"}
    set bench [mutex::judge $found 1.2]
    set peak [mutex_calc::loser_peak tt -netlist [file join $root build extracted MUTEX2X1.spice] -skew_fs [dict get $found skew_fs]]
    list [string toupper [dict get $bench winner]] [dict get $peak winner] \
        [mutex_calc::peak_agrees [dict get $bench peak] [dict get $peak arbiter_v]] \
        [mutex_calc::peak_agrees [dict get $peak arbiter_v] [dict get $peak filter_v]]
} -result {G1 G1 within within}


file delete -force $work
cleanupTests
